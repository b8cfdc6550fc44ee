# lna_core layout: M1, M2's three groups, the mirror's Mb and Mn, Riso, Rdc2 and the MIMs
# One row of 16 columns, each an M2 cell (M2a at the three centre columns, M2b at the others)
# straight above an M1 cell, sharing ring sides; M2c's cells continue the M2 row outward, 7 left
# and 6 right, over the same n1 bar, their drains on a vdc bus of each side's own. Each
# source/drain strip has one via, at one end, so no riser runs beside another net's. Gate rings
# tapped to straps over the channels: Metal5 for rfin; Metal4 for M2's three gates, on three
# tracks over the M2 row's taps (vcasl, vcash, vcas from the bottom up).
# From the bottom up: Cfol, Riso, the mirror's Mb and Mn at the row's centre, src bus, M1, M2,
# out and vdc buses, vss tie band, one row of MIMs (from the left: Cdc2_l and Cvcasl over the
# left-hand M2c cells, Cvcash_1 and _2 over M2b's left part, Cvcas, Cvcash_3 and _4 over M2b's
# right part, each gate MIM linked down to its own track; Cdc2_r over the right-hand M2c cells),
# a vdd rail; Rdc2 at each end of the row.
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
set ng2 [expr {int([size lna_core XM2a_1 ng])}]
# M2's cells by column: M2a at the three centre columns (7, 8, 9 of 0 to 15, so that 7 M1 columns
# feed the 7 M2c cells on the left at low gain and 6 the 6 on the right), M2b at the others, M2c
# beyond the row's ends (columns -7 to -1 and 16 to 21)
set m2a {XM2a_1 XM2a_2 XM2a_3}
set m2b {}
for {set k 1} {$k <= 13} {incr k} { lappend m2b [format XM2b_%02d $k] }
set m2c {}
for {set k 1} {$k <= 13} {incr k} { lappend m2c [format XM2c_%02d $k] }
if {[catch {size lna_core XM2b_14 ng}] == 0 || [catch {size lna_core XM2c_14 ng}] == 0 || $ncol != 16} {
    error "lna_core.tcl draws 16 columns of M1 under 3 M2a and 13 M2b, and 13 M2c"
}
set ma0 7
set m2name [dict create]                ;# column -> instance
set m2gate [dict create]                ;# column -> gate net
for {set i 0} {$i < $ncol} {incr i} {
    if {$i >= $ma0 && $i < $ma0 + 3} {
        dict set m2name $i [lindex $m2a [expr {$i - $ma0}]]
        dict set m2gate $i vcas
    } else {
        dict set m2name $i [lindex $m2b [expr {$i < $ma0 ? $i : $i - 3}]]
        dict set m2gate $i vcash
    }
}
set ncl 7                               ;# M2c cells on the left (drains on vdc), the rest right (vdcr)
set ccols {}
for {set k 0} {$k < 13} {incr k} {
    set i [expr {$k < $ncl ? $k - $ncl : $ncol + $k - $ncl}]
    dict set m2name $i [lindex $m2c $k]
    dict set m2gate $i vcasl
    lappend ccols $i
}
set icl [expr {-$ncl}]                  ;# the extended row's first and last columns
set icr [expr {$ncol + 13 - $ncl - 1}]
foreach inst [concat XM1_01 [dict values $m2name]] {
    set ng [expr {int([size lna_core $inst ng])}]
    if {[size lna_core $inst w] / $ng != 1.0 || [size lna_core $inst l] != 0.13} {
        error "lna_core.tcl draws fingers of 1 um by 0.13 um; $inst differs"
    }
    if {$inst ne "XM1_01" && $ng != $ng2} { error "lna_core.tcl: $inst is not M2's cell" }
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
    set m2 [dict get $m2name $i]
    lassign [place sg13_lv_rfnmos $m2 $x $y2 [mos $m2 [list set_x_to_guard $g2x]]] hw2 hh2
    if {abs($hw1 - $hw2) > 0.001} { error "lna_core.tcl: M1's and M2's cells differ in width" }
    set pitch [expr {2 * ($hw2 - 0.46)}]
    set r1y [expr {$hh1 - 0.46}]          ;# M1's ring lines above and below
    set y2  [expr {$r1y + 0.51 + $hh2 - 0.46}] ;# M2's lower ring 0.21 um (Act.b) over M1's
    set ro2 [expr {$y2 + $hh2 - 0.46}]    ;# M2's upper ring line
    set x [expr {$i * $pitch}]
    select cell XM1_$n
    move to [expr {$x + $dx1 - $hw1}]um [expr {-$hh1}]um
    select cell $m2
    move to [expr {$x - $hw2}]um [expr {$y2 - $hh2}]um
    select clear
}
# M2c's cells at their columns, M2's row height
foreach i $ccols {
    set m2 [dict get $m2name $i]
    place sg13_lv_rfnmos $m2 [expr {$i * $pitch}] $y2 [mos $m2 [list set_x_to_guard $g2x]]
}
set xl [expr {-$pitch / 2.0}]          ;# the row's outer ring lines (M2's)
set xr [expr {($ncol - 0.5) * $pitch}]
set ysb [expr {-$r1y - 0.15}]          ;# src bus top, at M1's lower ring
set yob [expr {$ro2 + 0.15}]           ;# out bus bottom, at M2's upper ring
set yn1 [expr {$r1y + 0.255}]          ;# n1 bar, between the rows' rings
set xcl [expr {($icl - 0.5) * $pitch}] ;# the extended M2 row's outer ring lines
set xcr [expr {($icr + 0.5) * $pitch}]
# M2's gate tracks (Metal4, 0.3 um at the least space, 0.21 um), centre heights: vcasl under the
# taps, vcash at them, vcas over. Packed about the taps, the tracks keep 0.7 um from the out bus
# above and the n1 bar below (0.24 um at 0.4 um tracks 0.8 um apart), and the one nearest the out
# bus, vcas, runs only to M2a's last tap: out's coupling to M2's gates fell from 26.8 to 22.7 fF
# and n1's from 45.4 to 44.4 fF (make layout, lna_core's extraction, against 0.4 um tracks at
# -0.8, 0 and +0.8 um)
set wtrk 0.3
set ytrk [dict create vcasl [expr {$y2 - $wtrk - 0.21}] vcash $y2 vcas [expr {$y2 + $wtrk + 0.21}]]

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
}
# M2's cells, M2c's included: strip k; even k (sources) down to the n1 bar at least, odd k (drains)
# up to the out bus or to their side's vdc bus, at the same height
for {set i $icl} {$i <= $icr} {incr i} {
    set x [expr {$i * $pitch}]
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
    # Gate tap: Metal1 out over the via, up to Metal3, then on a Metal3 stub to its gate's track
    # (Metal4): vcasl under the tap, vcash at it, vcas over it; one a cell, as the
    # ring joins both ends of every finger
    set xg [expr {$x + $xt2}]
    set yg [dict get $ytrk [dict get $m2gate $i]]
    rect metal1 [expr {$xg - 0.195}] [expr {$y2 - 0.15}] [expr {$xg + 0.15}] [expr {$y2 + 0.15}]
    stack 1 3 $xg $y2
    rect metal3 [expr {$xg - 0.2}] [expr {min($y2, $yg) - 0.2}] [expr {$xg + 0.2}] [expr {max($y2, $yg) + 0.2}]
    rect via3 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
}
for {set i 0} {$i < $ncol} {incr i} {
    set x1 [expr {$i * $pitch + $dx1}]
    # M1's gate tap, up to the rfin strap (Metal5)
    rect metal1 [expr {$x1 + $xt1 - 0.195}] -0.15 [expr {$x1 + $xt1 + 0.15}] 0.15
    stack 1 5 [expr {$x1 + $xt1}] 0
    # M1's ring to M2's across the gap, at M1's right ring line
    rect metal1 [expr {$x1 + $pitch / 2.0 - 0.14}] $r1y [expr {$x1 + $pitch / 2.0 + 0.14}] [expr {$r1y + 0.51}]
}

# n1 bar: Metal2 between the rows, the extended row's first column's strip 0 to its last's last
# source strip (ng2 when ng2 is even, ng2 - 1 when odd), so every M2 source strip lands on it
set kl [expr {$ng2 - $ng2 % 2}]
rect metal2 [expr {$icl * $pitch - $ng2 * $s / 2.0 - 0.1}] [expr {$yn1 - 0.1}] \
    [expr {$icr * $pitch + ($kl - $ng2 / 2.0) * $s + 0.1}] [expr {$yn1 + 0.1}]

# src bus: Metal2+3, 3 um, under M1's lower ring; out bus: Metal2+3, 2 um, over M2's upper ring
# vdc (left) and vdcr (right) buses: the out bus's height and metals over M2c's cells, from 0.1 um
# beyond their inner drain strips out past the row's ends to Rdc2's heads (drawn below)
set xdl [expr {-$pitch + ($ng2 - 1 - $ng2 / 2.0) * $s + 0.2}]  ;# left bus's inner end
set xdr [expr {$ncol * $pitch + (1 - $ng2 / 2.0) * $s - 0.2}]  ;# right bus's inner end
set rsl [size lna_core XRdc2_l l]
set rhd [expr {$rsl / 2.0 + 0.2}]                               ;# rsil head from its centre (the generator's)
set yrd [expr {$yob + 1.0 + $rhd}]                              ;# Rdc2's centre: vdc head on the bus's middle
# Rdc2 without a guard ring: the kit's ring sits under EXTBlock's 0.31 um from pSD (EXTB.c) at
# these widths, and the substrate under it is the row's, tied by M2c's rings
lassign [place rsil XRdc2_l 0 $yrd [list w [size lna_core XRdc2_l w] l $rsl bar 0 guard 0]] hwl hhl
lassign [place rsil XRdc2_r 0 $yrd [list w [size lna_core XRdc2_r w] l [size lna_core XRdc2_r l] bar 0 guard 0]] hwr hhr
set xrl [expr {$xcl - 0.46 - 0.6 - $hwl}]                       ;# Rdc2 0.6 um beyond the cells' boxes
set xrr [expr {$xcr + 0.46 + 0.6 + $hwr}]
select cell XRdc2_l
move to [expr {$xrl - $hwl}]um [expr {$yrd - $hhl}]um
select cell XRdc2_r
move to [expr {$xrr - $hwr}]um [expr {$yrd - $hhr}]um
select clear
foreach {ya yb xa xb} [list [expr {$ysb - 3.0}] $ysb $xl $xr $yob [expr {$yob + 2.0}] $xl $xr \
        $yob [expr {$yob + 2.0}] [expr {$xrl - 0.3}] $xdl $yob [expr {$yob + 2.0}] $xdr [expr {$xrr + 0.3}]] {
    rect metal2 $xa $ya $xb $yb
    rect metal3 $xa $ya $xb $yb
    rect via2 [expr {$xa + 0.1}] [expr {$ya + 0.1}] [expr {$xb - 0.1}] [expr {$yb - 0.1}]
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
# the kit's 2.5 ohm RGO)
set xe1 [expr {($ncol - 1) * $pitch + $dx1 + $xt1 + 0.2}]
rect metal5 [expr {$hl - 0.15}] -0.5 $xe1 0.5
# M2's gate tracks from the block's left edge (their pins): vcas to the last M2a tap, vcash to the
# last M2b tap, vcasl on to the last M2c tap
set xpl [expr {$xrl - $hwl}]                                    ;# the block's left edge
foreach {net xe} [list vcas [expr {($ma0 + 2) * $pitch + $xt2 + 0.2}] vcash [expr {($ncol - 1) * $pitch + $xt2 + 0.2}] \
        vcasl [expr {$icr * $pitch + $xt2 + 0.2}]] {
    set yg [dict get $ytrk $net]
    rect metal4 $xpl [expr {$yg - $wtrk / 2.0}] $xe [expr {$yg + $wtrk / 2.0}]
}
# rfin: TopMetal1 landing for the pad's feed, at the strap's middle over a ring line
set xm [expr {($ncol - 1) * $pitch / 2.0 + $dx1}]
topvia $xm 0
rect metal6 [expr {$xm - 1.0}] -1.0 [expr {$xm + 1.0}] 1.0

# vss band: substrate tie along the row, links from the upper ring lines
set yv [expr {$yob + 2.5}]
rect psd $xcl $yv $xcr [expr {$yv + 0.3}]
rect psc [expr {$xcl + 0.07}] [expr {$yv + 0.07}] [expr {$xcr - 0.07}] [expr {$yv + 0.23}]
rect metal1 $xcl $yv $xcr [expr {$yv + 1.45}]
for {set i $icl} {$i <= $icr + 1} {incr i} {
    set x [expr {$xcl + ($i - $icl) * $pitch}]
    rect metal1 [expr {$x - 0.14}] $ro2 [expr {$x + 0.14}] [expr {$yv + 0.2}]
}

# MIMs above the band, each centred at (cx, yv + 2.1 + its Metal5 half-width): its bottom plate
# (Metal5) down to the band on a Metal2-5 stack across its width where the band runs; returns its
# centre height
proc mim {name cx} {
    set w [size lna_core $name w]
    set h [expr {$w / 2.0 + 0.6}]      ;# the generator's Metal5 half-width (MIM.c)
    set cy [expr {$::yv + 2.1 + $h}]
    place cap_cmim $name $cx $cy [list w $w l [size lna_core $name l]]
    set xa [expr {max($cx - $h, $::xcl)}]
    set xb [expr {min($cx + $h, $::xcr)}]
    rect metal5 $xa [expr {$::yv + 0.55}] $xb [expr {$::yv + 2.2}]
    foreach v {via1 via2 via3 via4} m {metal2 metal3 metal4 metal5} {
        rect $m $xa [expr {$::yv + 0.55}] $xb [expr {$::yv + 1.45}]
        rect $v [expr {$xa + 0.1}] [expr {$::yv + 0.65}] [expr {$xb - 0.1}] [expr {$::yv + 1.35}]
    }
    return $cy
}
# Link of width w from a MIM's top plate (centred at cx, cy) down to its net's gate track, as near
# x as the plate allows: TopMetal1 from 0.65 um under the track (TopVia1's enclosure, clear of the
# n1 bar) up onto the plate, a Metal5 bar along the track with a row of TopVia1 cuts, and a row of
# Via4 cuts into the track (Magic cuts both rows from one contact area each); returns its centre
proc gatelink {net cx cy w x} {
    set th [expr {[size lna_core XCvcas w] / 2.0 - 0.2}]   ;# the plate's TopMetal1 half-width
    set x [expr {min(max($x, $cx - $th + $w / 2.0), $cx + $th - $w / 2.0)}]
    set x [expr {round($x / 0.01) * 0.01}]
    set yg [dict get $::ytrk $net]
    set hw [expr {$w / 2.0}]
    rect metal6 [expr {$x - $hw}] [expr {$yg - 0.65}] [expr {$x + $hw}] [expr {$cy - 10.0}]
    rect metal5 [expr {$x - $hw + 0.25}] [expr {$yg - 0.41}] [expr {$x + $hw - 0.25}] [expr {$yg + 0.41}]
    rect via5 [expr {$x - $hw + 0.35}] [expr {$yg - 0.31}] [expr {$x + $hw - 0.35}] [expr {$yg + 0.31}]
    rect via4 [expr {$x - $hw + 0.35}] [expr {$yg - 0.1}] [expr {$x + $hw - 0.35}] [expr {$yg + 0.1}]
    return $x
}
# Place the MIMs in one row from the block's left edge (Rdc2_l's), 1 um apart: Cdc2_l and
# Cvcasl over the left-hand M2c cells, Cvcash_1 and Cvcash_2 over M2b's left part, Cvcas over
# M2b's and M2a's edge, Cvcash_3 and Cvcash_4 over M2b's right part. The row ends 3 um or more
# left of the M2 row's right ring line: thurn_core's vdd and vss drops from lna_decap pass
# between it and Cdc2_r
set xnext $xpl
set mimx [dict create]                  ;# name -> centre x
set mimy [dict create]                  ;# name -> centre height
foreach name {XCdc2_l XCvcasl XCvcash_1 XCvcash_2 XCvcas XCvcash_3 XCvcash_4} {
    set h [expr {[size lna_core $name w] / 2.0 + 0.6}]
    dict set mimx $name [expr {$xnext + $h}]
    dict set mimy $name [mim $name [expr {$xnext + $h}]]
    set xnext [expr {$xnext + 2 * $h + 1.0}]
}
if {$xnext - 1.0 > $xr - 3.0} { error "lna_core.tcl: the MIM row reaches [expr {$xnext - 1.0}] um, past [expr {$xr - 3.0}]" }
# Link each gate MIM down to its track, as near the middle tap of the cells it serves as its
# plate allows: Cvcash_1 M2b's columns 0-2, Cvcash_2 3-6, Cvcash_3 10-12, Cvcash_4 13-15 (each
# 6 um of TopMetal1), Cvcas M2a's middle column (6 um), Cvcasl the middle of M2c's 13 taps (3 um)
proc tap {i} { return [expr {$i * $::pitch + $::xt2}] }
set xvs {}
foreach {name net w x} [list XCvcash_1 vcash 6.0 [tap 1] XCvcash_2 vcash 6.0 [tap 4.5] \
        XCvcash_3 vcash 6.0 [tap 11] XCvcash_4 vcash 6.0 [tap 14] XCvcas vcas 6.0 [tap [expr {$ma0 + 1}]] \
        XCvcasl vcasl 3.0 [expr {([tap $icl] + [tap $icr]) / 2.0}]] {
    set xv [gatelink $net [dict get $mimx $name] [dict get $mimy $name] $w $x]
    if {$net eq "vcas"} { lappend xvs $xv }
}
# Place Cdc2_r over the right-hand M2c cells; link each Cdc2's top plate down to its vdc bus on
# a 3 um TopMetal1 link (two TopVias, a Metal3-5 stack each): M2c's signal current returns within
# the cells' width
set cxr [expr {($ncol + ($icr - $ncol) / 2.0) * $pitch}]
foreach cx [list [dict get $mimx XCdc2_l] $cxr] cy [list [dict get $mimy XCdc2_l] [mim XCdc2_r $cxr]] {
    rect metal6 [expr {$cx - 1.5}] [expr {$yob + 0.2}] [expr {$cx + 1.5}] $cy
    foreach d {-0.6 0.6} {
        topvia [expr {$cx + $d}] [expr {$yob + 1.0}]
        stack 3 5 [expr {$cx + $d}] [expr {$yob + 1.0}]
    }
}
# vdd: each Rdc2's far head up to a Metal4 rail across the block over the MIMs (y 25.75-26.75,
# where the top cell's vdd rail runs); the near head sits on its vdc bus
set ydd 26.25
foreach xh [list $xrl $xrr] {
    set yh [expr {$yrd + $rhd}]
    rect metal2 [expr {$xh - 0.2}] [expr {$yh - 0.2}] [expr {$xh + 0.2}] [expr {$yh + 0.2}]
    stack 2 4 $xh $yh
    rect metal4 [expr {$xh - 0.3}] [expr {$yh - 0.3}] [expr {$xh + 0.3}] [expr {$ydd + 0.5}]
}
rect metal4 [expr {$xrl - 0.3}] [expr {$ydd - 0.5}] [expr {$xrr + 0.3}] [expr {$ydd + 0.5}]

# Ports, on this cell's metal
pin rfin metal6 [expr {$xm - 0.5}] -0.5 [expr {$xm + 0.5}] 0.5
pin src  metal3 [expr {$xm - 1}] [expr {$ysb - 2.0}] [expr {$xm + 1}] [expr {$ysb - 1.0}]
pin out  metal3 [expr {$xm - 1}] [expr {$yob + 0.5}] [expr {$xm + 1}] [expr {$yob + 1.5}]
pin vb   metal2 [expr {$hr - 0.1}] [expr {$ry - 0.1}] [expr {$hr + 0.1}] [expr {$ry + 0.1}]
pin vcas metal6 [expr {[lindex $xvs 0] - 1}] [expr {[dict get $ytrk vcas] + 1.0}] [expr {[lindex $xvs 0] + 1}] [expr {[dict get $ytrk vcas] + 2.0}]
pin vss  metal1 [expr {$xm - 1}] [expr {$yv + 0.6}] [expr {$xm + 1}] [expr {$yv + 1.2}]
foreach net {vcash vcasl} {
    pin $net metal4 $xpl [expr {[dict get $ytrk $net] - $wtrk / 2.0}] [expr {$xpl + 0.6}] [expr {[dict get $ytrk $net] + $wtrk / 2.0}]
}
pin vdd  metal4 [expr {$xrl - 0.3}] [expr {$ydd - 0.5}] [expr {$xrl + 0.3}] [expr {$ydd + 0.5}]
pin mirror metal4 $xtrk [expr {$ybm - 0.2}] [expr {$xtrk + 0.6}] [expr {$ybm + 0.2}]
pin x      metal3 $xtrk [expr {$ytx - 0.15}] [expr {$xtrk + 0.6}] [expr {$ytx + 0.15}]
pin y      metal3 $xtrk [expr {$yty - 0.15}] [expr {$xtrk + 0.6}] [expr {$yty + 0.15}]
