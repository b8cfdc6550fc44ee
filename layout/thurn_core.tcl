# thurn_core layout: the four blocks and the straps between them
# Left to right: lna_bias (mirrored, so that Mb's row faces M1's row at the same height and in the
# same orientation), a channel of straps, lna_core, lna_load under the tank strap, lna_buf with
# its input strap on the tank's height. Each block is drawn by its own script in this session.
# Coordinates in um; lna_core's own origin (M1's row centre, first column) is the origin.
set root [expr {[info exists ::env(ROOT)] ? $::env(ROOT) : [pwd]}]
foreach block {lna_decap lna_core lna_load lna_buf lna_bias} {
    source [file join $root layout $block.tcl]
    # lna_buf's out pin: its Cout plates' strap, centred at (xc, yco) in its own coordinates
    if {$block eq "lna_buf"} { set buf_out [list $xc $yco] }
    # lna_buf's vbb and enb stubs (Metal3): their right ends and heights; its vdd bus's foot
    if {$block eq "lna_buf"} {
        set buf_vbb [list $xvb [expr {$y4 - $g4}]]
        set buf_enb [list $xen [expr {$yh + $gh}]]
        set buf_vdd [list $xc $yd1]
    }
    # lna_core's right ring line (xr), M1's centre (xm), the mirror's pins (xtrk) and Riso's right
    # head (hr, ry)
    if {$block eq "lna_core"} {
        set core [dict create xr $xr xm $xm xtrk $xtrk hr $hr ry $ry]
    }
    # lna_load's Rp column (rx) and its heads' height (hd), from Ct's and Rp's sizes
    if {$block eq "lna_load"} { set load_rx $rx; set load_hd $hd }
}
# rect, pin and place as layout/sizes.tcl has them (the blocks' scripts redefine some)
source [file join $root layout sizes.tcl]
load thurn_core -silent
snap internal

# A block instance with its own origin at (x, y); mirrored left to right (x' = x - own x) with flip
proc block {cell name x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    select cell [lindex [what -list] 2 0 0]
    identify $name
    select clear
}
# Vias from metal LO up to metal HI over a square of side 2h at (x, y), each metal 0.1 um beyond
proc stack {lo hi x y {h 0.2}} {
    for {set n $lo} {$n <= $hi} {incr n} {
        set g [expr {$h + 0.1}]
        rect metal$n [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $g}] [expr {$y + $g}]
        if {$n < $hi} { rect via$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
    }
}
# Inner net label (no port) on LAYER over a small box painted at (x, y)
proc probe {name layer x y {h 0.2}} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    box values [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
    label $name c $layer
}

# lna_core's left edge and lna_bias's own left edge, as their scripts draw them
set core_box {-64.24 -40.32 175.26 36.41}
set bias_box {-0.5 -12.09 126.8 85.8}

# Placement
set gap  14.0                                  ;# strap channel between lna_bias and lna_core
set xbr  [expr {[lindex $core_box 0] - $gap}]  ;# lna_bias's right edge (its own left edge)
set bx0  [expr {$xbr + [lindex $bias_box 0]}]  ;# mirror: x' = bx0 - x
proc bx {x} { return [expr {$::bx0 - $x}] }
set xe   [dict get $core xr]                   ;# lna_core's right ring line: the tank's side
set dxb  [expr {[lindex $core_box 2] + 17.0}]  ;# lna_buf's shift: 13 um right of lna_core
set dyb  7.085                                 ;# lna_buf's in strap on lna_core's out bus (y 6.21)
set lx   [expr {[lindex $core_box 2] + 3.4}]   ;# lna_load's centre, right of M2c's cells
set ly   0.5
block lna_core xcore 0 0
block lna_bias xbias $bx0 0 1
block lna_buf  xbuf  $dxb $dyb
block lna_load xload $lx $ly

# ---- Tank: lna_core's out bus (Metal3, y 5.21-7.21) up to a Metal5 strap into lna_buf's in strap
set yt1 5.21
set yt2 7.21
set xt0 [expr {$xe - 1.3}]
rect metal3 $xt0 $yt1 $xe $yt2
foreach v {via3 via4} { rect $v [expr {$xt0 + 0.2}] [expr {$yt1 + 0.2}] [expr {$xe - 0.2}] [expr {$yt2 - 0.2}] }
rect metal4 $xt0 $yt1 $xe $yt2
# Over M2c's right-hand cells (their vdcr bus and Cdc2's links carry Metal5 at this height) the
# strap rises to TopMetal2 (xa to xb), then runs on in Metal5 over lna_load into lna_buf
set xa [expr {$xe + 0.6}]
set xb [expr {$lx - 4.5}]
rect metal5 $xt0 $yt1 [expr {$xa + 1.0}] $yt2
rect metal5 [expr {$xb - 1.0}] $yt1 [expr {$dxb + 1.3}] $yt2
foreach x [list $xa $xb] {
    rect via5 [expr {$x - 0.31}] [expr {$yt1 + 0.69}] [expr {$x + 0.31}] [expr {$yt2 - 0.69}]
    rect metal6 [expr {$x - 1.2}] $yt1 [expr {$x + 1.2}] $yt2
    # TopVia2: Magic writes one 0.9 um cut in a contact area of 1.9 um
    rect via6 [expr {$x - 0.95}] [expr {$yt1 + 0.05}] [expr {$x + 0.95}] [expr {$yt2 - 0.05}]
}
rect metal7 [expr {$xa - 1.2}] $yt1 [expr {$xb + 1.2}] $yt2
# lna_load's out island (Metal5 under its TopVia1), down from the strap
set xo [expr {$lx + $load_rx}]
rect metal5 [expr {$xo - 0.6}] [expr {$ly + $load_hd - 0.6}] [expr {$xo + 0.6}] $yt1

# ---- vss: lna_core's substrate band (Metal1) to lna_buf's rail (Metal3) on a Metal3 strap;
# lna_load's guard ring to the rail's Metal4; lna_bias's vss bus (Metal3) across the channel to
# lna_core's band stack (Metal3, x -2.96)
set yv1 8.3
set yv2 9.1
stack 1 3 [expr {$xe - 0.4}] 8.7 0.2
rect metal3 [expr {$xe - 0.7}] $yv1 [expr {$dxb - 2.5}] $yv2
set xg [expr {$lx + 5.78}]
rect metal1 [expr {$xg - 0.08}] [expr {$ly - 0.5}] [expr {$xg + 0.8}] [expr {$ly + 0.5}]
stack 1 4 [expr {$xg + 0.45}] $ly 0.2
rect metal4 [expr {$xg + 0.15}] [expr {$ly - 0.35}] [expr {$dxb - 2.5}] [expr {$ly + 0.35}]
set xss [expr {$xbr + 0.9}]                    ;# vss riser in the channel
rect metal3 [expr {$xbr - 0.4}] -6.2 [expr {$xss + 0.3}] -4.8
rect metal3 [expr {$xss - 0.3}] -6.2 [expr {$xss + 0.3}] $yv2
rect metal3 [expr {$xss - 0.3}] $yv1 -2.5 $yv2

# ---- lna_bias's Metal4 tracks out to the channel (its own x from each track's end to its edge)
foreach {net y x0} {x 4.4 -0.35 y 5.6 -0.35 mirror 11.6 -0.35 vb 6.8 1.91 iref 8.0 5.13 vcas 9.2 13.99 vbb 12.8 25.13 en 15.2 3.84 enb 16.4 2.12 lowgain 3.2 43.63 vcash 2.0 44.41 vcasl 0.8 122.89} {
    set ytr($net) $y
    set xin($net) [bx [expr {$x0 + 0.3}]]
}
set xvb  [expr {$xbr + 2.5}]                   ;# channel columns
set xlab [expr {$xbr + 4.0}]
set xvbb [expr {$xbr + 6.5}]
set xenb [expr {$xbr + 8.0}]
set xvc  [expr {$xbr + 10.5}]
set xvh  [expr {$xbr + 11.8}]
set xvl  [expr {$xbr + 13.0}]
set xmx  [expr {$xbr + 1.5}]                   ;# the mirror's drains and gate, down to lna_core
set xmy  [expr {$xbr + 3.4}]
set xmg  [expr {$xbr + 5.2}]
foreach {net xend} [list x $xmx y $xmy mirror $xmg vb $xvb iref $xlab vcas $xvc vbb $xvbb en $xlab enb $xenb \
    lowgain $xlab vcash $xvh vcasl $xvl] {
    rect metal4 $xin($net) [expr {$ytr($net) - 0.25}] [expr {$xend + 0.3}] [expr {$ytr($net) + 0.25}]
}

# ---- vb: down the channel on Metal5, under the mirror's tracks on Metal4 between Riso and Cfol,
# up to Riso's head (Metal2)
set ybot -13.0
stack 4 5 $xvb $ytr(vb) 0.2
rect metal5 [expr {$xvb - 0.3}] [expr {$ybot - 0.3}] [expr {$xvb + 0.3}] $ytr(vb)
stack 4 5 $xvb $ybot 0.2
set xri [dict get $core hr]
set yri [dict get $core ry]
rect metal4 [expr {$xvb - 0.3}] [expr {$ybot - 0.3}] [expr {$xri + 0.3}] [expr {$ybot + 0.3}]
rect metal4 [expr {$xri - 0.3}] [expr {$ybot - 0.3}] [expr {$xri + 0.3}] $yri
stack 2 4 $xri $yri 0.1

# ---- The mirror (lna_core's Mb and Mn): x and y on Metal3, the gate on Metal4, down the
# channel on Metal5 to lna_core's pins at its left edge
set xpin [expr {[dict get $core xtrk] + 0.3}]
foreach {net xc yp lay} [list x $xmx -9.42 metal3 y $xmy -10.12 metal3 mirror $xmg -7.37 metal4] {
    stack 4 5 $xc $ytr($net) 0.2
    rect metal5 [expr {$xc - 0.3}] [expr {$yp - 0.3}] [expr {$xc + 0.3}] $ytr($net)
    if {$lay eq "metal3"} {
        stack 3 5 $xc $yp 0.2
        rect metal3 [expr {$xc - 0.3}] [expr {$yp - 0.15}] $xpin [expr {$yp + 0.15}]
    } else {
        stack 4 5 $xc $yp 0.2
        rect metal4 [expr {$xc - 0.3}] [expr {$yp - 0.2}] $xpin [expr {$yp + 0.2}]
    }
}

# ---- vcas: down the channel on Metal4 to lna_core's vcas track (Metal4, its left edge, y 4.33-4.63)
rect metal4 [expr {$xvc - 0.3}] 4.33 [expr {$xvc + 0.3}] [expr {$ytr(vcas) + 0.25}]
rect metal4 [expr {$xvc - 0.3}] 4.33 [expr {[lindex $core_box 0] + 0.6}] 4.63

# ---- vcash and vcasl: up the channel on Metal5 from lna_bias's tracks to lna_core's gate tracks
# (Metal4, its left edge: vcash y 3.82-4.12, vcasl y 3.31-3.61), right of vcas's column; each
# riser's top via inside its track's 0.3 um, no pad wider than the track beside the next track
foreach {net xc y1 y2} [list vcash $xvh 3.82 4.12 vcasl $xvl 3.31 3.61] {
    set yc [expr {($y1 + $y2) / 2.0}]
    stack 4 5 $xc $ytr($net) 0.2
    rect metal5 [expr {$xc - 0.3}] $ytr($net) [expr {$xc + 0.3}] $y2
    rect via4 [expr {$xc - 0.1}] [expr {$yc - 0.1}] [expr {$xc + 0.1}] [expr {$yc + 0.1}]
    rect metal4 [expr {$xc - 0.3}] $y1 [expr {[lindex $core_box 0] + 0.6}] $y2
}

# ---- vbb and enb: up the channel on Metal5, over the top on Metal4, down on Metal5 beside
# lna_buf to its stubs (Metal3), which run on out to the right
set ybb 52.2
set yeb 53.7
set xr1 [expr {$dxb + 62.9}]
set xr2 [expr {$dxb + 64.4}]
set ysb [expr {$dyb + [lindex $buf_vbb 1]}]   ;# vbb stub centre
set yse [expr {$dyb + [lindex $buf_enb 1]}]   ;# enb stub centre
set xsb [expr {[lindex $buf_vbb 0] - 0.2}]
set xse [expr {[lindex $buf_enb 0] - 0.27}]
foreach {net xc yt xr ys xs} [list vbb $xvbb $ybb $xr1 $ysb $xsb enb $xenb $yeb $xr2 $yse $xse] {
    stack 4 5 $xc $ytr($net) 0.2
    rect metal5 [expr {$xc - 0.3}] $ytr($net) [expr {$xc + 0.3}] [expr {$yt + 0.3}]
    stack 4 5 $xc $yt 0.2
    rect metal4 [expr {$xc - 0.3}] [expr {$yt - 0.3}] [expr {$xr + 0.3}] [expr {$yt + 0.3}]
    stack 4 5 $xr $yt 0.2
    rect metal5 [expr {$xr - 0.3}] $ys [expr {$xr + 0.3}] $yt
    stack 3 5 $xr $ys 0.2
    rect metal3 [expr {$dxb + $xs}] [expr {$ys - 0.145}] $xr [expr {$ys + 0.145}]
}

# ---- vdd: lna_bias's vdd bus (Metal3) to a Metal4 rail over lna_core, down into lna_buf's vdd
# bus (Metal4) and lna_load's Ct plate (Metal5)
set yd 26.25
rect metal3 [bx 20.0] 25.5 [expr {$xbr + 0.9}] 27.0
stack 3 4 [expr {$xbr + 0.5}] $yd 0.2
set xbd [expr {$dxb + [lindex $buf_vdd 0]}]
rect metal4 [expr {$xbr + 0.2}] [expr {$yd - 0.5}] [expr {$xbd + 1.0}] [expr {$yd + 0.5}]
rect metal4 [expr {$xbd - 1.0}] [expr {$dyb + [lindex $buf_vdd 1] + 1.26}] [expr {$xbd + 1.0}] [expr {$yd + 0.5}]
set xld [expr {$lx + $load_rx - 2.22}]
stack 4 5 $xld [expr {$ly - $load_hd}] 0.2
rect metal4 [expr {$xld - 0.4}] [expr {$ly - $load_hd - 0.4}] [expr {$xld + 0.4}] [expr {$yd + 0.5}]

# ---- Decoupling: lna_decap above lna_core and lna_load, clear of the vbb and enb tracks
# (Metal4, y 51.9-54.0); Crf_3 (its own x 93.6) over the drops. vdd: a 4 um TopMetal1 drop from
# its top plates to the vdd rail (Metal4, y 25.75-26.75); vss: a 4 um Metal5 drop from Crf_3's
# bottom plate to the vss strap (Metal3, y 8.3-9.1), between lna_core and lna_buf. Both pass
# through the gap in lna_core's MIM row between Cvcash_4 and Cdc2_r1 (x 121.4 to 139.9).
set dxd [expr {$xe - 90.9}]
set dyd 70.6
block lna_decap xdecap $dxd $dyd
set ydb [expr {$dyd - 15.1}]                   ;# the MIMs' lower edge (Metal5)
set xdd [expr {$xe - 0.9}]                    ;# the vdd drop's left edge
set xds [expr {$xe + 7.3}]                    ;# the vss drop's left edge
rect metal6 $xdd 25.4 [expr {$xdd + 4.0}] [expr {$ydb + 1.5}]
rect metal5 $xdd 25.4 [expr {$xdd + 4.0}] 27.1
rect via5 [expr {$xdd + 0.2}] 25.6 [expr {$xdd + 3.8}] 26.9
rect via4 [expr {$xdd + 0.2}] 25.95 [expr {$xdd + 3.8}] 26.55
rect metal5 $xds 8.3 [expr {$xds + 4.0}] [expr {$ydb + 1.0}]
rect metal4 $xds 8.3 [expr {$xds + 4.0}] 9.1
foreach v {via3 via4} { rect $v [expr {$xds + 0.2}] 8.5 [expr {$xds + 3.8}] 8.9 }
# Label the damp node for the extraction's names, on the Metal5 bridge of Cdamp_1 and Cdamp_2
box values [expr {$dxd + 15.4}]um [expr {$dyd + 31.0}]um [expr {$dxd + 15.8}]um [expr {$dyd + 31.4}]um
paint metal5
label damp c metal5

# ---- Ports, on metal of this cell
set xm [dict get $core xm]
proc term {name layer x y {h 0.3}} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    pin $name $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
term rfin  metal6 $xm 0.0 0.5
term src   metal3 $xm -4.0 0.5
term out   metal5 [expr {$dxb - 2.0}] 6.21 0.5
term rfout metal5 [expr {$dxb + [lindex $buf_out 0]}] [expr {$dyb + [lindex $buf_out 1]}] 0.5
term iref  metal4 $xlab $ytr(iref) 0.25
term en    metal4 $xlab $ytr(en) 0.25
term lowgain metal4 $xlab $ytr(lowgain) 0.25
term vdd   metal4 [expr {$xbd}] [expr {$yd}] 0.5
term vss   metal3 $xss 0.0 0.3

# ---- Inner nets for probes: the nets between blocks, M1's drain (n1), the follower's source (sf)
probe mirror metal5 $xmg 0.0
probe vb   metal5 $xvb -2.0
probe vcas metal4 $xvc 6.0
probe vcash metal5 $xvh 3.5
probe vcasl metal5 $xvl 2.0
probe vbb  metal5 $xvbb 30.0
probe enb  metal5 $xenb 30.0
probe n1   metal2 [expr {$xm - 8.27}] 2.625 0.1
probe sf   metal3 [expr {$dxb + 2.0}] [expr {$dyb - 2.75}]
