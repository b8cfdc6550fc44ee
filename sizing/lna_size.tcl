# lna_size: fixed-power noise sizing of Thurn's input stage (M1, Ls, Lg) and its cascode M2
# After "A Systematical Approach for Noise in CMOS LNA" (Feng Dong and Shi Bingxue), sections 2
# and 3, eqs. 1-13, with the fixed-power optimum found numerically. Eq. 2 read as
# i_nd^2 = 4kT gamma gd0, eq. 3 as i_ng^2 = 4kT delta w^2 Cgs^2/(5 gd0); c = 0.395j (eq. 4),
# gamma = 2/3, delta = 4/3.
# Each overdrive of the sweep: W for ID = P/VDD, quantised to k instances of ng fingers (the
# overdrive moved to keep ID); the kit table's small-signal values; the kit's Rg; Rch = 1/(5 gd0);
# Ls and Lg for Zin(w0) = Rs with the pad and Cgd's Miller load; F by eq. 6. The least F wins.
# Beyond the reference's device: Cgd to M1's drain (held by the cascode's Yx), Cgb, gmb and Csb;
# with them and the pad at zero every expression is the reference's.
# Then M2: the fewest fingers (k2 instances) that leave M1 the headroom target over its saturation
# voltage at each design corner; F and Zin are taken again at M1's Ls and Lg with M2's admittance
# on M1's drain in Yx and M2's channel noise in F (f_m2). The match is kept from M1's sizing
# (under an equal cascode): a wider M2 lowers M1's gain to its drain, so Cgd feeds back less and
# Re(Zin) falls a little (zin_re_ohm; under make sizing's M2 no Ls brings it to Rs: it peaks at
# 49.2 ohm, Lg's loss included, at Ls 1.23 nH); f_equal_cascode is F under the equal cascode.
# The gain step splits M2's k2 instances into groups (m2a_k on VCAS, m2b_k and m2c_k switched, in
# half instances) for the step asked; the group that is off at high gain adds its capacitance on
# n1 to M2's, in Yx and in f_m2 (m2_off_ff): at 16 x 12 fingers, 115 fF for 12.5 instances.
# Usage: tclsh sizing/lna_size.tcl [-option value ...] (-help); prints `name = value` lines, and
# exits 1 with a message on stderr on bad input. Sourced, it defines ::lna_size and runs nothing.

namespace eval ::lna_size {
    variable here [file dirname [file normalize [info script]]]
    variable T0 290.0
    variable pi 3.14159265358979

    # The kit's gate resistance (model sg13g2_lv_nmos_psp_rf, PSP103), per instance of NF fingers:
    #   RG = [RSHG (Wf/(3 ngcon) + XGW)/(ngcon L) + RINT/(Wf L)] / NF + RGO
    # rshg = rfmode*3 ohm/sq, rgo = rfmode*40 ohm, rint = 1.3025e-11 ohm m^2 (the model's);
    # xgw = 1e-7 m (PSP103's default, unset in the model), L = 0.13 um (lvaro = dlsil = 0)
    variable kit {rshg 3.0 rgo 40.0 rint 1.3025e-11 xgw 1.0e-7 l 0.13e-6}

    # Defaults, each an option (-name value, SPICE suffixes allowed: 7.2m, 80f, 1u, 5.9g).
    # vodmax 0.31 V for headroom at ss_cold (1.08 V): the IREF pin (Mb's Vgs, at M1's density)
    # 0.2 V or more under vdd, and M1's Vds under the cascode 0.25 V or more
    variable defaults {
        power 7.2e-3  vdd 1.2  f0 5.9e9  rs 50.0  k 16  wf 1e-6  cpad 80e-15
        qlg 30  qls 10  gamma 0.666667  delta 1.333333  c 0.395  gmratio kit  bulk ground
        ngcon 2  tempc 27  vodmin 0.10  vodmax 0.31  vodstep 0.005  idmodel table  rg kit
        rch ref  table ""  list 0
        vcas 1.08  vsrc 13.4e-3  headroom 30e-3  vdsat1 auto  k2 16  ng2min 3  ng2max 30
        dvgs2 {ss_hot 0.019 ss_cold 0.078}  dvdsat1 {ss_hot -0.008 ss_cold -0.047}
        step 13  stepmin 12  stepmax 18  cs2off 0.768e-9
    }
    # The gain step's defaults. M2's k2 instances split into ka on VCAS (the tank in both modes),
    # kb = k2 - ka on VCASH and as many kc on VCASL, in half instances (a 6-finger cell): the step
    # is 20 log10(k2/ka) for the nearest ka to the step asked, within stepmin..stepmax. step 13:
    # the least step that stays 1 dB inside the window's floor over the corners (the drawn step
    # runs up to 0.4 dB under 20 log10(k2/ka)), since at low gain M2a's channel noise reaches the
    # tank through M2c's share of n1: its term in F grows as (S - 1)^2 S for a step of S in
    # voltage, 2.4 dB less at 13.2 dB (ka 3.5) than at 14.5 dB (ka 3). cs2off: the capacitance on n1 of the group that
    # is off (gate at 0 V), per metre of its width, counted in F with M2's: 9.21 fF for one 12 x
    # 1 um instance at tt, source at 0.47 V, drain at 1.16 V (ngspice-45 .ac at 5.9 GHz, mos_tt,
    # rfmode=1), against 9.13 fF on
    # M2's defaults. vcas: M2's gate at vdd, the worst case 1.08 V (the ss corners). vsrc: M1's
    # source over ground, Ls's DC resistance of 2 ohm under 6.7 mA (M1's 6 mA and the mirror's Mb
    # and Mn, 0.5 and 0.19 mA, whose sources share M1's). headroom: M1's vds - vdss (PSP's) at
    # every corner. vdsat1 auto: M1's Vod in the table plus the corner's dvdsat1 (or one voltage at
    # every corner; -vdsat1 0 with -headroom V asks for Vds1 >= V). ng2max 30: M2 at 5 times M1.
    # dvgs2 and dvdsat1, by design corner: M2's Vgs in its place over the table's vgs2 at its
    # current density (the table is tt, 27 C, M2's source 0.4 V over bulk), and PSP's vdss of M1
    # less its table Vod. From make sizing-corner (sizing/cascode_corner.tcl: ngspice-45, one M1
    # instance at 375 uA under one M2, mos_ss at 125 and -40 C, 1.08 V) at 12 fingers: ss_hot
    # +0.0193 and -0.0079 V, ss_cold +0.0776 and -0.0466 V. Their sum grows with M2's width (its
    # source rises, its body effect with it): 27 mV at 9 fingers to 36 mV at 16 at ss_cold, so
    # values at the chosen width are the ones to keep. ss_cold sets the width; tt and ff_cold
    # (1.2 and 1.32 V) keep 0.21 V or more at 12 fingers in that run.
    # The choice (make sizing): 16 x 12 fingers, the drawn M2, with M1 39 mV over its vdss at
    # ss_cold and 59 mV at ss_hot; 11 fingers leave 28.5 mV at ss_cold (29.9 mV in make
    # sizing-corner's ngspice run). The headroom bench on cells/lna_core.spice's schematic
    # (signoff sim headroom --schematic, ss_cold and ss_hot) reads 41.2 and 46.5 mV; its run deck,
    # printing src and out as well, shows why: Ls's DC path (2 ohm and 0.21 ohm of feeds,
    # 3.9e-3/K) drops 10.9 mV at -40 C and 20.6 mV at 125 C, not 13.4 mV, and the tank holds M2's
    # drain at 1.05 and 1.03 V, not at vdd (Vgs2 3.6 mV more at ss_hot). Simulation of the whole
    # LNA checks every corner.
    variable columns {vod vgs vth id gm gds gd0 gmb gx cgs cgd cgb csb cx vgs2 gs2 cs2}
}

# ---------------------------------------------------------------------------------------------
# Complex numbers as {re im}

proc ::lna_size::cx {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
proc ::lna_size::re {a} { lindex $a 0 }
proc ::lna_size::im {a} { lindex $a 1 }
proc ::lna_size::cadd {args} {
    set r 0.0; set i 0.0
    foreach a $args { set r [expr {$r + [lindex $a 0]}]; set i [expr {$i + [lindex $a 1]}] }
    list $r $i
}
proc ::lna_size::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc ::lna_size::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc ::lna_size::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} { error "division by zero in the network" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc ::lna_size::cinv {a} { cdiv {1.0 0.0} $a }
proc ::lna_size::cscale {s a} { list [expr {$s * [lindex $a 0]}] [expr {$s * [lindex $a 1]}] }
proc ::lna_size::cconj {a} { list [lindex $a 0] [expr {-[lindex $a 1]}] }
proc ::lna_size::cabs2 {a} { expr {[lindex $a 0] ** 2 + [lindex $a 1] ** 2} }

# Complex solve of M x = b for each right-hand side in bs (Gaussian, partial pivoting)
proc ::lna_size::csolve {m bs} {
    set n [llength $m]
    set a {}
    foreach row $m i [lsearch -all $m *] {
        set r $row
        foreach b $bs { lappend r [lindex $b $i] }
        lappend a $r
    }
    set cols [expr {$n + [llength $bs]}]
    for {set p 0} {$p < $n} {incr p} {
        set best $p
        for {set i [expr {$p + 1}]} {$i < $n} {incr i} {
            if {[cabs2 [lindex $a $i $p]] > [cabs2 [lindex $a $best $p]]} { set best $i }
        }
        if {[cabs2 [lindex $a $best $p]] == 0.0} { error "the network's node equations are singular" }
        if {$best != $p} {
            set t [lindex $a $p]; lset a $p [lindex $a $best]; lset a $best $t
        }
        set piv [lindex $a $p $p]
        for {set i [expr {$p + 1}]} {$i < $n} {incr i} {
            set f [cdiv [lindex $a $i $p] $piv]
            if {[cabs2 $f] == 0.0} continue
            for {set j $p} {$j < $cols} {incr j} {
                lset a $i $j [csub [lindex $a $i $j] [cmul $f [lindex $a $p $j]]]
            }
        }
    }
    set xs {}
    for {set c $n} {$c < $cols} {incr c} {
        set x [lrepeat $n {0.0 0.0}]
        for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
            set s [lindex $a $i $c]
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                set s [csub $s [cmul [lindex $a $i $j] [lindex $x $j]]]
            }
            lset x $i [cdiv $s [lindex $a $i $i]]
        }
        lappend xs $x
    }
    return $xs
}

# ---------------------------------------------------------------------------------------------
# Input values

# A number with an optional SPICE suffix (f p n u m k meg g t), or inf
proc ::lna_size::number {text} {
    set t [string tolower [string trim $text]]
    if {$t eq "inf"} { return Inf }
    if {[string is double -strict $t]} { return [expr {double($t)}] }
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])$} $t -> m s]} {
        set scale [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} $s]
        return [expr {$m * $scale}]
    }
    error "not a number: $text"
}

# Options as a dict, defaults filled in, every value checked
proc ::lna_size::options {argv} {
    variable defaults
    set o [dict create {*}$defaults]
    if {[llength $argv] % 2} { error "options come in pairs: -name value" }
    foreach {name value} $argv {
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || ![dict exists $o $key]} { error "unknown option $name" }
        dict set o $key $value
    }
    foreach key {power vdd f0 rs k wf cpad qlg qls gamma delta c ngcon tempc vodmin vodmax vodstep list
                 vcas vsrc headroom k2 ng2min ng2max step stepmin stepmax cs2off} {
        if {[catch {dict set o $key [number [dict get $o $key]]} msg]} { error "-$key: $msg" }
    }
    # Read the corner offsets: name value pairs, or one value for a single corner
    foreach key {dvgs2 dvdsat1} {
        set v [dict get $o $key]
        if {[llength $v] == 1} { set v [list design $v] }
        if {[llength $v] % 2 || ![llength $v]} { error "-$key is a list of corner offset pairs (V) or one offset" }
        set d [dict create]
        foreach {name x} $v {
            if {[catch {number $x} n]} { error "-$key: $name: $n" }
            dict set d $name $n
        }
        dict set o $key $d
    }
    dict with o {
        if {$power <= 0} { error "-power must be positive (got $power W)" }
        if {$vdd <= 0} { error "-vdd must be positive (got $vdd V)" }
        if {$f0 <= 0} { error "-f0 must be positive (got $f0 Hz)" }
        if {$rs <= 0} { error "-rs must be positive (got $rs ohm)" }
        if {$k < 1 || $k != int($k)} { error "-k must be a whole number of instances >= 1 (got $k)" }
        if {$wf <= 0} { error "-wf must be positive (got $wf m)" }
        if {$cpad < 0} { error "-cpad must not be negative (got $cpad F)" }
        if {$qlg <= 0 || $qls <= 0} { error "-qlg and -qls must be positive (inf for lossless)" }
        if {$gamma < 0 || $delta < 0} { error "-gamma and -delta must not be negative" }
        if {abs($c) > 1} { error "-c is the imaginary part of the correlation coefficient: |c| <= 1" }
        if {$gmratio ne "kit" && ([catch {number $gmratio} g] || $g <= 0)} {
            error "-gmratio is kit or a positive gm1/gm2"
        }
        if {$bulk ni {ground source}} { error "-bulk is ground (M1's bulk at ground) or source" }
        if {$ngcon != 1 && $ngcon != 2} { error "-ngcon is 1 or 2" }
        if {$vodstep <= 0 || $vodmin > $vodmax} { error "the overdrive sweep needs vodmin <= vodmax and vodstep > 0" }
        if {$idmodel ni {table eq16}} { error "-idmodel is table or eq16" }
        if {$rg ne "kit" && ([catch {number $rg} r] || $r < 0)} { error "-rg is kit or a resistance in ohm" }
        if {$rch ne "ref" && ([catch {number $rch} r] || $r < 0)} { error "-rch is ref (eq. 8) or a resistance in ohm" }
        if {$vcas <= 0} { error "-vcas must be positive (got $vcas V)" }
        if {$vsrc < 0} { error "-vsrc must not be negative (got $vsrc V)" }
        if {$k2 < 1 || $k2 != int($k2)} { error "-k2 must be a whole number of instances >= 1 (got $k2)" }
        if {$stepmin <= 0 || $stepmax < $stepmin} { error "-stepmin and -stepmax need 0 < stepmin <= stepmax (dB)" }
        if {$cs2off < 0} { error "-cs2off must not be negative (got $cs2off F/m)" }
        if {$ng2min < 1 || $ng2min != int($ng2min) || $ng2max < $ng2min || $ng2max != int($ng2max)} {
            error "-ng2min and -ng2max are whole numbers of fingers, 1 <= ng2min <= ng2max"
        }
        if {$vdsat1 ne "auto" && ([catch {number $vdsat1} v] || $v < 0)} { error "-vdsat1 is auto or a voltage >= 0" }
        if {$vdsat1 eq "auto" && [lsort [dict keys $dvgs2]] ne [lsort [dict keys $dvdsat1]]} {
            error "-dvgs2 and -dvdsat1 name different corners ([dict keys $dvgs2]; [dict keys $dvdsat1])"
        }
    }
    if {[dict get $o vdsat1] ne "auto"} { dict set o vdsat1 [number [dict get $o vdsat1]] }
    foreach key {k2 ng2min ng2max} { dict set o $key [expr {int([dict get $o $key])}] }
    dict set o k [expr {int([dict get $o k])}]
    dict set o ngcon [expr {int([dict get $o ngcon])}]
    if {[dict get $o gmratio] ne "kit"} { dict set o gmratio [number [dict get $o gmratio]] }
    return $o
}

# Network around the device, from the options
proc ::lna_size::network {o} {
    set net [dict create]
    foreach key {rs f0 cpad qlg qls gmratio gamma delta c} { dict set net $key [dict get $o $key] }
    dict set net tempk [expr {[dict get $o tempc] + 273.15}]
    return $net
}

# ---------------------------------------------------------------------------------------------
# The device

# Kit table (sizing/sg13_lv_nmos.tcl): per finger width (um), eq16 and rows per um
proc ::lna_size::load_table {path} {
    variable here
    if {$path eq ""} { set path [file join $here sg13_lv_nmos.tcl] }
    if {![file readable $path]} { error "no device table $path: run make sizing-data" }
    namespace eval :: [list source $path]
    return $::sg13_lv_nmos::table
}
proc ::lna_size::rows_for {table wf} {
    set wfum [expr {$wf * 1e6}]
    foreach key [dict keys $table] {
        if {abs($key - $wfum) < 1e-6} { return [dict get $table $key] }
    }
    error "the device table has finger widths [join [dict keys $table] {, }] um, not $wfum um"
}

# Linear interpolation of every column at overdrive vod
proc ::lna_size::at_vod {rows vod} {
    variable columns
    set first [lindex $rows 0 0]; set last [lindex $rows end 0]
    if {$vod < $first || $vod > $last} { error "overdrive $vod V is outside the table ($first..$last V)" }
    for {set i 1} {$i < [llength $rows] - 1} {incr i} {
        if {[lindex $rows $i 0] >= $vod} break
    }
    set a [lindex $rows [expr {$i - 1}]]; set b [lindex $rows $i]
    set t [expr {($vod - [lindex $a 0]) / ([lindex $b 0] - [lindex $a 0])}]
    set out {}
    foreach name $columns x $a y $b { lappend out $name [expr {$x + $t * ($y - $x)}] }
    return $out
}

# Drain current per um at vod: the kit table, or eq. 16 with its fitted Cox*vsat and Lsat
#   Id = W Cox vsat Vod^2/(Vod + Lsat)                                                  (16)
proc ::lna_size::id_per_um {data model vod} {
    if {$model eq "eq16"} {
        set k [dict get $data eq16 kvsat]; set l [dict get $data eq16 lsat]
        return [expr {$vod <= 0 ? 0.0 : $k * $vod * $vod / ($vod + $l)}]
    }
    dict get [at_vod [dict get $data rows] $vod] id
}

# Overdrive at which width w (m) draws id (A), by bisection (Id rises with Vod)
proc ::lna_size::vod_for {data model w id} {
    set rows [dict get $data rows]
    set lo [lindex $rows 0 0]; set hi [lindex $rows end 0]
    set want [expr {$id / ($w * 1e6)}]
    if {[id_per_um $data $model $hi] < $want || [id_per_um $data $model $lo] > $want} { return "" }
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        if {[id_per_um $data $model $mid] < $want} { set lo $mid } else { set hi $mid }
    }
    expr {($lo + $hi) / 2}
}

# Kit gate resistance of M1: k instances of ng fingers of width wf (m), gates contacted at
# ngcon ends (the kit's model: 2). Returns {total distributed} in ohm; distributed is a
# finger's end-to-end RSHG Wf/L over all fingers (eq. 1's Rg before its 1/3 or 1/12).
proc ::lna_size::kit_rg {wf k ng ngcon} {
    variable kit
    dict with kit {
        set finger [expr {$rshg * ($wf / (3.0 * $ngcon) + $xgw) / ($ngcon * $l) + $rint / ($wf * $l)}]
        set total [expr {($finger / $ng + $rgo) / $k}]
        set dist [expr {$rshg * $wf / $l / ($ng * $k)}]
    }
    list $total $dist
}

# M1's small-signal values at overdrive vod, k instances of ng fingers (SI units)
proc ::lna_size::device {data o vod ng} {
    set k [dict get $o k]; set wf [dict get $o wf]
    set wum [expr {$k * $ng * $wf * 1e6}]
    set r [at_vod [dict get $data rows] $vod]
    set d [dict create vod $vod vgs [dict get $r vgs] vth [dict get $r vth] k $k ng $ng wf $wf \
        w [expr {$wum * 1e-6}]]
    foreach q {id gm gds gd0 gmb gx cgs cgd cgb csb cx} { dict set d $q [expr {[dict get $r $q] * $wum}] }
    # Split the equal cascode's Yx: M1's drain alone is gx - gs2 + jw (cx - cs2)
    dict set d gd1x [expr {([dict get $r gx] - [dict get $r gs2]) * $wum}]
    dict set d cd1x [expr {([dict get $r cx] - [dict get $r cs2]) * $wum}]
    if {[dict get $o idmodel] eq "eq16"} { dict set d id [expr {[id_per_um $data eq16 $vod] * $wum}] }
    if {[dict get $o bulk] eq "source"} {
        # Bulk tied to the source: Cgb joins Cgs, gmb and Csb drop out
        dict set d cgs [expr {[dict get $d cgs] + [dict get $d cgb]}]
        dict set d cgb 0.0; dict set d gmb 0.0; dict set d csb 0.0
    }
    lassign [kit_rg $wf $k $ng [dict get $o ngcon]] rg rgdist
    dict set d rgdist $rgdist
    dict set d rg [expr {[dict get $o rg] eq "kit" ? $rg : [number [dict get $o rg]]}]
    # Rch = 1/(5 gd0)                                                                      (8)
    dict set d rch [expr {[dict get $o rch] eq "ref" ? 1.0 / (5.0 * [dict get $d gd0]) : [number [dict get $o rch]]}]
    return $d
}

# Yx, the admittance that holds M1's drain X: with a chosen M2 (dev's g2, c2), M1's drain
# (gd1x + jw cd1x) and M2's source (g2 + jw c2); else the kit's equal cascode (M2's source and
# M1's drain junction, gx + jw cx from unit_device.sp), or gm2 = gm/gmratio
proc ::lna_size::yx {dev net w} {
    if {[dict exists $dev g2]} {
        return [cx [expr {[dict get $dev gd1x] + [dict get $dev g2]}] [expr {$w * ([dict get $dev cd1x] + [dict get $dev c2])}]]
    }
    if {[dict get $net gmratio] eq "kit"} {
        return [cx [dict get $dev gx] [expr {$w * [dict get $dev cx]}]]
    }
    cx [expr {[dict get $dev gm] / [dict get $net gmratio]}]
}

# wT = gm/(Cgs + Cgb + (1 + gm1/gm2) Cgd), the gate's transit frequency with Cgd's Miller load
# at the cascode's gain gm1/gm2 (|gm/Yx| at f0 for the kit's Yx)
proc ::lna_size::omega_t {dev net} {
    variable pi
    set gain [expr {sqrt([dict get $dev gm] ** 2 / [cabs2 [yx $dev $net [expr {2 * $pi * [dict get $net f0]}]]])}]
    expr {[dict get $dev gm] / ([dict get $dev cgs] + [dict get $dev cgb] + (1.0 + $gain) * [dict get $dev cgd])}
}

# ---------------------------------------------------------------------------------------------
# The input network, as node equations at angular frequency w:
#   source (Rs + R_Lg + jw Lg) -> R (RFIN) -[pad to ground]- Rg -> G (the inner gate)
#   G -[Zgs = Rch + 1/(jw Cgs)]- S,  G -[Cgb]- ground,  G -[Cgd]- X
#   gm (vG - vS) and gmb (0 - vS) from X to S;  S -[Zs = R_Ls + jw Ls]- ground,  S -[Csb]- ground
#   X -[Yx]- ground
# Zgs, Zs and gm as eqs. 5 and 7; the output is vX (M2 passes the current that holds X). Lg's and
# Ls's losses are series resistances fixed at f0, as the fixture's are.

# Node equations: the admittance matrix (nodes R G S X; G merged into R when Rg = 0)
proc ::lna_size::nodes {dev net ls lg w withsource} {
    variable pi
    set w0 [expr {2 * $pi * [dict get $net f0]}]
    set rg [dict get $dev rg]
    set R 0; set G [expr {$rg > 0 ? 1 : 0}]; set S 2; set X 3
    set m [lrepeat 4 [lrepeat 4 {0.0 0.0}]]
    # Admittance y between nodes a and b (-1 is ground)
    set stamp {{a b y} {
        upvar m m
        if {$a >= 0} { lset m $a $a [cadd [lindex $m $a $a] $y] }
        if {$b >= 0} { lset m $b $b [cadd [lindex $m $b $b] $y] }
        if {$a >= 0 && $b >= 0} {
            lset m $a $b [csub [lindex $m $a $b] $y]
            lset m $b $a [csub [lindex $m $b $a] $y]
        }
    } ::lna_size}
    # Current g (vp - vn) out of node a into node b
    set vccs {{a b p n g} {
        upvar m m
        foreach {node sign} [list $a 1.0 $b -1.0] {
            if {$node < 0} continue
            if {$p >= 0} { lset m $node $p [cadd [lindex $m $node $p] [cx [expr {$sign * $g}]]] }
            if {$n >= 0} { lset m $node $n [csub [lindex $m $node $n] [cx [expr {$sign * $g}]]] }
        }
    } ::lna_size}
    if {$withsource} {
        set z1 [cx [expr {[dict get $net rs] + $w0 * $lg / [dict get $net qlg]}] [expr {$w * $lg}]]
        apply $stamp $R -1 [cinv $z1]
    }
    apply $stamp $R -1 [cx 0 [expr {$w * [dict get $net cpad]}]]
    if {$rg > 0} { apply $stamp $R $G [cx [expr {1.0 / $rg}]] }
    # Zgs = Rch + 1/(jw Cgs),  Zs = jw Ls (+ its loss)                                      (7)
    set zgs [cx [dict get $dev rch] [expr {-1.0 / ($w * [dict get $dev cgs])}]]
    set zs [cx [expr {$w0 * $ls / [dict get $net qls]}] [expr {$w * $ls}]]
    apply $stamp $G $S [cinv $zgs]
    apply $stamp $G -1 [cx 0 [expr {$w * [dict get $dev cgb]}]]
    apply $stamp $G $X [cx 0 [expr {$w * [dict get $dev cgd]}]]
    apply $vccs $X $S $G $S [dict get $dev gm]
    apply $vccs $X $S -1 $S [dict get $dev gmb]
    apply $stamp $S -1 [cinv $zs]
    apply $stamp $S -1 [cx 0 [expr {$w * [dict get $dev csb]}]]
    apply $stamp $X -1 [yx $dev $net $w]
    if {$G == $R} {
        # Rg = 0: row and column 1 unused; keep the matrix regular
        lset m 1 1 {1.0 0.0}
    }
    list $m $R $G $S $X $zs
}

# Impedance at RFIN (after Lg), into the pad and the device
proc ::lna_size::zrfin {dev net ls {f ""}} {
    variable pi
    if {$f eq ""} { set f [dict get $net f0] }
    lassign [nodes $dev $net $ls 0.0 [expr {2 * $pi * $f}] 0] m R
    set b [lrepeat 4 {0.0 0.0}]; lset b $R {1.0 0.0}
    lindex [csolve $m [list $b]] 0 $R
}

# Zin seen by the source: Lg (with its loss) and the impedance at RFIN
proc ::lna_size::zin {dev net ls lg {f ""}} {
    variable pi
    if {$f eq ""} { set f [dict get $net f0] }
    set w [expr {2 * $pi * $f}]
    set w0 [expr {2 * $pi * [dict get $net f0]}]
    cadd [zrfin $dev $net $ls $f] [cx [expr {$w0 * $lg / [dict get $net qlg]}] [expr {$w * $lg}]]
}

# The match Zin(w0) = Rs: with Zq the impedance at RFIN, Lg cancels Im(Zq), so
#   Lg = -Im(Zq)/w0  and  Re(Zq) + w0 Lg/Qlg = Rs,
# one equation in Ls. With the pad, Cgd, Cgb, gmb, Csb and the losses at zero it is eq. 11:
#   Rs = Rg + Rch + gm Ls/Cgs,  w0^2 Cgs (Lg + Ls (1 + gm Rch)) = 1                       (11)
# (eq. 11 prints Ls (1 + Rg/Rs) where eq. 5 gives Ls (1 + gm Rch)).
# Returns every solution as a list of {ls lg}; none is an error
proc ::lna_size::match_error {dev net ls} {
    set zq [zrfin $dev $net $ls]
    list [expr {[re $zq] - [im $zq] / [dict get $net qlg] - [dict get $net rs]}] [expr {[im $zq] < 0}]
}
proc ::lna_size::solve_match {dev net} {
    variable pi
    set w0 [expr {2 * $pi * [dict get $net f0]}]
    set lmax [expr {1.2 / ($w0 * $w0 * [dict get $dev cgs])}]
    set n 400
    set found {}
    set ls0 [expr {$lmax * 1e-6}]
    lassign [match_error $dev $net $ls0] g0 cap0
    for {set i 1} {$i <= $n} {incr i} {
        set ls [expr {$lmax * $i / $n}]
        lassign [match_error $dev $net $ls] g cap
        if {$cap && $cap0 && ($g0 <= 0) != ($g <= 0)} {
            set a $ls0; set b $ls; set ga $g0
            for {set j 0} {$j < 60} {incr j} {
                set mid [expr {($a + $b) / 2}]
                set gmid [lindex [match_error $dev $net $mid] 0]
                if {($ga <= 0) == ($gmid <= 0)} { set a $mid; set ga $gmid } else { set b $mid }
            }
            set lsol [expr {($a + $b) / 2}]
            set zq [zrfin $dev $net $lsol]
            if {[im $zq] < 0} { lappend found [list $lsol [expr {-[im $zq] / $w0}]] }
        }
        set g0 $g; set cap0 $cap; set ls0 $ls
    }
    if {![llength $found]} {
        error [format "no match: no Ls in 0..%.3g nH brings Re(Zin) to %.4g ohm with a capacitive gate (Rg %.3g ohm, Rch %.3g ohm, pad %.3g fF, Cgd %.3g fF)" \
            [expr {$lmax * 1e9}] [dict get $net rs] [dict get $dev rg] [dict get $dev rch] \
            [expr {[dict get $net cpad] * 1e15}] [expr {[dict get $dev cgd] * 1e15}]]
    }
    return $found
}

# ---------------------------------------------------------------------------------------------
# The noise factor, eq. 6:
#   F = 1 + v_ng^2/(Rs^2 i_ns^2) + |A|^2 i_ng^2/i_ns^2 + |B|^2 i_nd^2/i_ns^2
#         + 2 Re(A B* i_ng i_nd*)/i_ns^2                                                   (6)
#   i_nd^2 = 4kT gamma gd0                                                                 (2)
#   i_ng^2 = 4kT delta w^2 Cgs^2/(5 gd0)                                                   (3)
#   i_ng i_nd* = c sqrt(i_ng^2 i_nd^2), c = 0.395j                                         (4)
#   v_ng^2 = 4kT Rg, Rg the kit's effective (distributed) gate resistance                  (1)
# plus the losses of Lg and Ls (4kTR each).
# A and B: the outputs (vX) of i_ng and i_nd over that of i_ns, from the node equations with each
# source alone. i_ng runs gate to source and i_nd drain to source, the directions of c = +0.395j;
# i_ng then reaches the output as -A i_ns, so eq. 6's correlation term enters with a minus sign.
# Sources at the circuit's temperature T, F referred to T0 = 290 K: added terms scaled by T/T0.
# M2 (when dev holds g2, c2 and gd02): its channel noise i_n2^2 = 4kT gamma gd02 runs inside M2
# from out to X. With M2's gate (VCAS) and bulk at AC ground and out held by the tank, M2 passes
# i_o = i_n2 - g2 vX to out (g2 = gm2 + gmb2 + gds2, the table's gs2), vX = hX i_n2 with hX the
# voltage at X for a unit current into X (the node equations, Cgd's path to the gate included);
# the source's noise reaches out as -g2 vX(i_ns). Over i_ns^2 = 4kT/Rs:
#   F_M2 = gamma gd02 Rs |1 - g2 hX|^2 / (g2^2 |vX(i_ns)|^2)
# Without Cgd, hX = 1/(g2 + Yn1), Yn1 = gd1x + jw Cn1 (Cn1: M1's drain, cd1x, and M2's source,
# c2), and vX(i_ns) = -(i_d1/i_ns) hX, so
#   F_M2 = gamma gd02 Rs |Yn1/g2|^2 / |i_d1/i_ns|^2 = gamma gd02 Rs (w0 Cn1/g2)^2 (2 w0/wT)^2
# for gd1x = 0 at the match (i_d1/i_ns = wT/(2 w0)): the classic cascode term. With Cgd, vX also
# reaches the resonant gate and returns through gm: make sizing's choice has F_M2 0.080, and 0.007
# with Cgd at zero and the match solved again. ngspice's .noise of that choice (benches/sizing.tcl
# under signoff sim at tt) gives 0.078 for M2's channel noise (its idid terms). M2's gate
# resistance, induced gate noise and substrate network are left out: 0.008, 0.014 and 0.016 more
# in that run.
proc ::lna_size::noise_factor {dev net ls lg} {
    variable pi
    variable T0
    set w0 [expr {2 * $pi * [dict get $net f0]}]
    set rs [dict get $net rs]
    set rlg [expr {$w0 * $lg / [dict get $net qlg]}]
    set rls [expr {$w0 * $ls / [dict get $net qls]}]
    set gd0 [dict get $dev gd0]; set cgs [dict get $dev cgs]; set rg [dict get $dev rg]

    lassign [nodes $dev $net $ls $lg $w0 1] m R G S X zs
    set z1 [cx [expr {$rs + $rlg}] [expr {$w0 * $lg}]]
    set zero [lrepeat 4 {0.0 0.0}]
    # i_ns: across Rs, a current i_ns Rs/Z1 into R
    set ins $zero; lset ins $R [cdiv [cx $rs] $z1]
    # v_ng: in series between R and G, a current v/Rg from R into G
    set vng $zero
    if {$G != $R} {
        lset vng $R [cx [expr {-1.0 / $rg}]]; lset vng $G [cx [expr {1.0 / $rg}]]
    }
    # v_Ls: in series with Zs, a current v/Zs into S
    set vls $zero; lset vls $S [cinv $zs]
    # i_ng from G to S, i_nd from X to S
    set ing $zero; lset ing $G {-1.0 0.0}; lset ing $S {1.0 0.0}
    set ind $zero; lset ind $X {-1.0 0.0}; lset ind $S {1.0 0.0}
    # i_n2: a unit current into X
    set in2 $zero; lset in2 $X {1.0 0.0}
    lassign [csolve $m [list $ins $vng $vls $ing $ind $in2]] xs xg xl xn xd x2
    set hns [lindex $xs $X]
    set a [cscale -1.0 [cdiv [lindex $xn $X] $hns]]
    set b [cdiv [lindex $xd $X] $hns]
    # Series voltages against i_ns Rs
    set hg [expr {[cabs2 [lindex $xg $X]] / [cabs2 $hns] * $rs * $rs}]
    set hl [expr {[cabs2 [lindex $xl $X]] / [cabs2 $hns] * $rs * $rs}]

    # Each source over i_ns^2 = 4kT/Rs
    set sng [expr {[dict get $net delta] * $w0 * $w0 * $cgs * $cgs * $rs / (5.0 * $gd0)}]
    set snd [expr {[dict get $net gamma] * $gd0 * $rs}]
    set snc [cmul [cx 0 [dict get $net c]] [cx [expr {sqrt($sng * $snd)}]]]

    set scale [expr {[dict get $net tempk] / $T0}]
    set f_rg [expr {$G == $R ? 0.0 : $scale * $hg * $rg / $rs}]
    set f_lg [expr {$scale * $rlg / $rs}]
    set f_ls [expr {$scale * $hl * $rls / $rs}]
    set f_ng [expr {$scale * [cabs2 $a] * $sng}]
    set f_nd [expr {$scale * [cabs2 $b] * $snd}]
    set f_c  [expr {-$scale * 2.0 * [re [cmul [cmul $a [cconj $b]] $snc]]}]
    set f_m2 0.0
    if {[dict exists $dev g2]} {
        set g2 [dict get $dev g2]
        set t2 [csub {1.0 0.0} [cscale $g2 [lindex $x2 $X]]]
        set f_m2 [expr {$scale * [dict get $net gamma] * [dict get $dev gd02] * $rs * [cabs2 $t2] / ($g2 * $g2 * [cabs2 $hns])}]
    }
    set f [expr {1.0 + $f_rg + $f_lg + $f_ls + $f_ng + $f_nd + $f_c + $f_m2}]
    dict create f $f f_rg $f_rg f_lg $f_lg f_ls $f_ls f_ng $f_ng f_nd $f_nd f_c $f_c f_m2 $f_m2 a $a b $b
}

# ---------------------------------------------------------------------------------------------
# The cascode M2

# The table's {current density, vgs2} points (A/um, V), density rising
proc ::lna_size::vgs2_points {data} {
    variable columns
    set i [lsearch $columns id]; set j [lsearch $columns vgs2]
    lmap r [dict get $data rows] { list [lindex $r $i] [lindex $r $j] }
}

# vgs2 at current density dens (A/um), linear between points
proc ::lna_size::vgs2_at {points dens} {
    set first [lindex $points 0 0]; set last [lindex $points end 0]
    if {$dens < $first || $dens > $last} {
        error [format "M2's current density %.4g uA/um is outside the table (%.4g..%.4g uA/um)" \
            [expr {$dens * 1e6}] [expr {$first * 1e6}] [expr {$last * 1e6}]]
    }
    for {set i 1} {$i < [llength $points] - 1} {incr i} {
        if {[lindex $points $i 0] >= $dens} break
    }
    lassign [lindex $points [expr {$i - 1}]] d0 v0
    lassign [lindex $points $i] d1 v1
    expr {$v0 + ($dens - $d0) / ($d1 - $d0) * ($v1 - $v0)}
}
proc ::lna_size::table_vgs2 {data dens} { vgs2_at [vgs2_points $data] $dens }

# Fewest fingers ng2 of M2 (k2 instances, fingers of wf m, drawing id A) for which at every corner
#   headroom = vcas - (vgs2(id/W2) + dvgs2) - vsrc - vdsat1 >= target
# points: {density vgs2} pairs; vdsat1 and dvgs2: dicts by corner (V). Returns a dict; no width
# from ng2min to ng2max meeting the target is an error.
proc ::lna_size::m2_fingers {points id k2 wf ng2min ng2max vcas vsrc vdsat1 dvgs2 target} {
    set last ""
    set limit "-ng2max"
    for {set ng2 $ng2min} {$ng2 <= $ng2max} {incr ng2} {
        set dens [expr {$id / ($k2 * $ng2 * $wf * 1e6)}]
        # Skip a density above the table (M2 too narrow); stop below it (every wider M2 is too)
        if {$dens > [lindex $points end 0]} continue
        if {$dens < [lindex $points 0 0]} { set limit "the table's least current density"; break }
        set vt [vgs2_at $points $dens]
        set corners [dict create]
        set least Inf; set worst ""
        dict for {c dv} $dvgs2 {
            set vgs2 [expr {$vt + $dv}]
            set vd [dict get $vdsat1 $c]
            set hr [expr {$vcas - $vgs2 - $vsrc - $vd}]
            dict set corners $c [dict create vgs2 $vgs2 vdsat1 $vd headroom $hr]
            if {$hr < $least} { set least $hr; set worst $c }
        }
        set last [dict create ng2 $ng2 dens $dens vgs2_table $vt corners $corners headroom $least worst $worst]
        if {$least >= $target} { return $last }
    }
    if {$last eq ""} {
        error [format "no M2 of %d to %d fingers an instance draws %.4g mA within the table" $ng2min $ng2max [expr {$id * 1e3}]]
    }
    error [format "no M2 width meets the headroom target of %.1f mV: the widest, %d x %d fingers (at %s), leaves %.1f mV at %s" \
        [expr {$target * 1e3}] $k2 [dict get $last ng2] $limit [expr {[dict get $last headroom] * 1e3}] [dict get $last worst]]
}

# The gain step's groups of M2's k2 instances: ka on VCAS, the ka nearest k2 10^(-step/20) in
# half instances whose step 20 log10(k2/ka) lies within stepmin..stepmax (dB); kb = kc = k2 - ka
proc ::lna_size::m2_groups {k2 step stepmin stepmax} {
    set ka [expr {max(0.5, round(2 * $k2 * 10**(-$step / 20.0)) / 2.0)}]
    if {$ka >= $k2} { error [format "a step of %.2f dB leaves no instance to switch of %g" $step $k2] }
    set db [expr {20 * log10(double($k2) / $ka)}]
    if {$db < $stepmin || $db > $stepmax} {
        error [format "%g of %g instances on VCAS step %.2f dB, outside %.4g to %.4g dB" $ka $k2 $db $stepmin $stepmax]
    }
    dict create ka $ka kb [expr {$k2 - $ka}] kc [expr {$k2 - $ka}] step_db $db
}

# M2's small-signal values (k2 instances of ng2 fingers drawing id, the table at its density):
# g2 + jw c2 on M1's drain, gd02 for its channel noise
proc ::lna_size::m2_device {data o id ng2} {
    set k2 [dict get $o k2]; set wf [dict get $o wf]
    set w2um [expr {$k2 * $ng2 * $wf * 1e6}]
    set vod [vod_for $data table [expr {$w2um * 1e-6}] $id]
    if {$vod eq ""} { error "M2 of $k2 x $ng2 fingers draws [format %.4g [expr {$id * 1e3}]] mA outside the table" }
    set r [at_vod [dict get $data rows] $vod]
    dict create k2 $k2 ng2 $ng2 w2 [expr {$w2um * 1e-6}] \
        g2 [expr {[dict get $r gs2] * $w2um}] c2 [expr {[dict get $r cs2] * $w2um}] \
        gd02 [expr {[dict get $r gd0] * $w2um}]
}

# M2 for a chosen M1 (dict best): its fingers by m2_fingers from the options, then its values
proc ::lna_size::cascode {o data best} {
    set vdsat1 [dict create]
    dict for {c dv} [dict get $o dvgs2] {
        if {[dict get $o vdsat1] eq "auto"} {
            dict set vdsat1 $c [expr {[dict get $best vod] + [dict get $o dvdsat1 $c]}]
        } else {
            dict set vdsat1 $c [dict get $o vdsat1]
        }
    }
    set id [dict get $best id]
    set res [m2_fingers [vgs2_points $data] $id [dict get $o k2] [dict get $o wf] \
        [dict get $o ng2min] [dict get $o ng2max] [dict get $o vcas] [dict get $o vsrc] \
        $vdsat1 [dict get $o dvgs2] [dict get $o headroom]]
    set dev [m2_device $data $o $id [dict get $res ng2]]
    # Add the off group's capacitance on n1 (kc instances at high gain) to M2's
    set groups [m2_groups [dict get $o k2] [dict get $o step] [dict get $o stepmin] [dict get $o stepmax]]
    set c2off [expr {[dict get $groups kc] * [dict get $res ng2] * [dict get $o wf] * [dict get $o cs2off]}]
    dict set dev c2 [expr {[dict get $dev c2] + $c2off}]
    dict merge $res $dev $groups [dict create c2off $c2off]
}

# ---------------------------------------------------------------------------------------------
# The sweep

# Least F over the overdrive sweep, with every candidate
proc ::lna_size::size {o} {
    variable pi
    set net [network $o]
    set table [load_table [dict get $o table]]
    set data [rows_for $table [dict get $o wf]]
    set id [expr {[dict get $o power] / [dict get $o vdd]}]
    set model [dict get $o idmodel]
    set k [dict get $o k]; set wf [dict get $o wf]
    set w0 [expr {2 * $pi * [dict get $net f0]}]

    set seen {}
    set best {}
    set why {}
    set all {}
    for {set vod [dict get $o vodmin]} {$vod <= [dict get $o vodmax] + 1e-9} {set vod [expr {$vod + [dict get $o vodstep]}]} {
        set per [id_per_um $data $model $vod]
        if {$per <= 0} continue
        set ng [expr {max(1, int(round($id / $per / ($k * $wf * 1e6))))}]
        if {$ng in $seen} continue
        lappend seen $ng
        set v [vod_for $data $model [expr {$k * $ng * $wf}] $id]
        if {$v eq ""} { lappend why range; continue }
        set dev [device $data $o $v $ng]
        if {$model eq "eq16"} { dict set dev id $id }
        set wt [omega_t $dev $net]
        if {$w0 >= $wt} { lappend why ft; continue }
        if {[catch {solve_match $dev $net} sols]} { lappend why match; set lastmsg $sols; continue }
        foreach s $sols {
            lassign $s ls lg
            set nf [noise_factor $dev $net $ls $lg]
            set cand [dict merge $dev $nf [dict create ls $ls lg $lg wt $wt]]
            lappend all $cand
            if {$best eq "" || [dict get $nf f] < [dict get $best f]} { set best $cand }
        }
    }
    if {$best eq ""} {
        if {"match" in $why} { error $lastmsg }
        if {"ft" in $why} {
            error [format "f0 = %.4g GHz is at or above the device's fT over the whole sweep" [expr {[dict get $net f0] / 1e9}]]
        }
        error "no width in the sweep draws [format %.4g [expr {$id * 1e3}]] mA within the table's overdrive range"
    }
    # Choose M2 for the chosen M1; take F (and the report's Zin) with M2's Yx at M1's Ls and Lg
    set cas [cascode $o $data $best]
    set dev [dict merge $best [dict filter $cas key g2 c2 gd02]]
    set nf [noise_factor $dev $net [dict get $best ls] [dict get $best lg]]
    dict set cas f_m1 [dict get $best f]
    set best [dict merge $dev $nf]
    dict set best m2 $cas
    dict set best net $net
    dict set best candidates $all
    return $best
}

# Report of a choice, as `name = value` lines
proc ::lna_size::report {o best} {
    variable pi
    set net [dict get $best net]
    set rs [dict get $net rs]
    lassign [kit_rg [dict get $o wf] [dict get $best k] [dict get $best ng] 1] rg1
    lassign [kit_rg [dict get $o wf] [dict get $best k] [dict get $best ng] 2] rg2
    set f [dict get $best f]
    set z [zin $best $net [dict get $best ls] [dict get $best lg]]
    set w0 [expr {2 * $pi * [dict get $net f0]}]
    set tau [expr {[dict get $best gm] / [dict get $best gd0]}]
    set lines {}
    if {[dict get $o list]} {
        foreach c [dict get $best candidates] {
            lappend lines [format "# candidate ng %d vod %.4f ls %.4f nH lg %.4f nH F %.5f NF %.4f dB" \
                [dict get $c ng] [dict get $c vod] [expr {[dict get $c ls] * 1e9}] \
                [expr {[dict get $c lg] * 1e9}] [dict get $c f] [expr {10 * log10([dict get $c f])}]]
        }
    }
    foreach {name value fmt} [list \
        w_um       [expr {[dict get $best w] * 1e6}] %.4g \
        k          [dict get $best k] %d \
        ng         [dict get $best ng] %d \
        wf_um      [expr {[dict get $o wf] * 1e6}] %.4g \
        vod_v      [dict get $best vod] %.4f \
        vth_v      [dict get $best vth] %.4f \
        vgs_v      [dict get $best vgs] %.4f \
        vg_dc_v    [expr {[dict get $best vgs] + [dict get $best id] * $w0 * [dict get $best ls] / [dict get $net qls]}] %.4f \
        id_ma      [expr {[dict get $best id] * 1e3}] %.4f \
        gm_ms      [expr {[dict get $best gm] * 1e3}] %.4g \
        gmb_ms     [expr {[dict get $best gmb] * 1e3}] %.4g \
        gd0_ms     [expr {[dict get $best gd0] * 1e3}] %.4g \
        cgs_ff     [expr {[dict get $best cgs] * 1e15}] %.4g \
        cgd_ff     [expr {[dict get $best cgd] * 1e15}] %.4g \
        cgb_ff     [expr {[dict get $best cgb] * 1e15}] %.4g \
        ft_ghz     [expr {[dict get $best wt] / (2 * $pi) / 1e9}] %.4g \
        rch_ohm    [dict get $best rch] %.4g \
        rg_ohm     [dict get $best rg] %.4g \
        rg_ngcon1_ohm $rg1 %.4g \
        rg_ngcon2_ohm $rg2 %.4g \
        f1_ngcon1  [expr {$rg1 / $rs}] %.4g \
        f1_ngcon2  [expr {$rg2 / $rs}] %.4g \
        ls_nh      [expr {[dict get $best ls] * 1e9}] %.4f \
        lg_nh      [expr {[dict get $best lg] * 1e9}] %.4f \
        f0_ghz     [expr {[dict get $net f0] / 1e9}] %.4f \
        zin_re_ohm [re $z] %.4f \
        zin_im_ohm [im $z] %.4f \
        f_rg       [dict get $best f_rg] %.4f \
        f_lg       [dict get $best f_lg] %.4f \
        f_ls       [dict get $best f_ls] %.4f \
        f_ng       [dict get $best f_ng] %.4f \
        f_nd       [dict get $best f_nd] %.4f \
        f_c        [dict get $best f_c] %.4f \
        f_m2       [dict get $best f_m2] %.4f \
        f          $f %.5f \
        nf_db      [expr {10 * log10($f)}] %.4f \
        eq9_ratio  [expr {$w0 * $tau / (5 * [dict get $best wt])}] %.3f \
    ] {
        lappend lines "$name = [format $fmt $value]"
    }
    # Print M2: fingers, Vgs2 and headroom at each corner, its admittance on M1's drain
    set m2 [dict get $best m2]
    set rows [list \
        m2_k         [dict get $m2 k2] %d \
        m2_ng        [dict get $m2 ng2] %d \
        m2_w_um      [expr {[dict get $m2 w2] * 1e6}] %.4g \
        m2_ua_per_um [expr {[dict get $m2 dens] * 1e6}] %.4g \
        m2_vgs2_table_v [dict get $m2 vgs2_table] %.4f \
        vcas_v       [dict get $o vcas] %.4f \
        vsrc_v       [dict get $o vsrc] %.4f]
    dict for {c v} [dict get $m2 corners] {
        lappend rows m2_vgs2_${c}_v [dict get $v vgs2] %.4f m1_vdsat_${c}_v [dict get $v vdsat1] %.4f \
            headroom_${c}_v [dict get $v headroom] %.4f
    }
    lappend rows headroom_v [dict get $m2 headroom] %.4f headroom_corner [dict get $m2 worst] %s \
        headroom_target_v [dict get $o headroom] %.4f \
        f_equal_cascode [dict get $m2 f_m1] %.5f \
        m2_g_ms [expr {[dict get $m2 g2] * 1e3}] %.4g \
        m2_cs_ff [expr {[dict get $m2 c2] * 1e15}] %.4g \
        m2a_k [dict get $m2 ka] %g m2b_k [dict get $m2 kb] %g m2c_k [dict get $m2 kc] %g \
        step_db [dict get $m2 step_db] %.3f m2_off_ff [expr {[dict get $m2 c2off] * 1e15}] %.4g \
        cn1_ff [expr {([dict get $best cd1x] + [dict get $m2 c2]) * 1e15}] %.4g
    foreach {name value fmt} $rows { lappend lines "$name = [format $fmt $value]" }
    join $lines \n
}

# Usage text
proc ::lna_size::usage {} {
    variable defaults
    set text "usage: tclsh sizing/lna_size.tcl \[-option value ...\]\noptions and defaults (SI units, SPICE suffixes allowed):\n"
    foreach {k v} $defaults {
        if {$v eq ""} { set v "(sizing/sg13_lv_nmos.tcl)" }
        if {[llength $v] > 1} { set v "\"$v\"" }
        append text "  -$k $v\n"
    }
    append text "-power core power (W); -f0 centre (Hz); -k instances of M1; -wf finger width (m);\n"
    append text "-cpad pad capacitance at RFIN (F); -qlg, -qls inductor Q at f0 (inf: lossless);\n"
    append text "-c imaginary part of the correlation coefficient; -gmratio kit or gm1/gm2;\n"
    append text "-bulk ground|source (M1's bulk); -idmodel table|eq16 (drain current per um);\n"
    append text "-rg kit|ohm; -rch ref|ohm; -list 1 prints every candidate as a comment;\n"
    append text "-vcas M2's gate (V); -vsrc M1's source over ground (V); -headroom M1's vds - vdsat\n"
    append text "target (V); -vdsat1 auto|V; -k2 instances of M2; -ng2min, -ng2max its fingers' range;\n"
    append text "-dvgs2, -dvdsat1 \"corner offset ...\" (V): M2's Vgs over the table's vgs2, M1's vdsat\n"
    append text "over its table Vod, at each design corner; -step, -stepmin, -stepmax the gain step and\n"
    append text "its window (dB); -cs2off the off group's capacitance on n1 (F per m of width)."
    return $text
}

# Command line: options, sizing, report
proc ::lna_size::main {argv} {
    if {$argv in {-help --help -h}} { puts [usage]; return 0 }
    if {[catch {
        set o [options $argv]
        set best [size $o]
        puts [report $o $best]
    } msg]} {
        puts stderr "lna_size: $msg"
        return 1
    }
    return 0
}

# Run as a script, not when sourced
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::lna_size::main $::argv]
}
