# lna_core layout: M1, M2, the mirror's Mb and Mn, Riso, Cfol and Cvcas
# One row of 16 columns, each an M2 cell straight above an M1 cell, sharing ring sides. Each
# source/drain strip has one via, at one end, so no riser runs beside another net's. Gate rings
# tapped to straps over the channels: Metal5 for rfin, Metal4 for vcas.
# From the bottom up: Cfol, Riso, the mirror's Mb and Mn at the row's centre, src bus, M1, M2,
# out bus, vss tie band, Cvcas.
# Coordinates in um; M1's row centre is y = 0, column i's M2 centre x = i * pitch.
load lna_core -silent
snap internal

# Gencell NAME of GEN centred at (cx, cy), turned by rot degrees; returns half width and height
# (of Magic's box: the ring's centre line is 0.46 um inside it). Generate it at (cx, cy) itself:
# Magic forgets a new copy that lands exactly on an identical cell, as one generated at the
# origin would on M1's first column when M1 sits centred under M2.
proc place {gen name cx cy params {rot 0}} {
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    if {$rot != 0} { rotate $rot }
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}]um [expr {$cy - ($y2 - $y1) / 2.0}]um
    select clear
    return [list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
}
# Via stack from metal LO to HI at (x, y): 0.2 um vias, 0.4 um pads between
proc stack {lo hi x y} {
    for {set n $lo} {$n < $hi} {incr n} {
        rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {$n > $lo} { rect metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    }
}
# TopVia1 on a Metal5 pad at (x, y)
proc topvia {x y} {
    rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Columns and finger counts from the schematic; strips drawn for 1 um x 0.13 um fingers
set ncol 0
while {![catch {size lna_core [format XM1_%02d [expr {$ncol + 1}]] ng}]} { incr ncol }
set ng1 [expr {int([size lna_core XM1_01 ng])}]
set ng2 [expr {int([size lna_core XM2_01 ng])}]
foreach inst {XM1_01 XM2_01} ng [list $ng1 $ng2] {
    if {[size lna_core $inst w] / $ng != 1.0 || [size lna_core $inst l] != 0.13} {
        error "lna_core.tcl draws fingers of 1 um by 0.13 um; $inst differs"
    }
}
set s   0.51                            ;# strip pitch
set hs  0.43                            ;# half length of a strip's Metal1
# Offset M1 under M2 by o strips, the odd count nearest centring (1 at ng2 = 9, 3 at 12): M1's
# drain strips (odd j) then sit under M2's source strips (even j + o), the shortest n1
set o [expr {2 * int(floor(($ng2 - $ng1) / 4.0)) + 1}]
if {$o + $ng1 > $ng2} { error "lna_core.tcl: M1's $ng1 fingers do not fit under M2's $ng2" }
set dx1 [expr {(2 * $o + $ng1 - $ng2) * $s / 2.0}] ;# M1 from its column: its strip j under M2's j+o
# Guard ring offsets: M2 0.55 um at the sides (room for its tap); M1 1.5 um above and below,
# at the sides to M2's width: 1.27 fF from a cell's gate to ground, 2.95 fF at the least 0.22 um
set g2x 0.55
set g1x [expr {$g2x + ($ng2 - $ng1) * $s / 2.0}]
set g1y 1.5
# Tap offsets: via 0.035 um outside the gate ring (ng * s / 2 + 0.49), Metal1 0.2 um clear
set xt1 [expr {$ng1 * $s / 2.0 + 0.525}]
set xt2 [expr {$ng2 * $s / 2.0 + 0.525}]

# Devices, sized from cells/lna_core.spice; no generator vias (no Metal2 on gate rows or strips)
proc mos {inst guard} {
    set ng [expr {int([size lna_core $inst ng])}]
    return [concat [list w [expr {[size lna_core $inst w] / $ng}] l [size lna_core $inst l] nf $ng \
        viagate 0 viasrc 0 viadrn 0] $guard]
}
# Place each column's cells at their own spots (the first column's M2 at the origin, then moved
# up once the cells' heights are known)
set pitch 0.0
set y2 0.0
for {set i 0} {$i < $ncol} {incr i} {
    set n [format %02d [expr {$i + 1}]]
    set x [expr {$i * $pitch}]
    lassign [place sg13_lv_rfnmos XM1_$n [expr {$x + $dx1}] 0 [mos XM1_$n [list set_x_to_guard $g1x set_y_to_guard $g1y]]] hw1 hh1
    lassign [place sg13_lv_rfnmos XM2_$n $x $y2 [mos XM2_$n [list set_x_to_guard $g2x]]] hw2 hh2
    if {abs($hw1 - $hw2) > 0.001} { error "lna_core.tcl: M1's and M2's cells differ in width" }
    set pitch [expr {2 * ($hw2 - 0.46)}]
    set r1y [expr {$hh1 - 0.46}]          ;# M1's ring lines above and below
    set y2  [expr {$r1y + 0.51 + $hh2 - 0.46}] ;# M2's lower ring 0.21 um (Act.b) over M1's
    set ro2 [expr {$y2 + $hh2 - 0.46}]    ;# M2's upper ring line
    set x [expr {$i * $pitch}]
    select cell XM1_$n
    move to [expr {$x + $dx1 - $hw1}]um [expr {-$hh1}]um
    select cell XM2_$n
    move to [expr {$x - $hw2}]um [expr {$y2 - $hh2}]um
    select clear
}
set xl [expr {-$pitch / 2.0}]          ;# the row's outer ring lines (M2's)
set xr [expr {($ncol - 0.5) * $pitch}]
set ysb [expr {-$r1y - 0.15}]          ;# src bus top, at M1's lower ring
set yob [expr {$ro2 + 0.15}]           ;# out bus bottom, at M2's upper ring
set yn1 [expr {$r1y + 0.255}]          ;# n1 bar, between the rows' rings

for {set i 0} {$i < $ncol} {incr i} {
    set x [expr {$i * $pitch}]
    set x1 [expr {$x + $dx1}]
    # M1: strip j; even j (sources) down to the src bus, odd j (drains) up into M2's strip j+o.
    for {set j 0} {$j <= $ng1} {incr j} {
        set sx [expr {$x1 + ($j - $ng1 / 2.0) * $s}]
        if {$j % 2 == 0} {
            rect via1 [expr {$sx - 0.1}] [expr {-$hs + 0.05}] [expr {$sx + 0.1}] [expr {-$hs + 0.25}]
            rect metal2 [expr {$sx - 0.1}] $ysb [expr {$sx + 0.1}] [expr {-$hs + 0.3}]
        } else {
            rect via1 [expr {$sx - 0.1}] [expr {$hs - 0.25}] [expr {$sx + 0.1}] [expr {$hs - 0.05}]
            rect metal2 [expr {$sx - 0.1}] [expr {$hs - 0.3}] [expr {$sx + 0.1}] [expr {$y2 - $hs + 0.3}]
        }
    }
    # M2: strip k; even k (sources) down to the n1 bar at least, odd k (drains) up to the out bus.
    for {set k 0} {$k <= $ng2} {incr k} {
        set sx [expr {$x + ($k - $ng2 / 2.0) * $s}]
        if {$k % 2 == 0} {
            rect via1 [expr {$sx - 0.1}] [expr {$y2 - $hs + 0.05}] [expr {$sx + 0.1}] [expr {$y2 - $hs + 0.25}]
            rect metal2 [expr {$sx - 0.1}] [expr {$yn1 - 0.1}] [expr {$sx + 0.1}] [expr {$y2 - $hs + 0.3}]
        } else {
            rect via1 [expr {$sx - 0.1}] [expr {$y2 + $hs - 0.25}] [expr {$sx + 0.1}] [expr {$y2 + $hs - 0.05}]
            rect metal2 [expr {$sx - 0.1}] [expr {$y2 + $hs - 0.3}] [expr {$sx + 0.1}] $yob
        }
    }
    # Gate taps: Metal1 out over the via, stack up to the strap; one a cell, as the ring joins
    # both ends of every finger
    foreach xc [list $x1 $x] xt [list $xt1 $xt2] yc [list 0 $y2] top {5 4} {
        rect metal1 [expr {$xc + $xt - 0.195}] [expr {$yc - 0.15}] [expr {$xc + $xt + 0.15}] [expr {$yc + 0.15}]
        stack 1 $top [expr {$xc + $xt}] $yc
    }
    # M1's ring to M2's across the gap, at M1's right ring line
    rect metal1 [expr {$x1 + $pitch / 2.0 - 0.14}] $r1y [expr {$x1 + $pitch / 2.0 + 0.14}] [expr {$r1y + 0.51}]
}

# n1 bar: Metal2 between the rows, first column's strip 0 to the last's last source strip
# (ng2 when ng2 is even, ng2 - 1 when odd), so every M2 source strip lands on it
set kl [expr {$ng2 - $ng2 % 2}]
rect metal2 [expr {-$ng2 * $s / 2.0 - 0.1}] [expr {$yn1 - 0.1}] \
    [expr {($ncol - 1) * $pitch + ($kl - $ng2 / 2.0) * $s + 0.1}] [expr {$yn1 + 0.1}]

# src bus: Metal2+3, 3 um, under M1's lower ring; out bus: Metal2+3, 2 um, over M2's upper ring
foreach {ya yb} [list [expr {$ysb - 3.0}] $ysb $yob [expr {$yob + 2.0}]] {
    rect metal2 $xl $ya $xr $yb
    rect metal3 $xl $ya $xr $yb
    rect via2 [expr {$xl + 0.1}] [expr {$ya + 0.1}] [expr {$xr - 0.1}] [expr {$yb - 0.1}]
}

# The mirror's Mb and Mn under the src bus at M1's centre, M1's cell type and finger: one cell
# S S x S x S x S x S S (end fingers dummies on src) and one S S y S y y (dummies on src and y),
# sources up into the bus, drains down to Metal3 tracks (x, y), gates on a Metal4 track (mirror)
set xm [expr {($ncol - 1) * $pitch / 2.0 + $dx1}]  ;# M1's centre
set ngb [expr {int([size lna_core XMb ng])}]
set ngn [expr {int([size lna_core XMn ng])}]
foreach inst {XMb XMn XMd XMdy} {
    if {[size lna_core $inst w] / [size lna_core $inst ng] != 1.0 || [size lna_core $inst l] != 0.13} {
        error "lna_core.tcl draws the mirror in 1 um by 0.13 um fingers; $inst differs"
    }
}
if {$ngb % 2 != 0 || $ngn % 2 != 1 || [size lna_core XMd ng] != 3 || [size lna_core XMdy ng] != 1} {
    error "lna_core.tcl: the mirror's cells want Mb even, Mn odd and dummies 3 on src, 1 on y"
}
set sb [list src src]
for {set k 0} {$k < $ngb / 2} {incr k} { lappend sb x src }
lappend sb src
set sn [list src src]
for {set k 0} {$k < ($ngn + 1) / 2} {incr k} { lappend sn y src }
set sn [lreplace $sn end end y]
set nfb [expr {[llength $sb] - 1}]
set nfn [expr {[llength $sn] - 1}]
proc mcell {name nf} {
    return [list w 1.0 l 0.13 nf $nf viagate 0 viasrc 0 viadrn 0 set_x_to_guard $::g2x]
}
lassign [place sg13_lv_rfnmos XMbcell 0 0 [mcell XMbcell $nfb]] hwb hhm
lassign [place sg13_lv_rfnmos XMncell 0 0 [mcell XMncell $nfn]] hwn hhm
set dmn [expr {($hwb - 0.46) + ($hwn - 0.46)}]     ;# centre to centre, sharing a ring side
set xmb [expr {$xm - $dmn / 2.0}]
set xmn [expr {$xm + $dmn / 2.0}]
set ybm [expr {$ysb - 3.3 - $hhm}]                 ;# the cells' boxes 0.3 um under the bus
select cell XMbcell
move to [expr {$xmb - $hwb}]um [expr {$ybm - $hhm}]um
select cell XMncell
move to [expr {$xmn - $hwn}]um [expr {$ybm - $hhm}]um
select clear
set ytx [expr {$ybm - $hhm - 0.5}]                 ;# x track (Metal3)
set yty [expr {$ytx - 0.7}]                        ;# y track (Metal3)
foreach xc [list $xmb $xmn] nets [list $sb $sn] {
    set nf [expr {[llength $nets] - 1}]
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$xc + ($j - $nf / 2.0) * $s}]
        set n [lindex $nets $j]
        if {$n eq "src"} {
            rect via1 [expr {$sx - 0.1}] [expr {$ybm + $hs - 0.25}] [expr {$sx + 0.1}] [expr {$ybm + $hs - 0.05}]
            rect metal2 [expr {$sx - 0.1}] [expr {$ybm + $hs - 0.3}] [expr {$sx + 0.1}] [expr {$ysb - 2.9}]
        } else {
            set yt [expr {$n eq "x" ? $ytx : $yty}]
            rect via1 [expr {$sx - 0.1}] [expr {$ybm - $hs + 0.05}] [expr {$sx + 0.1}] [expr {$ybm - $hs + 0.25}]
            rect metal2 [expr {$sx - 0.1}] [expr {$yt - 0.15}] [expr {$sx + 0.1}] [expr {$ybm - $hs + 0.3}]
            rect via2 [expr {$sx - 0.1}] [expr {$yt - 0.1}] [expr {$sx + 0.1}] [expr {$yt + 0.1}]
        }
    }
    # Gate tap on the cell's right side, up to the mirror's Metal4 track
    set xg [expr {$xc + $nf * $s / 2.0 + 0.525}]
    rect metal1 [expr {$xg - 0.195}] [expr {$ybm - 0.15}] [expr {$xg + 0.15}] [expr {$ybm + 0.15}]
    stack 1 4 $xg $ybm
}
set xtrk [expr {$xl - 2.3}]                        ;# the tracks' left ends, the pins
set xgn [expr {$xmn + $nfn * $s / 2.0 + 0.525}]
foreach {yt n} [list $ytx x $yty y] {
    set xs [expr {$n eq "x" ? $xmb + $nfb * $s / 2.0 : $xmn + $nfn * $s / 2.0}]
    rect metal3 $xtrk [expr {$yt - 0.15}] [expr {$xs + 0.1}] [expr {$yt + 0.15}]
}

# Riso: rppd bar under the mirror's tracks, left head up on Metal5 to the rfin strap
set rw [size lna_core XRiso w]
set rl [size lna_core XRiso l]
set rhead [expr {$rl / 2.0 + 0.24}]    ;# head centre from the bar's centre (the generator's)
set hl [expr {$xl - 1.5}]
set rx [expr {$hl + $rhead}]
set ry [expr {$yty - 1.6}]             ;# the cell's ring 0.45 um under the y track
place rppd XRiso $rx $ry [list w $rw l $rl bar 0] 90
set hr [expr {$rx + $rhead}]
foreach h [list $hl $hr] {
    rect metal2 [expr {$h - 0.2}] [expr {$ry - 0.2}] [expr {$h + 0.2}] [expr {$ry + 0.2}]
}
stack 2 5 $hl $ry
rect metal5 [expr {$hl - 0.15}] [expr {$ry - 0.2}] [expr {$hl + 0.15}] 0.0
# Riso's ring to M1's lower ring line on four ring lines over the bar, 1 um inside its heads and
# 1 um clear of the mirror's cells: the outermost each end and the nearest each side of the cells
set mxa [expr {$xmb - $hwb - 1.0}]
set mxb [expr {$xmn + $hwn + 1.0}]
set left {}
set right {}
for {set i 0} {$i <= $ncol} {incr i} {
    set x [expr {$xl + $i * $pitch}]
    if {$x < $hl + 1.0 || $x > $hr - 1.0} continue
    if {$x < $mxa} { lappend left $x } elseif {$x > $mxb} { lappend right $x }
}
if {[llength $left] == 0 || [llength $right] == 0} { error "lna_core.tcl: no ring line for Riso's ring links" }
foreach x [lsort -unique -real [list [lindex $left 0] [lindex $left end] [lindex $right 0] [lindex $right end]]] {
    rect metal1 [expr {$x - 0.14}] [expr {$ry + 0.8}] [expr {$x + 0.14}] [expr {-$r1y}]
}

# Cfol under Riso: bottom plate (Metal5) up to the src bus on a Metal5 strap left of the cells,
# top plate (TopMetal1) up on a 2 um strap right of them to the mirror's track
set wcf [size lna_core XCfol w]
set mhf [expr {$wcf / 2.0 + 0.6}]
set ycf [expr {$ry - 2.0 - $mhf}]
place cap_cmim XCfol $xm $ycf [list w $wcf l [size lna_core XCfol l]]
set xsv [expr {$xmb - $hwb - 1.5}]
rect metal5 [expr {$xsv - 0.5}] [expr {$ycf + $mhf - 1.0}] [expr {$xsv + 0.5}] [expr {$ysb - 1.0}]
stack 3 5 $xsv [expr {$ysb - 1.5}]
stack 3 5 $xsv [expr {$ysb - 2.5}]
set xtv [expr {$xgn + 2.0}]
rect metal6 [expr {$xtv - 1.0}] [expr {$ycf + $wcf / 2.0 - 2.0}] [expr {$xtv + 1.0}] [expr {$ybm + 1.0}]
topvia $xtv $ybm
stack 4 5 $xtv $ybm
rect metal4 $xtrk [expr {$ybm - 0.2}] [expr {$xtv + 0.2}] [expr {$ybm + 0.2}]

# Straps: rfin Metal5, 1 um, Riso's head to the last tap (0.7 ohm middle to taps, against
# the kit's 2.5 ohm RGO); vcas Metal4, 0.4 um, over M2's taps
set xe1 [expr {($ncol - 1) * $pitch + $dx1 + $xt1 + 0.2}]
rect metal5 [expr {$hl - 0.15}] -0.5 $xe1 0.5
rect metal4 [expr {$xt2 - 0.2}] [expr {$y2 - 0.2}] [expr {($ncol - 1) * $pitch + $xt2 + 0.2}] [expr {$y2 + 0.2}]
# rfin: TopMetal1 landing for the pad's feed, at the strap's middle over a ring line
set xm [expr {($ncol - 1) * $pitch / 2.0 + $dx1}]
topvia $xm 0
rect metal6 [expr {$xm - 1.0}] -1.0 [expr {$xm + 1.0}] 1.0

# vss band: substrate tie along the row, links from the upper ring lines
set yv [expr {$yob + 2.5}]
rect psd $xl $yv $xr [expr {$yv + 0.3}]
rect psc [expr {$xl + 0.07}] [expr {$yv + 0.07}] [expr {$xr - 0.07}] [expr {$yv + 0.23}]
rect metal1 $xl $yv $xr [expr {$yv + 1.45}]
for {set i 0} {$i <= $ncol} {incr i} {
    set x [expr {$xl + $i * $pitch}]
    rect metal1 [expr {$x - 0.14}] $ro2 [expr {$x + 0.14}] [expr {$yv + 0.2}]
}

# Cvcas: two MIMs above the band; bottom plates (Metal5) down to the band, tops on vcas
set cap_side [size lna_core XCvcas_1 w]
set mh [expr {$cap_side / 2.0 + 0.6}]        ;# the generator's Metal5 half-width (MIM.c)
set my [expr {$yv + 2.1 + $mh}]
set mx1 [expr {$xl + 0.3 + $mh}]
set mx2 [expr {$mx1 + 2 * $mh + 1.0}]
place cap_cmim XCvcas_1 $mx1 $my [list w $cap_side l [size lna_core XCvcas_1 l]]
place cap_cmim XCvcas_2 $mx2 $my [list w [size lna_core XCvcas_2 w] l [size lna_core XCvcas_2 l]]
set bx1 [expr {$mx1 - $mh}]
set bx2 [expr {$mx2 + $mh}]
rect metal5 $bx1 [expr {$yv + 0.55}] $bx2 [expr {$yv + 2.2}]
foreach v {via1 via2 via3 via4} m {metal2 metal3 metal4 metal5} {
    rect $m $bx1 [expr {$yv + 0.55}] $bx2 [expr {$yv + 1.45}]
    rect $v [expr {$bx1 + 0.1}] [expr {$yv + 0.65}] [expr {$bx2 - 0.1}] [expr {$yv + 1.35}]
}
# vcas: 6 um TopMetal1 link from the strap to each top plate, on a ring line, three TopVias
set xvs {}
foreach mx [list $mx1 $mx2] {
    set xv [expr {$xl + round(($mx - $xl) / $pitch) * $pitch}]
    rect metal6 [expr {$xv - 3.0}] [expr {$y2 - 0.9}] [expr {$xv + 3.0}] [expr {$my - 10.0}]
    foreach d {-1.5 0 1.5} {
        topvia [expr {$xv + $d}] $y2
        stack 4 5 [expr {$xv + $d}] $y2
    }
    lappend xvs $xv
}

# Ports, on this cell's metal
pin rfin metal6 [expr {$xm - 0.5}] -0.5 [expr {$xm + 0.5}] 0.5
pin src  metal3 [expr {$xm - 1}] [expr {$ysb - 2.0}] [expr {$xm + 1}] [expr {$ysb - 1.0}]
pin out  metal3 [expr {$xm - 1}] [expr {$yob + 0.5}] [expr {$xm + 1}] [expr {$yob + 1.5}]
pin vb   metal2 [expr {$hr - 0.1}] [expr {$ry - 0.1}] [expr {$hr + 0.1}] [expr {$ry + 0.1}]
pin vcas metal6 [expr {[lindex $xvs 0] - 1}] [expr {$y2 + 1.0}] [expr {[lindex $xvs 0] + 1}] [expr {$y2 + 2.0}]
pin vss  metal1 [expr {$xm - 1}] [expr {$yv + 0.6}] [expr {$xm + 1}] [expr {$yv + 1.2}]
pin mirror metal4 $xtrk [expr {$ybm - 0.2}] [expr {$xtrk + 0.6}] [expr {$ybm + 0.2}]
pin x      metal3 $xtrk [expr {$ytx - 0.15}] [expr {$xtrk + 0.6}] [expr {$ytx + 0.15}]
pin y      metal3 $xtrk [expr {$yty - 0.15}] [expr {$xtrk + 0.6}] [expr {$yty + 0.15}]
