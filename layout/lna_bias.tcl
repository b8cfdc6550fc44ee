# lna_bias layout: the bias of the Thurn LNA
# From the bottom up: Rf; Rx, Rh, Rc and Rl; vss bus (Metal3); NMOS row at y = 0; a channel of
# Metal4 tracks, one a net and two for y (mirror, x and y out to the left edge: Mb and Mn sit in
# lna_core), the gain step's inner nets on the right ends of other nets' heights; PMOS row; vdd
# bus (Metal3); Cc and Cbb; Cf.
# Matched cells: the PMOS mirror as drains D D (D C) x 7 D D D D S (Mpd, Mpc, Mpcs) in one n-well
# ring, Mpx (L 0.5 um) in its own; Mbb, one finger of M4, upright as M4's.
# Every MOS but xinn and xlgn has its own guard ring (LU.b); they and Rx lean on their neighbours'.
# Coordinates in um.
load lna_bias -silent
snap internal

# Drawing procedures on the 5 nm grid
proc q {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1,$x2)}]]um [q [expr {min($y1,$y2)}]]um \
        [q [expr {max($x1,$x2)}]]um [q [expr {max($y1,$y2)}]]um
    paint $layer
}
proc via {layer x y {h 0.1}} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# Gencell NAME of GEN, box's left edge at xl, centre at height cy; returns centre x, half
# width and half height
proc place {gen name xl cy params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set hw [expr {($x2 - $x1) / 2.0}]
    set hh [expr {($y2 - $y1) / 2.0}]
    move to [q $xl]um [q [expr {$cy - $hh}]]um
    select clear
    return [list [expr {$xl + $hw}] $hw $hh]
}
proc pin {name layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}

# ---- Heights: buses, channel tracks, rows.
# Tracks from the bottom up; yg is y's second track, the PMOS mirror's, joined to y's at the left edge
set nets {vcasl vcash lowgain x y vb iref vcas vc0 mirror vbb yg en enb z}
set yc0 0.8
set i 0
foreach n $nets { set T($n) [expr {$yc0 + 1.2 * $i}]; set X($n) {}; incr i }
# Put the gain step's inner nets each on the height of a net whose track ends left of it
set inner {hs x ls x vl0 x vh0 y pcs vb hon_b iref lon_b enb lgb z}
foreach {n on} $inner { set T($n) $T($on); set X($n) {}; lappend nets $n }
set yss1 -6.2          ;# vss bus (Metal3)
set yss2 -4.8
set yp 21.3            ;# PMOS row centre
set yvd1 [expr {$yp + 4.2}]   ;# vdd bus (Metal3)
set yvd2 [expr {$yp + 5.7}]

# Risers to NET's track: Metal3 up from y0; Metal5 down (or up) from y0
proc up3 {net x y0} {
    set t $::T($net)
    rect metal3 [expr {$x-0.1}] $y0 [expr {$x+0.1}] [expr {$t+0.15}]
    via via3 $x $t
    lappend ::X($net) $x
}
proc to5 {net x y0} {
    set t $::T($net)
    set ye [expr {$y0 > $t ? $t - 0.15 : $t + 0.15}]
    rect metal5 [expr {$x-0.1}] $y0 [expr {$x+0.1}] $ye
    via via4 $x $t
    lappend ::X($net) $x
}
# Metal2 half length of the generator's source/drain strips
proc stop {w l} { expr {($l < 0.42 && $w >= 0.58) ? $w / 2.0 - 0.135 : $w / 2.0 - 0.03} }
# Via stack Metal2 to Metal5 over x1..x2, y1..y2; Metal3-4 pads e beyond it
proc stack25 {x1 y1 x2 y2 {e 0.05} {ex 0}} {
    foreach v {via2 via3 via4} { rect $v $x1 $y1 $x2 $y2 }
    foreach m {metal3 metal4} {
        rect $m [expr {$x1-$ex}] [expr {$y1-$e}] [expr {$x2+$ex}] [expr {$y2+$e}]
    }
}

# ---- NMOS cell at y = 0, strip nets left to right: vss down to its bus, the rest
# up to tracks; ring to the vss bus at its lower left corner. Returns centre x and half width.
proc ncell {name xl w l nf nets {extra {guard 1}} {tie 1}} {
    lassign [place sg13_lv_nmos $name $xl 0 [concat [list w $w l $l nf $nf] $extra]] cx hw hh
    set p [expr {$l + 0.38}]
    set st [stop $w $l]
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$cx + ($j - $nf / 2.0) * $p}]
        set net [lindex $nets $j]
        set lo [expr {-$st+0.06}]
        if {$net ne "vss"} {
            # Start a tall strip's via and riser 0.35 um over the vss bus, which the strip passes under
            set lo [expr {max($lo, $::yss2 + 0.35)}]
        }
        rect via2 [expr {$sx-0.1}] $lo [expr {$sx+0.1}] [expr {$st-0.06}]
        if {$st < 0.36} {
            # Short strip: Metal2 widened outwards to its minimum area
            set o [expr {$j < $nf / 2.0 ? -1 : 1}]
            rect metal2 [expr {$sx - 0.1 * $o}] [expr {-$st}] [expr {$sx + 0.24 * $o}] $st
        }
        if {$net eq "vss"} {
            rect metal3 [expr {$sx-0.1}] [expr {min($::yss2-0.2, $lo-0.05)}] [expr {$sx+0.1}] [expr {$st-0.01}]
        } else {
            up3 $net $sx [expr {$lo-0.05}]
        }
    }
    if {[dict get $extra guard] == 0 || !$tie} { return [list $cx $hw] }
    set rl [expr {$cx - $hw + 0.46}]
    set rb [expr {-$hh + 0.46}]
    rect metal1 [expr {$rl-0.15}] [expr {$rb-0.15}] [expr {$rl+0.15}] [expr {$rb+0.15}]
    via via1 $rl $rb
    rect metal2 [expr {$rl-0.2}] [expr {$rb-0.2}] [expr {$rl+0.2}] [expr {$rb+0.2}]
    via via2 $rl $rb
    # Run down (or up) to the vss bus
    rect metal3 [expr {$rl-0.1}] [expr {min($::yss2-0.2, $rb-0.15)}] [expr {$rl+0.1}] [expr {max($::yss2-0.2, $rb+0.15)}]
    return [list $cx $hw]
}
# NMOS gate bar: Metal2 over the upper gate contacts, x0 (first gate) to xe, 0.21 um clear of
# the strips, up at xe to GATE's track; its mirror image on the lower contacts
proc nbar {gate x0 xe w l} {
    set st [stop $w $l]
    set g1 [expr {$st + 0.21}]
    set g2 [expr {max($g1 + 0.29, $w / 2.0 + 0.365)}]
    rect metal2 [expr {$x0-0.1}] $g1 [expr {$xe+0.1}] $g2
    rect metal2 [expr {$x0-0.1}] [expr {-$g2}] [expr {$xe+0.1}] [expr {-$g1}]
    set gc [expr {($g1 + $g2) / 2.0}]
    via via2 $xe $gc
    up3 $gate $xe [expr {$gc-0.15}]
}
# One-finger NMOS: drain (left strip) and gate up, source to vss (or up to its track); returns
# the next left edge.
# Under 0.58 um at L 0.13 um the generator's gate via lands too near the strips: no gate via and
# no ring then, the gate up on Metal1 to a via clear of the strips.
proc nsingle {inst drain gate xl {source vss}} {
    set w [size lna_bias $inst w]
    set l [size lna_bias $inst l]
    if {$w < 0.58 && $l < 0.42} {
        lassign [ncell $inst $xl $w $l 1 [list $drain $source] {guard 0 viagate 0}] cx hw
        set xe [expr {$cx + $hw + 0.6}]
        set gy [expr {$w / 2.0 + 0.22}]
        set gv [expr {$gy + 0.45}]
        rect metal1 [expr {$cx-0.1}] $gy [expr {$cx+0.1}] [expr {$gv+0.15}]
        rect metal1 [expr {$cx-0.2}] [expr {-$gy-0.15}] [expr {$cx+0.2}] [expr {-$gy+0.08}]
        rect metal1 [expr {$cx-0.15}] [expr {$gv-0.15}] [expr {$cx+0.15}] [expr {$gv+0.15}]
        via via1 $cx $gv
        rect metal2 [expr {$cx-0.2}] [expr {$gv-0.15}] [expr {$xe+0.1}] [expr {$gv+0.15}]
        via via2 $xe $gv
        up3 $gate $xe [expr {$gv-0.15}]
        return [expr {$cx + $hw + 1.4}]
    }
    lassign [ncell $inst $xl $w $l 1 [list $drain $source]] cx hw
    set xe [expr {$cx + $hw - 0.46 + 0.7}]
    nbar $gate $cx $xe $w $l
    return [expr {$cx + $hw + 1.4}]
}

# ---- PMOS cell at y = yp: vdd strips up to the vdd bus, the rest down on Metal5 to tracks;
# n-well ring to the vdd bus at its upper left corner
proc pcell {name xl w l nf nets} {
    set yp $::yp
    lassign [place sg13_lv_pmos $name $xl $yp [list w $w l $l nf $nf guard 1]] cx hw hh
    set p [expr {$l + 0.38}]
    set st [stop $w $l]
    set ex [expr {$st < 0.5 ? 0.05 : 0}]    ;# wider Metal3-4 pads on short strips (min. area)
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$cx + ($j - $nf / 2.0) * $p}]
        set net [lindex $nets $j]
        set y1 [expr {$yp - $st + 0.06}]
        set y2 [expr {$yp + $st - 0.06}]
        if {$net eq "vdd"} {
            rect via2 [expr {$sx-0.1}] $y1 [expr {$sx+0.1}] $y2
            rect metal3 [expr {$sx-0.1}] [expr {$y1-0.05}] [expr {$sx+0.1}] [expr {$::yvd1+0.2}]
        } else {
            stack25 [expr {$sx-0.1}] $y1 [expr {$sx+0.1}] $y2 0.05 $ex
            to5 $net $sx [expr {$y2+0.05}]
        }
    }
    set rl [expr {$cx - $hw + 0.46}]
    set rt [expr {$yp + $hh - 0.46}]
    rect metal1 [expr {$rl-0.15}] [expr {$rt-0.15}] [expr {$rl+0.15}] [expr {$rt+0.15}]
    via via1 $rl $rt
    rect metal2 [expr {$rl-0.2}] [expr {$rt-0.2}] [expr {$rl+0.2}] [expr {$rt+0.2}]
    via via2 $rl $rt
    rect metal3 [expr {$rl-0.1}] [expr {$rt-0.15}] [expr {$rl+0.1}] [expr {$::yvd1+0.2}]
    return [list $cx $hw]
}
# PMOS gate bar: Metal2 under the lower gate contacts, x0 to xe, stack to Metal5 and down to
# GATE's track; its mirror image on the upper contacts
proc pbar {gate x0 xe w l} {
    set yp $::yp
    set st [stop $w $l]
    set g1 [expr {$yp - $st - 0.21}]
    set g2 [expr {min($g1 - 0.29, $yp - $w / 2.0 - 0.365)}]
    rect metal2 [expr {$x0-0.1}] $g2 [expr {$xe+0.1}] $g1
    rect metal2 [expr {$x0-0.1}] [expr {2*$yp - $g1}] [expr {$xe+0.1}] [expr {2*$yp - $g2}]
    set gc [expr {($g1 + $g2) / 2.0}]
    stack25 [expr {$xe-0.1}] [expr {$gc-0.1}] [expr {$xe+0.1}] [expr {$gc+0.1}] 0.1 0.1
    to5 $gate $xe [expr {$gc+0.2}]
}
# One-finger PMOS: drain (left strip) down, source to vdd (or down to its track), gate down to its
# track; returns the next left edge
proc psingle {inst drain gate xl {source vdd}} {
    set w [size lna_bias $inst w]
    set l [size lna_bias $inst l]
    lassign [pcell $inst $xl $w $l 1 [list $drain $source]] cx hw
    set xe [expr {$cx + $hw - 0.46 + 0.7}]
    pbar $gate $cx $xe $w $l
    return [expr {$cx + $hw + 2.0}]
}

# ---- Resistor: horizontal bar centred at (cx, cy), heads up on Metal5 to their tracks (left
# first), guard ring (vss) to the vss bus at xt
proc res {gen inst cx cy hd left right xt {guard 1}} {
    set l [size lna_bias $inst l]
    set params [list w [size lna_bias $inst w] l $l bar 0 guard $guard]
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $inst {*}$params
    select cell $inst
    rotate 90
    lassign [box values] x1 y1 x2 y2
    move to [q [expr {$cx - ($x2-$x1)/2.0}]]um [q [expr {$cy - ($y2-$y1)/2.0}]]um
    select clear
    set h [expr {$l / 2.0 + $hd}]
    set heads [list [expr {$cx - $h}] [expr {$cx + $h}]]
    foreach hx $heads net [list $left $right] {
        rect metal2 [expr {$hx-0.2}] [expr {$cy-0.2}] [expr {$hx+0.2}] [expr {$cy+0.2}]
        stack25 [expr {$hx-0.1}] [expr {$cy-0.1}] [expr {$hx+0.1}] [expr {$cy+0.1}] 0.1 0.1
        to5 $net $hx [expr {$cy-0.2}]
    }
    if {!$guard} { return $heads }
    set rt [expr {$cy + 0.81}]
    rect metal1 [expr {$xt-0.15}] [expr {$rt-0.15}] [expr {$xt+0.15}] [expr {$rt+0.15}]
    via via1 $xt $rt
    rect metal2 [expr {$xt-0.2}] [expr {$rt-0.2}] [expr {$xt+0.2}] [expr {$rt+0.2}]
    via via2 $xt $rt
    rect metal3 [expr {$xt-0.1}] [expr {$rt-0.15}] [expr {$xt+0.1}] [expr {$::yss1+0.2}]
    return $heads
}

# ================================================================ NMOS row
set xl 4.0
# Mbc: one cell, source strips on x at both ends and between iref's drains, gate bar on vcas
set ngbc [expr {int([size lna_bias xmbc ng])}]
set wc [expr {[size lna_bias xmbc w] / $ngbc}]
set lc [size lna_bias xmbc l]
if {$ngbc % 2 != 0} { error "xmbc: $ngbc fingers, not x at both ends" }
proc alt {a b n} { set r {}; for {set k 0} {$k <= $n} {incr k} { lappend r [expr {$k % 2 ? $b : $a}] }; return $r }
lassign [ncell xmbc $xl $wc $lc $ngbc [alt x iref $ngbc] {guard 1 conn_gates 1}] cxb hwb
nbar vcas [expr {$cxb - ($ngbc / 2.0 - 0.5) * ($lc + 0.38)}] [expr {$cxb + $hwb - 0.46 + 0.7}] $wc $lc
set xl [expr {$cxb + $hwb + 1.4}]

# Switches, Mbb and the EN inverter's NMOS; Mbb's finger upright as M4's, its strips reaching
# under the vss bus
set xl [nsingle xnis iref enb $xl]
set xl [nsingle xncs vcas enb $xl]
set xl [nsingle xnvb vb enb $xl]
set xl [nsingle xnbb vbb enb $xl]
set xl [nsingle xmbb z vbb $xl]
# Mbf: M3's replica over Mbb, source strips on z, drains on vbb, gate on vcas
set ngf [expr {int([size lna_bias xmbf ng])}]
set wf1 [expr {[size lna_bias xmbf w] / $ngf}]
set lf1 [size lna_bias xmbf l]
lassign [ncell xmbf $xl $wf1 $lf1 $ngf [alt z vbb $ngf] {guard 1 conn_gates 1}] cxf hwf
nbar vcas [expr {$cxf - ($ngf / 2.0 - 0.5) * ($lf1 + 0.38)}] [expr {$cxf + $hwf - 0.46 + 0.7}] $wf1 $lf1
set xl [expr {$cxf + $hwf + 1.4}]
set xl [nsingle xinn enb en $xl]
# Draw the gain step's NMOS: lowgain's inverter, the two NANDs' series pairs (hs, ls between),
# the drivers of VCASH and VCASL
set xl [nsingle xlgn lgb lowgain $xl]
set xl [nsingle xhn1 hon_b en $xl hs]
set xl [nsingle xhn2 hs lgb $xl]
set xl [nsingle xln1 lon_b en $xl ls]
set xl [nsingle xln2 ls lowgain $xl]
set xl [nsingle xdhn vh0 hon_b $xl]
set xl [nsingle xdln vl0 lon_b $xl]

# ================================================================ PMOS row
# Start the row at the left edge, so that the gain step's PMOS fit at its right end
set xl 1.5
set xpl $xl
set xl [psingle xinp enb en $xl]
set xl [psingle xppu yg en $xl]
set xl [psingle xpsw vc0 enb $xl]
# Mirror: Mpd, Mpc and Mpcs as unit fingers of one cell, sources on every even strip. Each drain
# strip holds two fingers but the last, which holds one: Mpcs takes it, Mpc (even) its strips
# interleaved D C among Mpd's (even), Mpd's remaining strips split either side to bring Mpd's
# centroid and that of Mpc with Mpcs nearest; Mpx (a shorter L) in its own cell
set ngd [expr {int([size lna_bias xmpd ng])}]
set ngc [expr {int([size lna_bias xmpc ng])}]
set wp  [expr {[size lna_bias xmpd w] / $ngd}]
set lp  [size lna_bias xmpd l]
foreach {inst ng} [list xmpc $ngc xmpcs 1] {
    if {abs([size lna_bias $inst w] / $ng - $wp) > 1e-6 || [size lna_bias $inst l] != $lp} {
        error "$inst: not Mpd's unit finger"
    }
}
if {[size lna_bias xmpcs ng] != 1} { error "xmpcs: not one finger" }
set npair [expr {$ngc / 2}]
set nrest [expr {$ngd / 2 - $npair}]
if {$ngd % 2 != 0 || $ngc % 2 != 0 || $nrest < 0} {
    error "mirror: no D (D C) D S pattern for Mpd $ngd and Mpc $ngc"
}
proc rep {n v} { set r {}; for {set k 0} {$k < $n} {incr k} { lappend r {*}$v }; return $r }
# Centroid offset (in fingers) of Mpc with Mpcs from Mpd for drain strips D: strip i holds
# fingers 2i+1 and 2i+2, the last only 2i+1
proc offset {D} {
    array set sum {yg 0.0 vbb 0.0}
    array set n {yg 0 vbb 0}
    set last [expr {[llength $D] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        set net [string map {pcs vbb} [lindex $D $i]]
        set fs [expr {$i < $last ? [list [expr {2*$i+1}] [expr {2*$i+2}]] : [list [expr {2*$i+1}]]}]
        foreach f $fs {
            set sum($net) [expr {$sum($net) + $f}]
            incr n($net)
        }
    }
    return [expr {$sum(vbb) / $n(vbb) - $sum(yg) / $n(yg)}]
}
set best {}
for {set lead 0} {$lead <= $nrest} {incr lead} {
    set D [concat [rep $lead yg] [rep $npair {yg vbb}] [rep [expr {$nrest - $lead}] yg] pcs]
    if {$best eq {} || abs([offset $D]) < abs([offset $best])} { set best $D }
}
puts "MIRROR [string map {yg D vbb C pcs S} $best] offset [format %.3f [offset $best]] fingers"
set s [list vdd]
foreach n $best { lappend s $n vdd }
set s [lrange $s 0 end-1]
set nfp [expr {$ngd + $ngc + 1}]
lassign [pcell xmp $xl $wp $lp $nfp $s] cx hw
set ppp [expr {$lp + 0.38}]
pbar yg [expr {$cx - ($nfp / 2.0 - 0.5) * $ppp}] [expr {$cx + $hw - 0.46 + 0.7}] $wp $lp
set xl [expr {$cx + $hw + 2.0}]
# Draw xpcs beside Mpcs: drain on vbb, source on pcs, gate on vl0
set xl [psingle xpcs vbb vl0 $xl pcs]
set ngx [expr {int([size lna_bias xmpx ng])}]
set wx [expr {[size lna_bias xmpx w] / $ngx}]
set lx [size lna_bias xmpx l]
lassign [pcell xmpx $xl $wx $lx $ngx [alt vdd mirror $ngx]] cx hw
pbar yg [expr {$cx - ($ngx / 2.0 - 0.5) * ($lx + 0.38)}] [expr {$cx + $hw - 0.46 + 0.7}] $wx $lx
set xl [expr {$cx + $hw + 2.0}]
# Draw the gain step's PMOS; order them so that xlp1, whose drain and gate go to high tracks,
# sits over Rf's, Rc's and Rl's heads
set xpg {}
foreach {inst drain gate} {xdhp vh0 hon_b xdlp vl0 lon_b xhp1 hon_b en xlp1 lon_b en
                           xhp2 hon_b lgb xlp2 lon_b lowgain xlgp lgb lowgain} {
    lappend xpg $xl
    set xl [psingle $inst $drain $gate $xl]
}
set xpr [expr {$xl - 0.5}]
# vdd bus over the row
rect metal3 [expr {$xpl - 0.5}] $yvd1 $xpr $yvd2

# ================================================================ Resistors
# Upper row: Rx (iref to mirror) and Rc (vc0 to vcas); lower row: Rf (vb to mirror)
set yr1 -8.3
set yr2 -11.1
res rppd xrx 40.0 $yr1 0.24 iref mirror 40.0
res rppd xrc 90.0 $yr1 0.24 vc0 vcas 90.0
res rppd xrh 55.0 $yr1 0.24 vcash vh0 55.0
res rppd xrl 113.0 $yr1 0.24 vl0 vcasl 113.0
set hf_heads [res rppd xrf 50.5 $yr2 0.24 vb mirror 50.5]

# ================================================================ MIMs
# Lower row: Cc_1, Cc_2 (vcas), Cbb_1, Cbb_2 (vbb), right-aligned under Cf_1..4 (vb);
# bottom plates (Metal5, 0.6 um beyond the MIM) 1 um apart, bridged, on the vss rail
set xm0 0.0
set wf [size lna_bias xcf_1 w]
set hf [expr {$wf / 2.0 + 0.6}]          ;# Cf's Metal5 half width
set wcc [size lna_bias xcc_1 w]
set hc [expr {$wcc / 2.0 + 0.6}]
set ylo [expr {$yvd2 + 1.0 + $hc}]       ;# lower row centre
set yhi [expr {$ylo + $hc + 1.0 + $hf}]  ;# upper row centre
set xr  [expr {$xm0 + 8 * $hf + 3.0}]    ;# right edge of the MIMs
set xcf {}
for {set k 1} {$k <= 4} {incr k} {
    set x1 [expr {$xm0 + ($k - 1) * (2 * $hf + 1.0)}]
    place cap_cmim xcf_$k $x1 $yhi [list w [size lna_bias xcf_$k w] l [size lna_bias xcf_$k l]]
    lappend xcf [expr {$x1 + $hf}]
}
set xlo {}
set x1 [expr {$xr - 3.0}]
foreach inst {xcc_1 xcc_2 xcbb_1 xcbb_2} { set x1 [expr {$x1 - [size lna_bias $inst w] - 1.2}] }
foreach inst {xcc_1 xcc_2 xcbb_1 xcbb_2} {
    set h [expr {[size lna_bias $inst w] / 2.0 + 0.6}]
    place cap_cmim $inst $x1 $ylo [list w [size lna_bias $inst w] l [size lna_bias $inst l]]
    lappend xlo [expr {$x1 + $h}]
    set x1 [expr {$x1 + 2 * $h + 1.0}]
}
# Bottom plates: bridges within each row, between rows, and to the rail
set xrail1 [expr {$xr + 1.0}]
set xrail2 [expr {$xr + 3.0}]
for {set k 0} {$k < 3} {incr k} {
    rect metal5 [expr {[lindex $xcf $k] + $hf - 0.5}] [expr {$yhi-2}] [expr {[lindex $xcf $k+1] - $hf + 0.5}] [expr {$yhi+2}]
    rect metal5 [expr {[lindex $xlo $k] + $hc - 0.5}] [expr {$ylo-2}] [expr {[lindex $xlo $k+1] - $hc + 0.5}] [expr {$ylo+2}]
}
foreach x $xlo {
    rect metal5 [expr {$x-2}] [expr {$ylo + $hc - 0.5}] [expr {$x+2}] [expr {$yhi - $hf + 0.5}]
}
rect metal5 [expr {$xr-0.5}] [expr {$yhi-2}] [expr {$xrail1+0.5}] [expr {$yhi+2}]
rect metal5 [expr {$xr-0.5}] [expr {$ylo-2}] [expr {$xrail1+0.5}] [expr {$ylo+2}]
rect metal5 $xrail1 [expr {$yss1}] $xrail2 [expr {$yhi + $hf}]
# Rail down to the vss bus
foreach v {via3 via4} { rect $v [expr {$xrail1+0.2}] [expr {$yss1+0.2}] [expr {$xrail2-0.2}] [expr {$yss2-0.2}] }
rect metal4 [expr {$xrail1+0.1}] [expr {$yss1+0.1}] [expr {$xrail2-0.1}] [expr {$yss2-0.1}]
rect metal3 -0.5 $yss1 $xrail2 $yss2

# Top plates (TopMetal1): Cf's four joined (vb), Cc's two (vcas), Cbb's two (vbb)
set tf [expr {$wf / 2.0 - 0.2}]
set tc [expr {$wcc / 2.0 - 0.2}]
for {set k 0} {$k < 3} {incr k} {
    rect metal6 [expr {[lindex $xcf $k] + $tf - 1}] [expr {$yhi-2}] [expr {[lindex $xcf $k+1] - $tf + 1}] [expr {$yhi+2}]
}
foreach k {0 2} {
    rect metal6 [expr {[lindex $xlo $k] + $tc - 1}] [expr {$ylo-2}] [expr {[lindex $xlo $k+1] - $tc + 1}] [expr {$ylo+2}]
}
# Top plate drop: 2 um TopMetal1 strap to a Metal5 island on NET's track
proc drop {net x ytop} {
    set t $::T($net)
    rect metal6 [expr {$x-1}] [expr {$t-0.9}] [expr {$x+1}] $ytop
    via via5 $x $t 0.31
    rect metal5 [expr {$x-0.6}] [expr {$t-0.6}] [expr {$x+0.6}] [expr {$t+0.6}]
    via via4 $x $t
    lappend ::X($net) $x
}
drop vb [lindex $hf_heads 0] [expr {$yhi - $tf + 1}]
drop vcas 30.0 [expr {$ylo - $tc + 1}]
# Drop vbb's between xhp2 and xlp2, where no Metal5 passes its track
drop vbb [expr {[lindex $xpg 4] + 4.055}] [expr {$ylo - $tc + 1}]

# ================================================================ Buses and tracks
# mirror, x and y run out to the left edge, the ports toward lna_core; y's two tracks joined there
# on Metal5
foreach n {mirror x y} { lappend X($n) 0.0 }
rect metal5 -0.1 [expr {$T(y)-0.15}] 0.1 [expr {$T(yg)+0.15}]
foreach n {y yg} { via via4 0.0 $T($n) }
lappend X(yg) 0.0
foreach n $nets {
    set xs [lsort -real $X($n)]
    if {$xs eq {}} { error "track $n: no riser" }
    set E($n) [list [expr {[lindex $xs 0] - 0.35}] [expr {[lindex $xs end] + 0.35}]]
    rect metal4 [lindex $E($n) 0] [expr {$T($n)-0.25}] [lindex $E($n) 1] [expr {$T($n)+0.25}]
}
# Check that tracks on one height keep 1 um apart
foreach a $nets {
    foreach b $nets {
        if {$a ne $b && $T($a) == $T($b) && [lindex $E($a) 0] <= [lindex $E($b) 0]
            && [lindex $E($a) 1] + 1.0 > [lindex $E($b) 0]} {
            error "tracks $a and $b overlap at height $T($a)"
        }
    }
}

# ================================================================ Ports, on metal of this cell
foreach n {iref en lowgain enb vb vcas vcash vcasl vbb mirror x y} {
    set x0 [lindex [lsort -real $X($n)] 0]
    pin $n metal4 [expr {$x0-0.3}] [expr {$T($n)-0.2}] [expr {$x0+0.3}] [expr {$T($n)+0.2}]
}
# Print each port track's height and left end, as layout/thurn_core.tcl lists them
foreach n {x y mirror vb iref vcas vbb en enb lowgain vcash vcasl} {
    puts "TRACK $n [format %.2f $T($n)] [format %.2f [lindex $E($n) 0]]"
}
pin vss metal3 0 [expr {$yss1+0.2}] 1 [expr {$yss2-0.2}]
pin vdd metal3 $xpl [expr {$yvd1+0.2}] [expr {$xpl+1}] [expr {$yvd2-0.2}]
