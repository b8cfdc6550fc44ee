# Tests of the model: its fits, its IIP3 measurement and its lowgain pin

# Load tcltest. Run: make model-test, or tclsh tests/model.test (exit status 1 when any test
# fails). Cases in tests/cases/model_*: known answers worked by hand in their comments.
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]
source [file join $root model iip3.tcl]

# A case file: comment lines (#) hold the working; the rest is a dict
proc case {name} {
    set fh [open [file join $::root tests cases $name.case]]
    set text [read $fh]
    close $fh
    set body {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} continue
        append body $line \n
    }
    return $body
}
# |got - want| within tol of |want|
proc near {got want tol} {
    expr {abs($got - $want) <= $tol * max(abs($want), 1e-300)}
}
# |got - want| within tol
proc within {got want tol} {
    expr {abs($got - $want) <= $tol}
}
# Two tones through i = a1 v + a3 v^3 sampled every dt over [t0, t1]
proc poly_wave {a1 a3 amp f1 f2 t0 t1 dt} {
    set ts {}; set vs {}
    set w1 [expr {2*acos(-1)*$f1}]; set w2 [expr {2*acos(-1)*$f2}]
    set n [expr {round(($t1 - $t0)/$dt)}]
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$t0 + $k*$dt}]
        set v [expr {$amp*(cos($w1*$t) + cos($w2*$t))}]
        lappend ts $t
        lappend vs [expr {$a1*$v + $a3*$v*$v*$v}]
    }
    list $ts $vs
}
# Scratch folder for the ngspice case
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_test.[pid]]
file mkdir $scratch

# IIP3: the polynomial's known answer, from a waveform made here (uniform grid, whole periods)
test iip3-poly-tcl {i = a1 v + a3 v^3: IIP3 extrapolated at A = 0.1 V, both sides} -body {
    set c [case model_iip3_poly]
    dict with c {}
    dict with input {}
    lassign [poly_wave $a1 $a3 $amp $f1 $f2 $t0 $t1 0.25e-12] ts vs
    set pin [iip3::dbm $amp $rs]
    set m [iip3::measure $ts $vs $f1 $f2 $pin $t0 $t1]
    set tol [dict get $tolerance tcl]
    list [within $pin [dict get $expect pin_dbm] 1e-3] \
        [within [dict get $m iip3lo_dbm] [dict get $expect iip3_dbm] $tol] \
        [within [dict get $m iip3hi_dbm] [dict get $expect iip3_dbm] $tol]
} -result {1 1 1}

test iip3-poly-sign {the sign of a3 and its size move IIP3 by their hand-worked amounts} -body {
    set c [case model_iip3_poly]
    dict with c {}
    dict with input {}
    set pin [iip3::dbm $amp $rs]
    set out {}
    foreach a [list [expr {-$a3}] [expr {2*$a3}]] key {iip3_swapped_dbm iip3_double_dbm} {
        lassign [poly_wave $a1 $a $amp $f1 $f2 $t0 $t1 0.25e-12] ts vs
        set m [iip3::measure $ts $vs $f1 $f2 $pin $t0 $t1]
        lappend out [within [dict get $m iip3_dbm] [dict get $expect $key] [dict get $tolerance tcl]]
    }
    set out
} -result {1 1}

# The same polynomial as a B source in ngspice: the bench's route (transient, wrdata, read_wave)
test iip3-poly-ngspice {ngspice B source i = a1 v + a3 v^3: IIP3 within 0.05 dB of the hand answer} -body {
    set c [case model_iip3_poly]
    dict with c {}
    dict with input {}
    set wave [file join $scratch poly_tran.txt]
    set fh [open [file join $scratch .spiceinit] w]
    puts $fh "set num_threads=1"
    close $fh
    set fh [open [file join $scratch poly.spice] w]
    puts $fh "* IIP3 known answer: i = a1 v + a3 v^3 of the EMF
V1 e m dc 0 sin(0 $amp $f1)
V2 m 0 dc 0 sin(0 $amp $f2)
Rs e in $rs
Rin in 0 1e12
B1 0 out I = $a1*v(in) + ($a3)*v(in)*v(in)*v(in)
Rl out 0 1
.control
set wr_singlescale
set wr_vecnames
tran 1e-12 $t1 [expr {$t0 - 20e-12}] 0.5e-12
wrdata $wave v(out)
.endc
.end"
    close $fh
    set ::env(SPICE_USERINIT_DIR) $scratch
    exec ngspice -b [file join $scratch poly.spice] > [file join $scratch poly.log] 2>@1
    lassign [iip3::read_wave $wave 2] ts vs
    set m [iip3::measure $ts $vs $f1 $f2 [iip3::dbm $amp $rs] $t0 $t1]
    set tol [dict get $tolerance ngspice]
    list [within [dict get $m iip3lo_dbm] [dict get $expect iip3_dbm] $tol] \
        [within [dict get $m iip3hi_dbm] [dict get $expect iip3_dbm] $tol]
} -result {1 1}

test iip3-window {a window of part periods fails} -body {
    lassign [poly_wave 0.05 -0.2 0.1 5.88e9 5.92e9 5e-9 30e-9 1e-12] ts vs
    iip3::measure $ts $vs 5.88e9 5.92e9 -16.0 5e-9 29e-9
} -returnCodes error -match glob -result {*periods of*}

test iip3-garbled {a garbled waveform file fails} -body {
    iip3::read_wave [file join $root tests cases model_garbled_wave.txt] 3 1
} -returnCodes error -match glob -result {*line 3 has 2 columns*}

test iip3-missing {a missing waveform file fails} -body {
    iip3::read_wave [file join $root tests cases model_no_such_wave.txt] 3
} -returnCodes error -match glob -result {*no readable waveform*}

# Sum of cosines {f amplitude ...} sampled every dt over [t0, t1]
proc tones_wave {comps t0 t1 dt} {
    set ts {}; set vs {}
    set n [expr {round(($t1 - $t0)/$dt)}]
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$t0 + $k*$dt}]
        set v 0.0
        foreach {f a} $comps { set v [expr {$v + $a*cos(2*acos(-1)*$f*$t)}] }
        lappend ts $t
        lappend vs $v
    }
    list $ts $vs
}

# IIP3's sides: unequal products, the larger on either side; the worst side is the figure
test iip3-unequal {unequal IM3 products in both orders: each side's IIP3, the worst, the dBc} -body {
    set c [case model_iip3_unequal]
    dict with c {}
    dict with input {}
    set out {}
    foreach side {lower_big upper_big} {
        dict with $side {}
        set comps [list $f1 $a1 $f2 $a2 [expr {2*$f1 - $f2}] $alo [expr {2*$f2 - $f1}] $ahi]
        lassign [tones_wave $comps $t0 $t1 0.25e-12] ts vs
        set m [iip3::measure $ts $vs $f1 $f2 $pin $t0 $t1]
        foreach key {iip3lo_dbm iip3hi_dbm iip3_dbm dbc} {
            lappend out [within [dict get $m $key] [dict get $expect $side $key] $tolerance]
        }
    }
    set out
} -result {1 1 1 1 1 1 1 1}

test iip3-nan-row {a waveform whose row holds nan fails on that row} -body {
    iip3::read_wave [file join $root tests cases model_nan_wave.txt] 3 1
} -returnCodes error -match glob -result {*line 4 is not a finite number: 'nan'*}

test iip3-slope {IM3's growth between two levels: 3 dB per dB, and 2.8 off the cubic region} -body {
    set c [case model_iip3_slope]
    dict with c {}
    dict with input {}
    list [within [iip3::slope $hi $lo $pin_hi $pin_lo] [dict get $expect slope] $tolerance] \
        [within [iip3::slope $hi $lo_b $pin_hi $pin_lo] [dict get $expect slope_b] $tolerance]
} -result {1 1}

test iip3-slope-one-level {two measures at one level fail} -body {
    iip3::slope {im3lo_db -60 im3hi_db -62} {im3lo_db -90 im3hi_db -92} -30.0 -30.0
} -returnCodes error -match glob -result {*same power*}

test iip3-cubic {a cubic's IIP3 referred to its source} -body {
    set c [case model_iip3_slope]
    dict with c {}
    dict with input {}
    within [iip3::cubic $gm1 $gm3 $gain $rs] [dict get $expect cubic_dbm] $tolerance
} -result 1

test iip3-cubic-linear {a cubic without its third-order term fails} -body {
    iip3::cubic 0.04 0.0 2.0 50.0
} -returnCodes error -match glob -result {*no third-order term*}

# Output side's cubic: a known conductance and charge come back from their product at 2f1 - f2
proc third_wave {c} {
    dict with c {}
    dict with input {}
    set w1 [expr {2*acos(-1)*$f1}]; set w2 [expr {2*acos(-1)*$f2}]
    set ts {}; set vs {}; set is {}; set ys {}
    set n [expr {round(($t1 - $t0)/0.5e-12)}]
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$t0 + $k*0.5e-12}]
        set v [expr {$amp*(cos($w1*$t + $phi1) + cos($w2*$t + $phi2))}]
        set dv [expr {-$amp*($w1*sin($w1*$t + $phi1) + $w2*sin($w2*$t + $phi2))}]
        lappend ts $t
        lappend vs $v
        lappend is [expr {$g3*$v*$v*$v + 3.0*$c3*$v*$v*$dv}]
        lappend ys [expr {$a*($v + $f3*$v*$v*$v)}]
    }
    list $ts $vs $is $ys
}

test third-known {i = g3 v^3 + d(c3 v^3)/dt and y = a (v + f3 v^3): their cubics come back} -body {
    set c [case model_third]
    lassign [third_wave $c] ts vs is ys
    dict with c {}
    dict with input {}
    set f3w [expr {2*$f1 - $f2}]
    set v1 [iip3::tone $ts $vs $f1 $t0 $t1]
    set v2 [iip3::tone $ts $vs $f2 $t0 $t1]
    set p3 [iip3::tone $ts $is $f3w $t0 $t1]
    set y3 [iip3::third $v1 $v2 $p3]
    set k [iip3::third $v1 $v2 [iip3::tone $ts $ys $f3w $t0 $t1]]
    list [near [lindex $y3 0] [dict get $expect y3_re] $tolerance] \
        [near [lindex $y3 1] [dict get $expect y3_im] $tolerance] \
        [near [expr {hypot([lindex $p3 0], [lindex $p3 1])}] [dict get $expect i3_abs] $tolerance] \
        [near [lindex $k 0] [dict get $expect k_re] $tolerance] \
        [within [lindex $k 1] [dict get $expect k_im] [expr {$tolerance*abs([dict get $expect k_re])}]]
} -result {1 1 1 1 1}

test third-no-product {a response with no third-order product fails} -body {
    iip3::third {0.05 0.0} {0.05 0.0} {0.0 0.0}
} -returnCodes error -match glob -result {*no third-order product*}

# Cubic of the gm sweep
test cubic-known {a known cubic's coefficients come back} -body {
    set c [case model_cubic]
    set f [fit::cubic [dict get $c xs] [dict get $c ys]]
    set out {}
    foreach k {i0 gm1 gm2 gm3} {
        lappend out [near [dict get $f $k] [dict get $c expect $k] [dict get $c tolerance]]
    }
    set out
} -result {1 1 1 1}

test cubic-too-few {a cubic from 4 points fails} -body {
    set c [case model_cubic]
    fit::cubic [lrange [dict get $c xs] 0 3] [lrange [dict get $c ys] 0 3]
} -returnCodes error -match glob -result {*needs 5 points*}

test cubic-residual {a curve no cubic follows fails on its residual} -body {
    set xs {}; set ys {}
    for {set k -10} {$k <= 10} {incr k} {
        set x [expr {$k*0.05}]
        lappend xs $x
        lappend ys [expr {1e-3*exp(8*$x)}]
    }
    fit::cubic $xs $ys
} -returnCodes error -match glob -result {*residual*exceeds*}

test cubic-short-file {a sweep file of 3 points fails} -body {
    fit::read_table [file join $root tests cases model_short_dc.txt] 2 11
} -returnCodes error -match glob -result {*fewer than 11*}

test table-garbled {a garbled table fails} -body {
    fit::read_table [file join $root tests cases model_garbled_wave.txt] 3
} -returnCodes error -match glob -result {*columns, not 3*}

# Tank: parallel R, L, C
test tank-known {a known tank's R, L and C come back} -body {
    set c [case model_tank]
    dict with c {}
    set zs {}
    foreach f $freqs {
        set w [expr {2*acos(-1)*$f}]
        lappend zs [fit::c/ {1.0 0.0} [list [expr {1.0/[dict get $tank r]}] \
            [expr {$w*[dict get $tank c] - 1.0/($w*[dict get $tank l])}]]]
    }
    set t [fit::tank $freqs $zs]
    list [near [dict get $t r] [dict get $tank r] $tolerance] \
        [near [dict get $t l] [dict get $tank l] $tolerance] \
        [near [dict get $t c] [dict get $tank c] $tolerance] [expr {[dict get $t resid] < 1e-9}]
} -result {1 1 1 1}

# Follower: R, L and the output MIMs at one frequency; a reactance under -1/(wC) moves into C
test follower-known {the follower's R + j(wL - 1/(wC)) comes back, Cout given or taken} -body {
    set w [expr {2*acos(-1)*5.9e9}]
    # 30 ohm, 0.5 nH and 2.2 pF: X = 18.535 - 12.262 = 6.274 ohm
    set x [expr {$w*0.5e-9 - 1.0/($w*2.2e-12)}]
    set a [fit::follower $w [list 30.0 $x] 2.2e-12]
    # X = -20 ohm, below -12.262: L = 0, C = 1/(20 w) = 1.3487 pF
    set b [fit::follower $w {30.0 -20.0} 2.2e-12]
    list [near [dict get $a r] 30.0 1e-9] [near [dict get $a l] 0.5e-9 1e-9] \
        [near [dict get $a c] 2.2e-12 1e-9] [dict get $b l] [near [dict get $b c] 1.3487e-12 1e-4]
} -result {1 1 1 0.0 1}

# Input network: the forward equations give Zin and h, the solve returns the values
test input-network-known {a known input network's Rg, Cgs, Cp and tau come back} -body {
    set c [case model_tank]
    dict with c {}
    dict with input {}
    set w [expr {2*acos(-1)*$f}]
    set zs [list $rls [expr {$w*$ls}]]
    set gm [fit::c/ [list $gm1 0.0] [list 1.0 [expr {$w*$tau}]]]
    # Inner gate-source voltage per unit Cgs current, then the currents and voltages
    set vg [fit::c/ {1.0 0.0} [list 0.0 [expr {$w*$cgs}]]]
    set vs [fit::c* $zs [fit::c+ {1.0 0.0} [fit::c* $gm $vg]]]
    set iin [fit::c+ {1.0 0.0} [fit::c* [list 0.0 [expr {$w*$cp}]] [fit::c+ $vs $vg]]]
    set vgext [fit::c+ $vg [fit::c* $iin [list $rg 0.0]]]
    set zin [fit::c/ [fit::c+ $vgext $vs] $iin]
    set h [fit::c/ $vgext $iin]
    set p [fit::input_network $w $zin $h $zs $gm1]
    list [near [dict get $p rg] $rg 1e-6] [near [dict get $p cgs] $cgs 1e-6] \
        [near [dict get $p cp] $cp 1e-6] [near [dict get $p tau] $tau 1e-6]
} -result {1 1 1 1}

# A noise term: linear in the output noise, from two runs; a term that adds nothing fails
test noise-term-known {a noise term from its noise at 0 and at its unit, over and under the target} -body {
    set c [case model_noise_term]
    dict with c {}
    dict with input {}
    list [within [fit::noise_term $unit $n0 $n1 $target] [dict get $expect term] $tolerance] \
        [within [fit::noise_term $unit $n0 $n1 $target_under] [dict get $expect term_under] $tolerance]
} -result {1 1}

test noise-term-flat {a noise term that adds no noise fails} -body {
    fit::noise_term 1e-3 2.0e-19 2.0e-19 2.5e-19
} -returnCodes error -match glob -result {*adds no noise*}

# The least point of a sweep: the parabola's vertex through the least sample and its neighbours
test minimum-known {a parabola's vertex comes back from even and uneven samples} -body {
    set c [case model_minimum]
    set out {}
    foreach key {rows uneven} {
        set m [fit::minimum [dict get $c $key]]
        lappend out [within [dict get $m x] [dict get $c expect x] [dict get $c tolerance]] \
            [within [dict get $m y] [dict get $c expect y] [dict get $c tolerance]]
    }
    set out
} -result {1 1 1 1}

test minimum-edge {a least sample at the sweep's edge fails} -body {
    fit::minimum [dict get [case model_minimum] edge]
} -returnCodes error -match glob -result {*sweep's edge*}

# The model's lowgain pin: openvaf compiles model/thurn_lna.va, ngspice runs three copies of one
# card at three levels of the pin
test model-lowgain-pin {lowgain's threshold selects the low-gain terms: a known step, no pin current} -body {
    set c [case model_lowgain_pin]
    dict with c {}
    dict with input {}
    set osdi [file join $scratch thurn_lna.osdi]
    exec openvaf [file join $root model thurn_lna.va] -o $osdi 2>@1
    set card ".model lna thurn_lna alpha=[dict get $alpha hi] alpha_lo=[dict get $alpha lo]"
    dict for {k v} $terms { append card " $k=$v ${k}_lo=$v" }
    set deck "* lowgain pin: a known step\n$card\n"
    foreach n {a b c} pin $pins {
        append deck "V$n e$n 0 dc 0 ac 1\nR$n e$n i$n $rs\nN$n i$n o$n l$n 0 lna\nRl$n o$n 0 $rs\nVl$n l$n 0 dc $pin\n"
    }
    append deck ".control
pre_osdi $osdi
op
let pa = i(vla)
let pb = i(vlb)
let pc = i(vlc)
echo \"pin_a = \$&pa\"
echo \"pin_b = \$&pb\"
echo \"pin_c = \$&pc\"
ac lin 1 $f $f
let step = db(mag(v(oa))/mag(v(ob)))
let same = db(mag(v(oc))/mag(v(ob)))
echo \"step_db = \$&step\"
echo \"same_db = \$&same\"
.endc
.end"
    set fh [open [file join $scratch pin.spice] w]
    puts $fh $deck
    close $fh
    set fh [open [file join $scratch .spiceinit] w]
    puts $fh "set num_threads=1"
    close $fh
    set ::env(SPICE_USERINIT_DIR) $scratch
    set log [exec ngspice -b [file join $scratch pin.spice] 2>@1]
    set got [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> k v]} { dict set got $k $v }
    }
    list [within [dict get $got step_db] [dict get $expect step_db] [dict get $tolerance db]] \
        [within [dict get $got same_db] [dict get $expect same_db] [dict get $tolerance db]] \
        [within [dict get $got pin_a] 0.0 [dict get $tolerance pin_a]] \
        [within [dict get $got pin_b] 0.0 [dict get $tolerance pin_a]] \
        [within [dict get $got pin_c] 0.0 [dict get $tolerance pin_a]]
} -result {1 1 1 1 1}

# The bench outside signoff: no figures, a non-zero exit
test bench-alone {the model bench without signoff's setting exits 1 with a message} -body {
    set env_keep [array get ::env SIGNOFF*]
    foreach k [array names ::env SIGNOFF*] { unset ::env($k) }
    set status [catch {exec tclsh [file join $root model model_bench.tcl] 2>@1} out]
    array set ::env $env_keep
    list $status [string match "*not set*" $out] [regexp -line {^\w+ = } $out]
} -result {1 1 0}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
