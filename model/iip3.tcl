# Thurn two-tone IIP3 measurement

package require Tcl 8.6
# The table reader and finite-number check of model/fit.tcl
if {![namespace exists ::fit]} { source [file join [file dirname [file normalize [info script]]] fit.tcl] }

namespace eval iip3 {
    namespace export read_wave tone measure third slope cubic
}

# Columns: time, then one per node; an optional header line of names (fit::read_table's form)
proc iip3::read_wave {file ncols {minrows 64}} {
    if {![file readable $file]} { error "iip3: no readable waveform $file" }
    set rows [fit::read_table $file $ncols $minrows]
    set cols {}
    for {set j 0} {$j < $ncols} {incr j} { lappend cols [lmap row $rows {lindex $row $j}] }
    return $cols
}

# Complex amplitude (peak) of frequency f in v(t) over [t0, t1]: (2/T) * integral of v e^(-jwt),
# by the trapezoid rule on the given points, v taken as linear between them and cut at t0 and t1
# (exact bins on a uniform grid of whole periods)
proc iip3::tone {ts vs f t0 t1} {
    set w [expr {2*acos(-1)*$f}]
    set re 0.0
    set im 0.0
    set ta {}
    foreach tb $ts vb $vs {
        if {$ta ne {} && $tb > $t0 && $ta < $t1} {
            # The segment's part inside the window
            set u0 [expr {max($ta, $t0)}]
            set u1 [expr {min($tb, $t1)}]
            set k [expr {($vb - $va)/($tb - $ta)}]
            set v0 [expr {$va + $k*($u0 - $ta)}]
            set v1 [expr {$va + $k*($u1 - $ta)}]
            set h [expr {$u1 - $u0}]
            set re [expr {$re + 0.5*$h*($v0*cos($w*$u0) + $v1*cos($w*$u1))}]
            set im [expr {$im - 0.5*$h*($v0*sin($w*$u0) + $v1*sin($w*$u1))}]
        }
        set ta $tb; set va $vb
    }
    set k [expr {2.0/($t1 - $t0)}]
    list [expr {$k*$re}] [expr {$k*$im}]
}

# IIP3 at one node: the window [t0, t1] must hold whole periods of both tones
proc iip3::measure {ts vs f1 f2 pin_dbm t0 t1} {
    if {!($f2 > $f1 && $f1 > 0)} { error "iip3: tones must satisfy 0 < f1 < f2 ($f1, $f2)" }
    set span [expr {$t1 - $t0}]
    if {$span <= 0} { error "iip3: empty window $t0-$t1" }
    if {[lindex $ts 0] > $t0 || [lindex $ts end] < $t1} {
        error "iip3: the waveform ([lindex $ts 0]-[lindex $ts end] s) does not cover $t0-$t1 s"
    }
    foreach f [list $f1 $f2] {
        set n [expr {$f * $span}]
        if {abs($n - round($n)) > 1e-6 * $n} { error "iip3: the window holds [format %.6f $n] periods of $f Hz" }
    }
    set lo [expr {2*$f1 - $f2}]
    set hi [expr {2*$f2 - $f1}]
    set r [dict create]
    foreach {name f} [list fund1 $f1 fund2 $f2 im3lo $lo im3hi $hi] {
        set a [tone $ts $vs $f $t0 $t1]
        set mag [expr {hypot([lindex $a 0], [lindex $a 1])}]
        if {!($mag > 0)} { error "iip3: no $name at $f Hz" }
        dict set r ${name}_db [expr {20*log10($mag)}]
    }
    dict with r {
        set iip3lo [expr {$pin_dbm + ($fund1_db - $im3lo_db)/2.0}]
        set iip3hi [expr {$pin_dbm + ($fund2_db - $im3hi_db)/2.0}]
    }
    dict set r iip3lo_dbm $iip3lo
    dict set r iip3hi_dbm $iip3hi
    dict set r iip3_dbm [expr {min($iip3lo, $iip3hi)}]
    dict set r dbc [expr {max([dict get $r im3lo_db] - [dict get $r fund1_db], \
        [dict get $r im3hi_db] - [dict get $r fund2_db])}]
    return $r
}

# Cubic's coefficient k from the complex amplitudes v1, v2 of two tones driving a node and p3 of
# the response at 2f1 - f2: p3 = (3/4) |v1|^2 |v2| k e^(j(2 phi1 - phi2)), so that k is real for
# y = k v^3 and j w3 c for y = d(c v^3)/dt. Complex numbers are lists {re im}.
proc iip3::third {v1 v2 p3} {
    foreach z [list $v1 $v2 $p3] {
        if {[llength $z] != 2} { error "iip3: '$z' is not a complex amplitude {re im}" }
        foreach x $z { fit::number $x "an amplitude" }
    }
    lassign $v1 r1 i1
    lassign $v2 r2 i2
    lassign $p3 r3 i3
    set m1 [expr {hypot($r1, $i1)}]
    set m2 [expr {hypot($r2, $i2)}]
    if {!($m1 > 0 && $m2 > 0)} { error "iip3: a tone of zero amplitude" }
    if {!(hypot($r3, $i3) > 0)} { error "iip3: no third-order product" }
    set ph [expr {2*atan2($i1, $r1) - atan2($i2, $r2)}]
    set a3 [expr {0.75 * $m1 * $m1 * $m2}]
    # p3 e^(-j ph) / a3
    set c [expr {cos($ph)}]
    set s [expr {sin($ph)}]
    list [expr {($r3*$c + $i3*$s)/$a3}] [expr {($i3*$c - $r3*$s)/$a3}]
}

# IM3's growth between the measures mh at pin_hi and ml at pin_lo (dBm): the mean of the two
# products' rise over the input's, 3 in the cubic region
proc iip3::slope {mh ml pin_hi pin_lo} {
    if {$pin_hi == $pin_lo} { error "iip3: two levels at the same power ($pin_hi dBm)" }
    foreach m [list $mh $ml] {
        foreach key {im3lo_db im3hi_db} {
            if {![dict exists $m $key]} { error "iip3: a measure without $key" }
            fit::number [dict get $m $key] $key
        }
    }
    expr {([dict get $mh im3lo_db] + [dict get $mh im3hi_db] - [dict get $ml im3lo_db] \
        - [dict get $ml im3hi_db])/2.0/($pin_hi - $pin_lo)}
}

# IIP3 (dBm) of the cubic i = gm1 v + gm3 v^3: its input amplitude sqrt(4/3 |gm1/gm3|), over the
# gain from the source's EMF to that input, as available power behind rs
proc iip3::cubic {gm1 gm3 gain rs} {
    foreach x [list $gm1 $gm3 $gain $rs] { fit::number $x "a cubic's term" }
    if {$gm3 == 0.0} { error "iip3: the cubic has no third-order term" }
    if {!($gain > 0 && $rs > 0)} { error "iip3: gain $gain and rs $rs must be positive" }
    dbm [expr {sqrt(4.0/3.0*abs($gm1/$gm3))/$gain}] $rs
}

# Available power of a tone of EMF amplitude a behind rs, in dBm, and its inverse
proc iip3::dbm {a rs} { expr {10*log10($a*$a/(8.0*$rs)/1e-3)} }
proc iip3::amplitude {dbm rs} { expr {sqrt(8.0*$rs*1e-3*10**($dbm/10.0))} }
