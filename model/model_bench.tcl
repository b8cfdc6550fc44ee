# Thurn model bench: the Verilog-A model fitted on the transistors and checked against them

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here fit.tcl]
source [file join $here iip3.tcl]

proc say {msg} { puts stderr "model: $msg"; flush stderr }
proc fail {msg} { puts stderr "model: FAILED: $msg"; exit 1 }
proc fig {name value {fmt %.6g}} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        fail "$name came out as $value"
    }
    puts "$name = [format $fmt $value]"; flush stdout
}

# Frequencies: the band's centre, the fits' sweep, the two tones
set f0 5.9e9
set w0 [expr {2*acos(-1)*$f0}]
set fstart 5.75e9
set fstop 6.05e9
set npts 7
set ftone1 5.88e9
set ftone2 5.92e9
set rs 50.0
set kb 1.380649e-23

# Read signoff's setting. A signoff command bench (cell thurn_core), once per corner, in both
# modes of the gain step: every deck sets lowgain (0 high gain, 1 low gain, pin at vdd). Its decks
# include $SIGNOFF_HEADER, $SIGNOFF_NETLIST (thurn_core), cells/thurn.spice and the fixture and
# board. The transistors' run, once per mode: (a) S21 and S11 at 5.9 GHz in the sp fixture (50
# ohm ports, board, pad, mixer model), and S11's minimum from 4.5 to 7.5 GHz; (b) the impedance
# at out (an AC current into out, the LNA biased), fitted to R, L, C; (c) Zin at RFIN and the
# gate-source voltage V(rfin) - V(src) against the source EMF; (d) M1's source current against a
# DC step of its gate-source voltage, out held: a cubic; (e) the follower's gain from out to rfout
# into its load, and its output impedance; (f) .noise at 5.9 GHz: NF referred to a 290 K source;
# (g) the core alone, gate and source held at the operating point, out driven by two tones: the
# third-order current into out and the third-order voltage at rfout (the output side's cubics).
# Then the model (openvaf into the run's folder) with both modes' terms in one card, in the same
# fixture, its lowgain pin set per mode: its noise set to the transistors' NF in each mode, its
# S21, S11 and S11's minimum, NF and a two-tone transient at two levels for IIP3. Prints `name =
# number`, the low gain's figures named as the high gain's with _low before the unit; exits 1
# when a simulation, a fit or a measurement fails in either mode.
if {[catch {spice::setup} setting]} { fail $setting }
dict with setting {}
say "corner $corner in $dir"

# List the modes: lowgain's level, its words, the suffix of its figures and files
set modes {0 "high gain" "" 1 "low gain" _low}

# A figure's name in a mode: base, then _low at low gain, then the unit
proc name {base unit sfx} {
    set n $base$sfx
    if {$unit ne ""} { append n _$unit }
    return $n
}

# Control lines: .noise at f0 echoing the input-referred noise power as NAME
proc noise_at {out src {name ni2}} {
    return "noise $out $src lin 1 $::f0 $::f0 1
let $name = inoise_spectrum^2
echo \"$name = \$&$name\""
}
# Control lines: S21 from 3 to 9 GHz written to FILE (for make plots)
proc s21_sweep {file} {
    return "sp lin 121 3e9 9e9
let s21w = db(S_2_1)
wrdata $file s21w"
}
# Control lines: S11 from 4.5 to 7.5 GHz at 10 MHz written to FILE, for its minimum
proc s11_sweep {file} {
    return "sp lin 301 4.5e9 7.5e9
let s11w = db(S_1_1)
wrdata $file s11w"
}
# S11's minimum from a sweep's file: its frequency and depth
proc s11_min {file} {
    fit::minimum [fit::read_table $file 2 100]
}


# ------------------------------------------------------------------------------------------------
# The transistors, one mode

proc common {header netlist root title lg} {
    return "* $title
.include \"$header\"
.include \"$netlist\"
.include \"[file join $root cells thurn.spice]\"
.include \"[file join $root benches spec_fixture.spice]\"
.include \"[file join $root benches board.spice]\"
* lowgain at [expr {$lg ? "vdd: low gain" : "0 V: high gain"}]
.param lowgain=$lg
Vlg lowgain 0 {lowgain*vdd}
"
}

# Runs the transistors' blocks at lowgain lg and fits the model's terms of that mode. Returns a
# dict: terms (the model's terms of the mode), s21, s11, ni2, nf (the transistors' figures),
# av_gs and iip3_fit (the gm cubic's IIP3). Fails (exits 1) on a failed run, fit or check.
proc transistors {lg mode sfx} {
    global f0 w0 fstart fstop npts rs kb dir header netlist root corner
    set at "$corner, $mode"

    set deck [common $header $netlist $root "Thurn model bench: the transistors' blocks at $at" $lg]
    append deck {Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* (a) sp fixture: 50 ohm ports, board, pad, mixer model
Xrp vdd irefp iref_source
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xbp p1 rfinp board_in
Xpp rfinp 0 rf_pad
Xp rfinp rfoutp en lowgain irefp vdd 0 thurn
V2 rfoutp 0 dc 0 ac 0 portnum 2 z0 50
Xmp rfoutp 0 mixer_in
* (c, e, f) 1 V EMF behind the noiseless 50 ohm source; Vma measures the chip's input current
Xra vdd irefa iref_source
Vsa emfa 0 dc 0 ac 1
Xsa emfa p1a source_50
Xba p1a pa board_in
Xpa pa 0 rf_pad
Vma pa rfina 0
Xa rfina rfouta en lowgain irefa vdd 0 thurn
Xla rfouta 0 load_50
Xma rfouta 0 mixer_in
* (b) 1 A into out, the source at rest
Xrb vdd irefb iref_source
Xsb 0 p1b source_50
Xbb p1b pb board_in
Xpb pb 0 rf_pad
Xb pb rfoutb en lowgain irefb vdd 0 thurn
Xlb rfoutb 0 load_50
Xmb rfoutb 0 mixer_in
Ib 0 xb.out dc 0 ac 1
* (e) 1 A into rfout, the source at rest
Xrc vdd irefc iref_source
Xsc 0 p1c source_50
Xbc p1c pc board_in
Xpc pc 0 rf_pad
Xc pc rfoutc en lowgain irefc vdd 0 thurn
Xlc rfoutc 0 load_50
Xmc rfoutc 0 mixer_in
Ic 0 rfoutc dc 0 ac 1
* (e) the load alone
Il 0 rl dc 0 ac 1
Xll rl 0 load_50
Xml rl 0 mixer_in
* (d) the core with its gate, source and out held at copy a's operating point; Vst steps the gate
Xrd vdd irefd iref_source
Egd gd 0 rfina 0 1
Vst rfind gd dc 0
Esd srcd 0 xa.src 0 1
Eod outd 0 xa.out 0 1
Xd rfind srcd outd rfoutd irefd en lowgain vdd 0 thurn_core
Rld rfoutd 0 50
}
    append deck "
.control
set wr_singlescale
set wr_vecnames
op
let vgs_op = v(rfina) - v(xa.src)
let id_op = i(esd)
let vout_op = v(xa.out)
let vin_op = v(rfina)
let vsrc_op = v(xa.src)
echo \"vgs_op = \$&vgs_op\"
echo \"id_op = \$&id_op\"
echo \"vout_op = \$&vout_op\"
echo \"vin_op = \$&vin_op\"
echo \"vsrc_op = \$&vsrc_op\"
sp lin 1 $f0 $f0
let s21 = db(S_2_1)
let s11 = db(S_1_1)
echo \"s21_db = \$&s21\"
echo \"s11_db = \$&s11\"
ac lin $npts $fstart $fstop
let vin = v(rfina)
let vgs = v(rfina) - v(xa.src)
let iin = i(vma)
let vout = v(xa.out)
let vrf = v(rfouta)
let zo = v(xb.out)
let zrf = v(rfoutc)
let zl = v(rl)
wrdata [file join $dir tr_ac$sfx.txt] vin vgs iin vout vrf zo zrf zl
[noise_at v(rfouta) vsa]
dc vst -0.05 0.05 0.005
let idd = i(esd)
wrdata [file join $dir tr_dc$sfx.txt] idd
[s21_sweep [file join $dir tr_s21$sfx.txt]]
[s11_sweep [file join $dir tr_s11$sfx.txt]]
.endc
.end
"
    say "transistors at $mode: op, sp, ac, noise and the gm sweep"
    if {[catch {spice::run $dir tr$sfx $deck} tr]} { fail $tr }
    if {[catch {
        lassign [spice::need $tr {vgs_op id_op vout_op vin_op vsrc_op s21_db s11_db ni2} "the transistors' run at $mode"] \
            vgs_op id_op vout_op vin_op vsrc_op s21_tr s11_tr ni2_tr
    } msg]} { fail $msg }
    say [format "operating point at %s: Vgs %.4f V, M1 %.3f mA, out %.4f V; S21 %.3f dB, S11 %.2f dB" $at \
        $vgs_op [expr {$id_op*1e3}] $vout_op $s21_tr $s11_tr]
    set nf_tr [expr {10*log10(1 + $ni2_tr/(4*$kb*290*$rs))}]
    if {[catch {s11_min [file join $dir tr_s11$sfx.txt]} s11m]} { fail "S11's minimum at $mode: $s11m" }
    say [format "S11's minimum at %s: %.3f GHz, %.2f dB" $at [expr {[dict get $s11m x]*1e-9}] [dict get $s11m y]]

    # AC table: frequency, then re and im of vin vgs iin vout vrf zo zrf zl
    if {[catch {
        set rows [fit::read_table [file join $dir tr_ac$sfx.txt] 17 $npts]
        set freqs {}
        foreach key {vin vgs iin vout vrf zo zrf zl} { set $key {} }
        foreach r $rows {
            lappend freqs [lindex $r 0]
            set j 1
            foreach key {vin vgs iin vout vrf zo zrf zl} {
                lappend $key [lrange $r $j [expr {$j+1}]]
                incr j 2
            }
        }
        # The centre's index
        set i0 -1
        for {set i 0} {$i < [llength $freqs]} {incr i} {
            if {abs([lindex $freqs $i] - $f0) < 1e-3 * $f0} { set i0 $i }
        }
        if {$i0 < 0} { error "the AC sweep has no point at $f0 Hz" }
    } msg]} { fail "ac table at $mode: $msg" }

    # Gm sweep: a cubic in the gate-source step
    if {[catch {
        set rows [fit::read_table [file join $dir tr_dc$sfx.txt] 2 11]
        set xs {}; set ys {}
        foreach r $rows { lappend xs [lindex $r 0]; lappend ys [lindex $r 1] }
        set gmfit [fit::cubic $xs $ys]
    } msg]} { fail "gm fit at $mode: $msg" }
    foreach k {gm1 gm2 gm3 rms} { set $k [dict get $gmfit $k] }
    say [format "gm fit at %s: gm1 %.2f mS, gm2 %.4g A/V^2, gm3 %.4g A/V^3 (rms %.2g A)" $at \
        [expr {$gm1*1e3}] $gm2 $gm3 $rms]

    # Take Ls's loss to the corner's temperature (the top's spiral and feeds, tc1 3.9e-3)
    global ls rls27
    set temp $::env(SIGNOFF_TEMP)
    set zs [list [expr {$rls27*(1 + 3.9e-3*($temp - 27))}] [expr {$w0*$ls}]]

    # Input network from Zin and the gate-source voltage per input current, at the centre
    if {[catch {
        set iin0 [lindex $iin $i0]
        set zin [fit::c/ [lindex $vin $i0] $iin0]
        set h [fit::c/ [lindex $vgs $i0] $iin0]
        set input_network [fit::input_network $w0 $zin $h $zs $gm1]
    } msg]} { fail "input network at $mode: $msg" }
    set av_gs [fit::cabs [lindex $vgs $i0]]
    say [format "input network at %s: Zin %.2f%+.2fj ohm, |Vgs/EMF| %.4f; Rg %.2f ohm, Cgs %.1f fF, Cp %.1f fF, tau %.2f ps" \
        $at {*}$zin $av_gs [dict get $input_network rg] [expr {[dict get $input_network cgs]*1e15}] \
        [expr {[dict get $input_network cp]*1e15}] [expr {[dict get $input_network tau]*1e12}]]

    # Tank: parallel R, L, C from the impedance at out
    if {[catch {
        set tank [fit::tank $freqs $zo]
    } msg]} { fail "tank fit at $mode: $msg" }
    say [format "tank fit at %s: R %.1f ohm, L %.3f nH, C %.1f fF, f0 %.3f GHz, largest error %.2f%%" $at \
        [dict get $tank r] [expr {[dict get $tank l]*1e9}] [expr {[dict get $tank c]*1e15}] \
        [expr {1e-9/(2*acos(-1)*sqrt([dict get $tank l]*[dict get $tank c]))}] [expr {[dict get $tank resid]*100}]]
    if {[dict get $tank resid] > 0.03} {
        fail [format "tank fit at %s: largest error %.2f%% (3%% allowed)" $mode [expr {[dict get $tank resid]*100}]]
    }

    # Core's current reaching the tank: |V(out)| over the model's drain current times |Z(out)|
    set id_model [fit::c* [fit::c* [dict get $input_network gm] [dict get $input_network vg]] $iin0]
    set alpha [expr {[fit::cabs [lindex $vout $i0]] / ([fit::cabs $id_model] * [fit::cabs [lindex $zo $i0]])}]
    say [format "core at %s: drain current reaching the tank %.4f of the model's" $at $alpha]

    # Follower: output impedance with the load removed, as R, L and Cout at 5.9 GHz (Cout the two
    # 1.1 pF output MIMs); the open-circuit gain from its gain into the load
    set cout_mim 2.2e-12
    if {[catch {
        set zchip {}
        foreach zr $zrf zlo $zl {
            lappend zchip [fit::c/ {1.0 0.0} [fit::c- [fit::c/ {1.0 0.0} $zr] [fit::c/ {1.0 0.0} $zlo]]]
        }
        set follower [fit::follower $w0 [lindex $zchip $i0] $cout_mim]
        set zl0 [lindex $zl $i0]
        set ga [fit::c/ [lindex $vrf $i0] [lindex $vout $i0]]
        set af [fit::cabs [fit::c/ [fit::c* $ga [fit::c+ $zl0 [lindex $zchip $i0]]] $zl0]]
    } msg]} { fail "follower at $mode: $msg" }
    set rmin [tcl::mathfunc::min {*}[lmap z $zchip {fit::re $z}]]
    set rmax [tcl::mathfunc::max {*}[lmap z $zchip {fit::re $z}]]
    say [format "follower at %s: gain into its load %.4f, open-circuit %.4f, Rout %.2f ohm (%.1f-%.1f over the sweep), Lout %.3f nH, Cout %.3f pF" \
        $at [fit::cabs $ga] $af [dict get $follower r] $rmin $rmax [expr {[dict get $follower l]*1e9}] \
        [expr {[dict get $follower c]*1e12}]]

    # Output side: the core alone, out driven by two tones of ao about its operating point, gate
    # and source held (whole periods of both tones in 10 ns). Referred to the tones (iip3::third),
    # the current into out at 2f1 - f2 gives g3o + j w3 c3o, and rfout's product over the
    # follower's linear gain gives f3 (its real part; the bench fails beyond 30 degrees off real,
    # 11 at most at the four corners at high gain)
    set fo1 5.9e9
    set fo2 6.0e9
    set ao 0.05
    set tosettle 1e-9
    set tostop [expr {$tosettle + 1.0/($fo2 - $fo1)}]
    set deck [common $header $netlist $root "Thurn model bench: the core's output side at $at, two tones at out" $lg]
    append deck [format {Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xr vdd iref iref_source
Vg rfin 0 dc %.9g
Vs src 0 dc %.9g
Vo0 o0 0 dc %.9g
Vo1 o1 o0 dc 0 sin(0 %g %g)
Vo2 o1 out dc 0 sin(0 %g %g)
Xo rfin src out rfout iref en lowgain vdd 0 thurn_core
Xlo rfout 0 load_50
Xmo rfout 0 mixer_in
} $vin_op $vsrc_op $vout_op $ao $fo1 $ao $fo2]
    append deck "
.control
set wr_singlescale
set wr_vecnames
tran 1e-12 $tostop [expr {$tosettle - 20e-12}] 1e-12
let io = i(vo2)
wrdata [file join $dir tr_out$sfx.txt] v(out) io v(rfout)
.endc
.end
"
    say "transistors at $mode: two tones of [format %.0f [expr {$ao*1e3}]] mV at out, the core alone"
    if {[catch {spice::run $dir tr_out$sfx $deck} msg]} { fail $msg }
    if {[catch {
        lassign [iip3::read_wave [file join $dir tr_out$sfx.txt] 4] ts vo io vr
        set fo3 [expr {2*$fo1 - $fo2}]
        foreach key {vo io vr} {
            foreach n {1 2 3} f [list $fo1 $fo2 $fo3] {
                set ${key}$n [iip3::tone $ts [set $key] $f $tosettle $tostop]
            }
        }
        # Tank side: conductance and charge
        set y3 [iip3::third $vo1 $vo2 $io3]
        set g3o [fit::re $y3]
        set c3o [expr {[fit::im $y3] / (2*acos(-1)*$fo3)}]
        # Follower: rfout's cubic over its linear gain
        set b3 [fit::c/ [iip3::third $vo1 $vo2 $vr3] [fit::c/ $vr1 $vo1]]
        set f3 [fit::re $b3]
    } msg]} { fail "output side at $mode: $msg" }
    set b3_deg [expr {atan2([fit::im $b3], [fit::re $b3])*180/acos(-1)}]
    say [format "output side at %s: %.3g A into out at 2f1 - f2, g3o %.4g A/V^3, c3o %.4g F/V^2; follower f3 %.4g /V^2 (%.0f deg)" \
        $at [fit::cabs $io3] $g3o $c3o $f3 $b3_deg]
    if {abs(sin($b3_deg*acos(-1)/180)) > 0.5} {
        fail [format "output side at %s: the follower's cubic lies at %.0f deg, not near real" $mode $b3_deg]
    }

    # IIP3 of the cubic alone, referred to the source through the model's inner gate-source gain
    set av_in [fit::cabs [fit::c* [dict get $input_network vg] $iin0]]
    if {[catch {iip3::cubic $gm1 $gm3 $av_in $rs} iip3_fit]} { fail "gm fit at $mode: $iip3_fit" }
    set a_gs [expr {sqrt(4.0/3.0*abs($gm1/$gm3))}]
    say [format "cubic at %s: A_IIP3 %.3f V at the inner gate, gain to it %.4f: IIP3 %.2f dBm" $at $a_gs $av_in $iip3_fit]

    set terms [dict create \
        rg [dict get $input_network rg] cgs [dict get $input_network cgs] cp [dict get $input_network cp] \
        gm1 $gm1 gm2 $gm2 gm3 $gm3 tau [dict get $input_network tau] alpha $alpha \
        rt [dict get $tank r] lt [dict get $tank l] ct [dict get $tank c] g3o $g3o c3o $c3o \
        af $af f3 $f3 rout [dict get $follower r] lout [dict get $follower l] cout [dict get $follower c]]
    dict create terms $terms s21 $s21_tr s11 $s11_tr ni2 $ni2_tr nf $nf_tr av_gs $av_gs iip3_fit $iip3_fit \
        s11_min_f [dict get $s11m x]
}

# ------------------------------------------------------------------------------------------------
# The model, one mode

# A model card: the terms shared by both modes, the high gain's under their names and the low
# gain's ending in _lo
proc card {name shared hi lo} {
    set s ".model $name thurn_lna"
    dict for {k v} $shared { append s " $k=[format %.8g $v]" }
    dict for {k v} $hi { append s " $k=[format %.8g $v]" }
    dict for {k v} $lo { append s " ${k}_lo=[format %.8g $v]" }
    return $s
}

proc model_head {header root title lg} {
    return "* $title
.include \"$header\"
.include \"[file join $root benches spec_fixture.spice]\"
.include \"[file join $root benches board.spice]\"
* lowgain at [expr {$lg ? "vdd: low gain" : "0 V: high gain"}]
.param lowgain=$lg
Vlg lg 0 {lowgain*vdd}
"
}
# One noise copy: EMF, noiseless source and load, board, pad, model, mixer
proc noise_copy {n model} {
    return "Vn$n e$n 0 dc 0 ac 1
Xs$n e$n p$n source_50
Xb$n p$n r$n board_in
Xp$n r$n 0 rf_pad
N$n r$n o$n lg 0 $model
Xl$n o$n 0 load_50
Xm$n o$n 0 mixer_in
"
}

# One noise term of the model: the output noise is linear in it, so two copies, the term at 0 and
# at unit, set it to the transistors' NF. The term is key of the dict named which (shared, hi or
# lo). Returns its value, held at 0 where the model without it is already the noisier.
proc model_noise {lg mode sfx shared hi lo which key unit ni2_tr nf_tr} {
    global dir header root corner osdi rs kb
    set deck [model_head $header $root "Thurn model bench: the model's noise with $key at 0 and $unit, $corner, $mode" $lg]
    foreach n {0 1} v [list 0.0 $unit] {
        dict set $which $key $v
        append deck [card lna$n $shared $hi $lo] \n
    }
    append deck [noise_copy 0 lna0] [noise_copy 1 lna1]
    append deck "
.control
pre_osdi $osdi
[noise_at v(o0) vn0 ni2_0]
[noise_at v(o1) vn1 ni2_1]
.endc
.end
"
    say "the model's noise with $key at 0 and $unit at $mode"
    if {[catch {spice::run $dir model_noise$sfx $deck} mn]} { fail $mn }
    if {[catch {lassign [spice::need $mn {ni2_0 ni2_1} "the model's noise run at $mode"] n0 n1} msg]} { fail $msg }
    if {[catch {fit::noise_term $unit $n0 $n1 $ni2_tr} value]} { fail "the model's $key at $mode: $value" }
    if {$value < 0} {
        say [format "noise at %s, %s: without %s the model gives NF %.3f dB, over the transistors' %.3f dB: %s held at 0" \
            $corner $mode $key [expr {10*log10(1 + $n0/(4*$kb*290*$rs))}] $nf_tr $key]
        set value 0.0
    }
    say [format "noise at %s, %s: transistors' NF %.3f dB; %s %.4g" $corner $mode $nf_tr $key $value]
    return $value
}

# S21 at f from a sweep's rows, linear between points
proc s21_at {rows f} {
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        lassign $a fa sa; lassign $b fb sb
        if {$fa <= $f && $f <= $fb} { return [expr {$sa + ($sb - $sa) * ($f - $fa) / ($fb - $fa)}] }
    }
    error "no S21 at $f Hz in the sweep"
}

# The fitted model at lowgain lg: S21 and S11 in the sp fixture, NF, and two tones at two levels
# 10 dB apart: at high gain -35 and -45 dBm, at low gain -25 and -35 dBm, or 30 and 40 dB under
# the gm cubic's IIP3 if lower. The output side's cubics bring IIP3 near -10 dBm at high gain
# (IM3 50 and 70 dB under the tones) and near 0 dBm at low gain, where the output swings 14.5 dB
# less (IM3 about 50 and 70 dB under the tones again); the transient's floor is below 100 dB.
# Returns a dict of the mode's figures.
proc model_run {lg mode sfx shared hi lo tr} {
    global dir header root corner osdi rs kb f0 ftone1 ftone2
    set at "$corner, $mode"
    set pin_hi [expr {min($lg ? -25.0 : -35.0, [dict get $tr iip3_fit] - 30.0)}]
    set pin_lo [expr {$pin_hi - 10.0}]
    set a_hi [iip3::amplitude $pin_hi $rs]
    set a_lo [iip3::amplitude $pin_lo $rs]
    set period [expr {1.0/($ftone2 - $ftone1)}]
    set tsettle 5e-9
    set tstop [expr {$tsettle + $period}]
    set tmax 0.5e-12
    set deck [model_head $header $root "Thurn model bench: the fitted model at $at" $lg]
    append deck [card lna $shared $hi $lo] \n
    append deck {* S21: 50 ohm ports, board, pad, mixer model
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xbrd p1 rfin board_in
Xpad rfin 0 rf_pad
Ndut rfin rfout lg 0 lna
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Xmix rfout 0 mixer_in
* NF
}
    append deck [noise_copy 0 lna]
    append deck "* Two tones of $pin_hi and $pin_lo dBm available each
Vh1 th mh dc 0 sin(0 $a_hi $ftone1)
Vh2 mh 0 dc 0 sin(0 $a_hi $ftone2)
Vl1 tl ml dc 0 sin(0 $a_lo $ftone1)
Vl2 ml 0 dc 0 sin(0 $a_lo $ftone2)
"
    foreach {n src} {h th l tl} {
        append deck "Xs$n $src p$n source_50
Xb$n p$n r$n board_in
Xp$n r$n 0 rf_pad
N$n r$n o$n lg 0 lna
Xl$n o$n 0 load_50
Xm$n o$n 0 mixer_in
"
    }
    append deck "
.control
pre_osdi $osdi
set wr_singlescale
set wr_vecnames
sp lin 1 $f0 $f0
let s21 = db(S_2_1)
let s11 = db(S_1_1)
echo \"s21_db = \$&s21\"
echo \"s11_db = \$&s11\"
[noise_at v(o0) vn0]
tran 1e-12 $tstop [expr {$tsettle - 20e-12}] $tmax
wrdata [file join $dir model_tran$sfx.txt] v(oh) v(ol) v(nl#out)
[s21_sweep [file join $dir model_s21$sfx.txt]]
[s11_sweep [file join $dir model_s11$sfx.txt]]
.endc
.end
"
    say "the model's S21, S11, NF and two-tone transient at $mode"
    if {[catch {spice::run $dir model$sfx $deck} md]} { fail $md }
    if {[catch {lassign [spice::need $md {s21_db s11_db ni2} "the model's run at $mode"] s21_model s11_model ni2_model} msg]} {
        fail $msg
    }
    set nf_model [expr {10*log10(1 + $ni2_model/(4*$kb*290*$rs))}]
    if {[catch {s11_min [file join $dir model_s11$sfx.txt]} s11m]} { fail "the model's S11 minimum at $mode: $s11m" }
    say [format "the model's S11 minimum at %s: %.3f GHz, %.2f dB; the transistors' at %.3f GHz" $at \
        [expr {[dict get $s11m x]*1e-9}] [dict get $s11m y] [expr {[dict get $tr s11_min_f]*1e-9}]]

    # IIP3 at both levels; the slope of IM3 against the input checks the cubic region
    if {[catch {
        lassign [iip3::read_wave [file join $dir model_tran$sfx.txt] 4] ts vh vl vt
        set mh [iip3::measure $ts $vh $ftone1 $ftone2 $pin_hi $tsettle $tstop]
        set ml [iip3::measure $ts $vl $ftone1 $ftone2 $pin_lo $tsettle $tstop]
        # The model's tank (its inner node out), ahead of the follower
        set mt [iip3::measure $ts $vt $ftone1 $ftone2 $pin_lo $tsettle $tstop]
    } msg]} { fail "two tones at $mode: $msg" }
    if {[catch {iip3::slope $mh $ml $pin_hi $pin_lo} slope]} { fail "$slope at $mode" }
    say [format "two tones at %s: IIP3 %.2f dBm at %.1f dBm (IM3 %.1f dBc), %.2f dBm at %.1f dBm; IM3 slope %.2f" $at \
        [dict get $mh iip3_dbm] $pin_hi [dict get $mh dbc] [dict get $ml iip3_dbm] $pin_lo $slope]
    if {abs($slope - 3.0) > 0.3} { fail [format "IM3 grows %.2f dB per dB at %s: not the cubic region" $slope $mode] }

    set s21_tr [dict get $tr s21]
    set err [expr {abs($s21_model - $s21_tr)}]
    say [format "S21 at %s: transistors %.3f dB, model %.3f dB, error %.3f dB; S11 %.2f against %.2f dB; NF %.3f against %.3f dB" \
        $at $s21_tr $s21_model $err $s11_model [dict get $tr s11] $nf_model [dict get $tr nf]]

    # Compare the two S21 sweeps at the band's edges, 5.85 and 5.925 GHz
    if {[catch {
        set tr_rows [fit::read_table [file join $dir tr_s21$sfx.txt] 2 100]
        set md_rows [fit::read_table [file join $dir model_s21$sfx.txt] 2 100]
        set edge_err 0.0
        foreach f {5.85e9 5.925e9} {
            set e [expr {abs([s21_at $md_rows $f] - [s21_at $tr_rows $f])}]
            set edge_err [expr {max($edge_err, $e)}]
        }
    } msg]} { fail "S21 at the band's edges at $mode: $msg" }
    say [format "S21 at the band's edges at %s: the model within %.3f dB of the transistors" $at $edge_err]

    dict create s21_err $err s21_edge_err $edge_err iip3 [dict get $ml iip3_dbm] \
        iip3_tank [dict get $mt iip3_dbm] s21_model $s21_model s11_model $s11_model nf_model $nf_model \
        slope $slope s11_min_f [dict get $s11m x]
}

# ------------------------------------------------------------------------------------------------
# Both modes

# Set Ls and its loss at 27 C: the top's 1.0 nH spiral at Q 10 and its feeds (0.15 and 0.06 ohm)
set ls 1.06e-9
set rls27 [expr {2*acos(-1)*5.9e9*1.0e-9/10 + 0.15 + 0.06}]
set shared [dict create ls $ls rls $rls27]

# Fit the transistors in each mode
foreach {lg mode sfx} $modes {
    set tr($lg) [transistors $lg $mode $sfx]
}
set hi [dict get $tr(0) terms]
set lo [dict get $tr(1) terms]

# Compile the model. Noise: M1's drain noise (gamma, one term in both modes) takes the high gain's
# NF, the cascode's noise at the tank none there; at low gain, gamma held, the cascode's noise at
# the tank (gc_lo, in units of 1 mS) takes the rest: M2a's channel noise, which M2c's low impedance
# at n1 lets through, and which a larger gamma would put into M1's source and the input instead
if {[catch {spice::osdi $dir} osdi]} { fail $osdi }
dict set hi gc 0.0
dict set lo gc 0.0
dict set shared gamma [model_noise 0 "high gain" "" $shared $hi $lo shared gamma 1.0 [dict get $tr(0) ni2] [dict get $tr(0) nf]]
dict set lo gc [model_noise 1 "low gain" _low $shared $hi $lo lo gc 1e-3 [dict get $tr(1) ni2] [dict get $tr(1) nf]]
foreach {lg mode sfx} $modes {
    set md($lg) [model_run $lg $mode $sfx $shared $hi $lo $tr($lg)]
}
set step_tr [expr {[dict get $tr(0) s21] - [dict get $tr(1) s21]}]
set step_model [expr {[dict get $md(0) s21_model] - [dict get $md(1) s21_model]}]
say [format "gain step at %s: transistors %.3f dB, model %.3f dB" $corner $step_tr $step_model]

# Print the figures: high gain's under their names, low gain's with _low before the unit
foreach {lg mode sfx} $modes {
    set m $md($lg)
    set t $tr($lg)
    set p [expr {$lg ? $lo : $hi}]
    set nf_tr [dict get $t nf]
    set nf_model [dict get $m nf_model]
    foreach {base unit value fmt} [list \
        s21_err db [dict get $m s21_err] %.4f \
        s21_edge_err db [dict get $m s21_edge_err] %.4f \
        iip3 dbm [dict get $m iip3] %.3f \
        iip3_tank dbm [dict get $m iip3_tank] %.3f \
        s21_tr db [dict get $t s21] %.4f \
        s21_model db [dict get $m s21_model] %.4f \
        s11_tr db [dict get $t s11] %.3f \
        s11_model db [dict get $m s11_model] %.3f \
        s11_err db [expr {abs([dict get $m s11_model] - [dict get $t s11])}] %.3f \
        s11_min_tr ghz [expr {[dict get $t s11_min_f]*1e-9}] %.4f \
        s11_min_model ghz [expr {[dict get $m s11_min_f]*1e-9}] %.4f \
        nf db $nf_tr %.4f \
        model_nf db $nf_model %.4f \
        nf_err db [expr {abs($nf_model - $nf_tr)}] %.4f \
        vgs_per_emf "" [dict get $t av_gs] %.4f \
        iip3_fit dbm [dict get $t iip3_fit] %.3f \
        im3_slope "" [dict get $m slope] %.3f \
        gm1 ms [expr {[dict get $p gm1]*1e3}] %.4f \
        gm2 a_v2 [dict get $p gm2] %.5g \
        gm3 a_v3 [dict get $p gm3] %.5g \
        rg ohm [dict get $p rg] %.3f \
        cgs ff [expr {[dict get $p cgs]*1e15}] %.2f \
        cp ff [expr {[dict get $p cp]*1e15}] %.2f \
        tau ps [expr {[dict get $p tau]*1e12}] %.3f \
        alpha "" [dict get $p alpha] %.4f \
        tank_r ohm [dict get $p rt] %.2f \
        tank_l nh [expr {[dict get $p lt]*1e9}] %.4f \
        tank_c ff [expr {[dict get $p ct]*1e15}] %.2f \
        follower_gain "" [dict get $p af] %.4f \
        g3o a_v3 [dict get $p g3o] %.5g \
        c3o ff_v2 [expr {[dict get $p c3o]*1e15}] %.4g \
        follower_f3 v2 [dict get $p f3] %.5g \
        rout ohm [dict get $p rout] %.3f \
        lout nh [expr {[dict get $p lout]*1e9}] %.4f \
        cout pf [expr {[dict get $p cout]*1e12}] %.4f \
        gc ms [expr {[dict get $p gc]*1e3}] %.4f] {
        fig [name $base $unit $sfx] $value $fmt
    }
}
fig gamma [dict get $shared gamma] %.4f
fig step_tr_db $step_tr %.4f
fig step_model_db $step_model %.4f
fig step_err_db [expr {abs($step_model - $step_tr)}] %.4f
