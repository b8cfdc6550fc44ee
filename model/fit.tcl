# Thurn model fits

package require Tcl 8.6
package require math::linearalgebra

# Raise an error, never a default, on input that is missing, garbled, short or singular, or on
# a non-physical answer; complex numbers are lists {re im}
namespace eval fit {
    namespace export read_table polyfit cubic tank follower input_network noise_term minimum
}

# Complex arithmetic
proc fit::c+ {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc fit::c- {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc fit::c* {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc fit::c/ {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0.0} { error "fit: complex division by zero" }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc fit::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc fit::re {a} { lindex $a 0 }
proc fit::im {a} { lindex $a 1 }

# A finite number, or an error naming what it is
proc fit::number {x what} {
    if {![string is double -strict $x] || [string match -nocase *nan* $x] || [string match -nocase *inf* $x]} {
        error "fit: $what is not a finite number: '$x'"
    }
    return [expr {double($x)}]
}

# Table: an optional header line of names, then rows of ncols numbers
proc fit::read_table {file ncols {minrows 1}} {
    if {![file readable $file]} { error "fit: no readable table $file" }
    set fh [open $file]
    set text [read $fh]
    close $fh
    set rows {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq ""} continue
        if {$lineno == 1 && [regexp {^[A-Za-z#*]} $line]} continue
        if {[llength $line] != $ncols} {
            error "fit: $file line $lineno has [llength $line] columns, not $ncols"
        }
        set row {}
        foreach x $line { lappend row [number $x "$file line $lineno"] }
        lappend rows $row
    }
    if {[llength $rows] < $minrows} {
        error "fit: $file has [llength $rows] rows, fewer than $minrows"
    }
    return $rows
}

# Least squares: solves the normal equations of a small, column-scaled design matrix
proc fit::lsq {rows rhs what} {
    set n [llength [lindex $rows 0]]
    if {[llength $rows] < $n + 1} {
        error "fit: $what has [llength $rows] points for $n unknowns"
    }
    # Column scales
    set scale {}
    for {set j 0} {$j < $n} {incr j} {
        set s 0.0
        foreach r $rows { set s [expr {max($s, abs(double([lindex $r $j])))}] }
        if {$s == 0.0} { error "fit: $what is singular (a zero column)" }
        lappend scale $s
    }
    set a {}
    foreach r $rows {
        set sr {}
        foreach x $r s $scale { lappend sr [expr {double($x) / $s}] }
        lappend a $sr
    }
    # Singular values of the scaled matrix: the condition decides
    set svd [math::linearalgebra::determineSVD $a]
    set sv [lindex $svd 1]
    set smax [tcl::mathfunc::max {*}$sv]
    set smin [tcl::mathfunc::min {*}$sv]
    if {$smin <= 1e-10 * $smax} { error "fit: $what is singular (condition [expr {$smax/max($smin,1e-300)}])" }
    set at [math::linearalgebra::transpose $a]
    set x [math::linearalgebra::solveGauss [math::linearalgebra::matmul $at $a] \
        [math::linearalgebra::matmul $at $rhs]]
    set out {}
    foreach xi $x s $scale { lappend out [expr {$xi / $s}] }
    return $out
}

# Polynomial of the given order: coefficients a0..an and the rms residual
proc fit::polyfit {xs ys order} {
    if {[llength $xs] != [llength $ys]} { error "fit: polyfit has [llength $xs] x and [llength $ys] y" }
    if {[llength $xs] < $order + 2} {
        error "fit: polyfit of order $order needs [expr {$order + 2}] points, has [llength $xs]"
    }
    set rows {}
    foreach x $xs {
        set r {}
        for {set k 0} {$k <= $order} {incr k} { lappend r [expr {double($x) ** $k}] }
        lappend rows $r
    }
    set c [lsq $rows $ys "polyfit"]
    set ss 0.0
    foreach x $xs y $ys {
        set p 0.0
        for {set k $order} {$k >= 0} {incr k -1} { set p [expr {$p * $x + [lindex $c $k]}] }
        set ss [expr {$ss + ($y - $p)**2}]
    }
    list $c [expr {sqrt($ss / [llength $xs])}]
}

# Cubic of the drain current in the gate-source step: i0, gm1, gm2, gm3, rms residual.
# Fails when the residual exceeds tol of the linear term's swing over the sweep.
proc fit::cubic {xs ys {tol 1e-3}} {
    lassign [polyfit $xs $ys 3] c rms
    lassign $c i0 gm1 gm2 gm3
    set span [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    set swing [expr {abs($gm1) * $span}]
    if {$swing == 0.0} { error "fit: cubic has no linear term" }
    if {$rms > $tol * $swing} {
        error "fit: cubic residual [format %.3g $rms] exceeds [format %.3g [expr {$tol*$swing}]]"
    }
    dict create i0 $i0 gm1 $gm1 gm2 $gm2 gm3 $gm3 rms $rms
}

# Parallel R, L, C from Z(f): Re(Y) = 1/R, Im(Y) = wC - 1/(wL); errs holds |Zfit - Z| / |Z|
# at each point, resid the largest
proc fit::tank {freqs zs} {
    if {[llength $freqs] != [llength $zs]} { error "fit: tank has [llength $freqs] f and [llength $zs] Z" }
    if {[llength $freqs] < 4} { error "fit: tank needs 4 points, has [llength $freqs]" }
    # Angular frequencies
    set ws {}
    foreach f $freqs { lappend ws [expr {2*acos(-1)*$f}] }
    set g 0.0
    set rows {}
    set rhs {}
    foreach w $ws z $zs {
        set y [c/ {1.0 0.0} $z]
        set g [expr {$g + [re $y]}]
        lappend rows [list $w [expr {-1.0/$w}]]
        lappend rhs [im $y]
    }
    set g [expr {$g / [llength $freqs]}]
    lassign [lsq $rows $rhs "tank"] c b
    if {$g <= 0 || $c <= 0 || $b <= 0} {
        error "fit: tank is not a parallel RLC (1/R=$g, C=$c, 1/L=$b)"
    }
    set errs {}
    foreach w $ws z $zs {
        set zf [c/ {1.0 0.0} [list $g [expr {$w*$c - $b/$w}]]]
        lappend errs [expr {[cabs [c- $zf $z]] / [cabs $z]}]
    }
    dict create r [expr {1.0/$g}] l [expr {1.0/$b}] c $c resid [tcl::mathfunc::max {*}$errs] errs $errs
}

# Follower's output impedance at one angular frequency w as R + j(wL - 1/(wC)): R = Re(z); C is
# the series capacitor given (the output MIMs) and L makes up the reactance, or, where the
# reactance is below -1/(wC), L = 0 and C takes it all. Its drift over the band follows the tank
# behind M3's gate, which no fixed series network holds.
proc fit::follower {w z cout} {
    set r [re $z]
    set x [im $z]
    if {$r <= 0} { error "fit: follower's output resistance $r is not positive" }
    if {$cout <= 0} { error "fit: follower's output capacitance $cout is not positive" }
    set xl [expr {$x + 1.0/($w*$cout)}]
    if {$xl >= 0} {
        return [dict create r $r l [expr {$xl/$w}] c $cout]
    }
    dict create r $r l 0.0 c [expr {-1.0/($w*$x)}]
}

# Input network as the match sees it, at one angular frequency w:
#   rfin -Rg- g; Cgs from g to s; Cp from g to ground; Ls (zs, with its loss) from s to ground;
#   the drain current gm1/(1 + j w tau) V(g,s) flows into s.
# From the measured zin = V(rfin)/Iin and h = (V(rfin) - V(s))/Iin, with S = zin - h = V(s)/Iin,
# for a trial Rg (vg = h - Rg is the inner gate-source voltage):
#   (j w Cgs + gm) vg = S/zs           -> Re gives tau, Im gives Cgs
#   1 = j w Cgs vg + j w Cp (S + vg)   -> Cp; its real part must vanish: the root in Rg
proc fit::input_network {w zin h zs gm1 {rgmax 100.0}} {
    set s [c- $zin $h]
    set f0 {}
    set step 0.25
    set prev {}
    for {set rg 0.0} {$rg <= $rgmax} {set rg [expr {$rg + $step}]} {
        set p [input_try $w $s $h $zs $gm1 $rg]
        if {$p eq {}} { set prev {}; continue }
        if {$prev ne {} && [dict get $prev resid] * [dict get $p resid] <= 0} {
            # Bisection between the two
            set a [dict get $prev rg]; set b $rg
            set fa [dict get $prev resid]
            for {set i 0} {$i < 60} {incr i} {
                set m [expr {0.5*($a + $b)}]
                set pm [input_try $w $s $h $zs $gm1 $m]
                if {$pm eq {}} { error "fit: input network leaves its domain inside a bracket" }
                if {$fa * [dict get $pm resid] <= 0} { set b $m } else { set a $m; set fa [dict get $pm resid] }
            }
            set p [input_try $w $s $h $zs $gm1 [expr {0.5*($a + $b)}]]
            if {[dict get $p cgs] > 0 && [dict get $p cp] >= 0} { return $p }
        }
        set prev $p
    }
    error "fit: no gate resistance in 0-$rgmax ohm matches Zin = [format {%.2f%+.2fj} {*}$zin]\
        with a positive Cgs, Cp and tau"
}

# One trial Rg: tau, Cgs, Cp and the real part that must vanish; {} outside the domain
proc fit::input_try {w s h zs gm1 rg} {
    set vg [c- $h [list $rg 0.0]]
    set y [c/ $s [c* $zs $vg]]
    if {[re $y] <= 0 || [re $y] > $gm1} { return {} }
    set tau [expr {sqrt($gm1/[re $y] - 1.0)/$w}]
    set gm [c/ [list $gm1 0.0] [list 1.0 [expr {$w*$tau}]]]
    set cgs [expr {([im $y] - [im $gm])/$w}]
    set ycp [c/ [c- {1.0 0.0} [c* [list 0.0 [expr {$w*$cgs}]] $vg]] [c+ $s $vg]]
    dict create rg $rg cgs $cgs cp [expr {[im $ycp]/$w}] tau $tau resid [re $ycp] vg $vg gm $gm
}

# A noise term that the output noise grows with linearly: n0 and n1 the input-referred noise
# powers with the term at 0 and at unit, target the transistors'. Returns the term's value for
# target, negative where the model without the term is already the noisier.
proc fit::noise_term {unit n0 n1 target} {
    foreach x [list $unit $n0 $n1 $target] { number $x "a noise term's input" }
    if {!($unit > 0)} { error "fit: a noise term's unit $unit is not positive" }
    if {!($n1 > $n0)} { error "fit: the noise term adds no noise ($n0 at 0, $n1 at $unit)" }
    expr {$unit * ($target - $n0) / ($n1 - $n0)}
}

# Least point of a sampled curve, rows {x y} in rising x: the vertex of the parabola through the
# least sample and its two neighbours, as a dict x, y. Fails where the least sample is the first
# or the last (the minimum may lie outside the sweep).
proc fit::minimum {rows} {
    if {[llength $rows] < 3} { error "fit: a minimum needs 3 points, has [llength $rows]" }
    set k 0
    for {set i 1} {$i < [llength $rows]} {incr i} {
        if {[lindex $rows $i 1] < [lindex $rows $k 1]} { set k $i }
    }
    if {$k == 0 || $k == [llength $rows] - 1} {
        error "fit: the least point lies at the sweep's edge, x = [lindex $rows $k 0]"
    }
    lassign [lindex $rows [expr {$k - 1}]] x0 y0
    lassign [lindex $rows $k] x1 y1
    lassign [lindex $rows [expr {$k + 1}]] x2 y2
    # Divided differences: y = y1 + d1 (x - x1) + d2 (x - x1)(x - x0), d2 > 0 about a minimum
    set d1 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d2 [expr {(($y2 - $y1) / ($x2 - $x1) - $d1) / ($x2 - $x0)}]
    if {!($d2 > 0)} { error "fit: no parabola opening upwards through the least point" }
    # Vertex: dy/dx = d1 + d2 (2x - x1 - x0) = 0
    set x [expr {0.5 * ($x1 + $x0 - $d1 / $d2)}]
    set y [expr {$y1 + $d1 * ($x - $x1) + $d2 * ($x - $x1) * ($x - $x0)}]
    dict create x $x y $y
}
