# lna_core layout: M1, M2's three groups, the mirror's Mb and Mn, Riso, Rdc2 and the MIMs
# One row of M2 cells over M1's 16 columns, sharing ring sides: 7 M2b cells, M2a's 3 cells, M2a's
# and M2b's half cells side by side over one M1 column, 5 more M2b cells, each full cell straight
# above an M1 cell. The half pair is wider than a column by one cell's rings and guard (1.92 um
# beside 12 fingers' 6.12 um), so M1's last 5 columns sit that much right of its first 11. M2c's
# cells continue the M2 row outward, 7 left and 5 with its half cell right, over the same n1
# bar, their drains on a vdc bus of each side's own.
# Each source/drain strip has one via, at one end, so no riser runs beside another net's. Gate
# rings tapped to straps over the channels: Metal5 for rfin; Metal4 for M2's three gates, on
# three tracks over the M2 row's taps (vcasl, vcash, vcas from the bottom up).
# From the bottom up: Cfol, Riso, the mirror's Mb and Mn at M1's middle, src bus, M1, M2,
# out and vdc buses, vss tie band, one row of MIMs (from the left: Cdc2_l1 and Cvcasl over the
# left-hand M2c cells, Cvcash_1 and _2 over M2b's left part, Cvcas, Cvcash_3 and _4 over M2b's
# right part, each gate MIM linked down to its own track; Cdc2_r1 over the right-hand M2c cells),
# a vdd rail; Rdc2 at each end of the row. Under each side's M2c cells, below the src bus's
# height, a lower row of two of Cdc2's 1 pF MIMs (Cdc2_l2 and _l3, Cdc2_r2 and _r3) on a vss
# band of their own, each linked up to its side's vdc bus.
# Coordinates in um; M1's row centre is y = 0, M2b_01's centre x = 0.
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
# M2's groups from the schematic, in instance order: each group's full cells (ng2 fingers) and its
# half cell (ng2 / 2 fingers)
proc group {fmt} {
    set full {}
    set half {}
    for {set k 1} {![catch {size lna_core [format $fmt $k] ng} ng]} {incr k} {
        set inst [format $fmt $k]
        if {int($ng) == $::ng2} {
            lappend full $inst
        } elseif {2 * int($ng) == $::ng2} {
            lappend half $inst
        } else {
            error "lna_core.tcl: $inst is neither M2's cell nor its half cell"
        }
    }
    return [list $full $half]
}
lassign [group XM2a_%d] m2a m2ah
lassign [group XM2b_%02d] m2b m2bh
lassign [group XM2c_%02d] m2c m2ch
if {$ncol != 16 || [llength $m2a] != 3 || [llength $m2b] != 12 || [llength $m2c] != 12 ||
        [llength $m2ah] != 1 || [llength $m2bh] != 1 || [llength $m2ch] != 1} {
    error "lna_core.tcl draws 16 M1 columns, M2a's 3 cells and M2b's 12, M2c's 12, each group with a half cell"
}
# M2's row from the left, each cell as {instance gate drain}: M2c's first ncl cells (drains on vdc);
# over M1, M2b's first ma0 cells, M2a's cells and its half cell, M2b's half cell and its other
# cells; M2c's other cells and its half cell (drains on vdcr). M2a and the half pair sit over M1's
# columns 7 to 10, so that 7 M1 columns feed the 7 left-hand M2c cells at low gain and 5.5 the
# right-hand 5.5
set ma0 7                               ;# M2b's cells left of M2a
set ncl 7                               ;# M2c's cells left of the row
set row {}
foreach inst [lrange $m2c 0 [expr {$ncl - 1}]] { lappend row [list $inst vcasl vdc] }
foreach inst [lrange $m2b 0 [expr {$ma0 - 1}]] { lappend row [list $inst vcash out] }
foreach inst [concat $m2a $m2ah] { lappend row [list $inst vcas out] }
foreach inst [concat $m2bh [lrange $m2b $ma0 end]] { lappend row [list $inst vcash out] }
foreach inst [concat [lrange $m2c $ncl end] $m2ch] { lappend row [list $inst vcasl vdcr] }
set nover [expr {[llength $m2a] + [llength $m2b] + 2}]   ;# M2's cells over M1
# Check M2's width in either mode: M2a with M2b (high gain), M2a with M2c (low gain), 16 cells each
foreach other [list [concat $m2b $m2bh] [concat $m2c $m2ch]] {
    set nf 0
    foreach inst [concat $m2a $m2ah $other] { incr nf [expr {int([size lna_core $inst ng])}] }
    if {$nf != $ncol * $ng2} { error "lna_core.tcl: M2 conducts $nf fingers in one mode, not $ncol x $ng2" }
}
foreach inst [concat XM1_01 $m2a $m2ah $m2b $m2bh $m2c $m2ch] {
    set ng [expr {int([size lna_core $inst ng])}]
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
# An M2 cell's tap, by its fingers
proc tap {inst} { return [expr {[cx $inst] + [dict get $::m2ng $inst] * $::s / 2.0 + 0.525}] }

# Devices, sized from cells/lna_core.spice; no generator vias (no Metal2 on gate rows or strips)
proc mos {inst guard} {
    set ng [expr {int([size lna_core $inst ng])}]
    return [concat [list w [expr {[size lna_core $inst w] / $ng}] l [size lna_core $inst l] nf $ng \
        viagate 0 viasrc 0 viadrn 0] $guard]
}
# Place M1's first column and M2b_01 over it at the origin, then M2b_01 up once the cells'
# heights are known
lassign [place sg13_lv_rfnmos XM1_01 $dx1 0 [mos XM1_01 [list set_x_to_guard $g1x set_y_to_guard $g1y]]] hw1 hh1
set m20 [lindex $row $ncl 0]
lassign [place sg13_lv_rfnmos $m20 0 0 [mos $m20 [list set_x_to_guard $g2x]]] hw2 hh2
if {abs($hw1 - $hw2) > 0.001} { error "lna_core.tcl: M1's and M2's cells differ in width" }
set pitch [expr {2 * ($hw2 - 0.46)}]    ;# a column: a full cell's ring line to ring line
set r1y [expr {$hh1 - 0.46}]            ;# M1's ring lines above and below
set y2  [expr {$r1y + 0.51 + $hh2 - 0.46}] ;# M2's lower ring 0.21 um (Act.b) over M1's
set ro2 [expr {$y2 + $hh2 - 0.46}]      ;# M2's upper ring line
select cell $m20
move to [expr {-$hw2}]um [expr {$y2 - $hh2}]um
select clear
# A cell's half width between ring lines, by its fingers
proc ringhalf {ng} { return [expr {$::pitch / 2.0 + ($ng - $::ng2) * $::s / 2.0}] }
# Set M2's cells side by side from M2b_01 outward: each cell's centre and fingers by instance
set m2x [dict create]
set m2ng [dict create]
foreach cell $row { dict set m2ng [lindex $cell 0] [expr {int([size lna_core [lindex $cell 0] ng])}] }
dict set m2x $m20 0.0
for {set i [expr {$ncl + 1}]} {$i < [llength $row]} {incr i} {
    set a [lindex $row [expr {$i - 1}] 0]
    set b [lindex $row $i 0]
    dict set m2x $b [expr {[dict get $m2x $a] + [ringhalf [dict get $m2ng $a]] + [ringhalf [dict get $m2ng $b]]}]
}
for {set i [expr {$ncl - 1}]} {$i >= 0} {incr i -1} {
    set a [lindex $row [expr {$i + 1}] 0]
    set b [lindex $row $i 0]
    dict set m2x $b [expr {[dict get $m2x $a] - [ringhalf [dict get $m2ng $a]] - [ringhalf [dict get $m2ng $b]]}]
}
proc cx {inst} { return [dict get $::m2x $inst] }
proc ringl {inst} { return [expr {[cx $inst] - [ringhalf [dict get $::m2ng $inst]]}] }
proc ringr {inst} { return [expr {[cx $inst] + [ringhalf [dict get $::m2ng $inst]]}] }
# Find M1's columns: one under each full cell over M1, and one under the half pair from its left
# ring line, sharing the ring side of the column before (its drain strips then sit under M2a's
# half cell's source strips, bar one); m1x lists the columns' centres
set m1x {}
foreach cell [lrange $row $ncl [expr {$ncl + $nover - 1}]] {
    set inst [lindex $cell 0]
    if {[dict get $m2ng $inst] == $ng2} {
        lappend m1x [cx $inst]
    } elseif {$inst in $m2ah} {
        lappend m1x [expr {[ringl $inst] + $pitch / 2.0}]
    }
}
if {[llength $m1x] != $ncol} { error "lna_core.tcl: [llength $m1x] M1 columns under M2's row, not $ncol" }
# Place the other cells at their own spots: M1's at its columns, M2's at its row's height
for {set i 1} {$i < $ncol} {incr i} {
    set n [format XM1_%02d [expr {$i + 1}]]
    place sg13_lv_rfnmos $n [expr {[lindex $m1x $i] + $dx1}] 0 [mos $n [list set_x_to_guard $g1x set_y_to_guard $g1y]]
}
foreach cell $row {
    set inst [lindex $cell 0]
    if {$inst ne $m20} { place sg13_lv_rfnmos $inst [cx $inst] $y2 [mos $inst [list set_x_to_guard $g2x]] }
}
set xl [ringl $m20]                     ;# the outer ring lines of M2's cells over M1
set xr [ringr [lindex $row [expr {$ncl + $nover - 1}] 0]]
set ysb [expr {-$r1y - 0.15}]          ;# src bus top, at M1's lower ring
set yob [expr {$ro2 + 0.15}]           ;# out bus bottom, at M2's upper ring
set yn1 [expr {$r1y + 0.255}]          ;# n1 bar, between the rows' rings
set xcl [ringl [lindex $row 0 0]]       ;# the extended M2 row's outer ring lines
set xcr [ringr [lindex $row end 0]]
# M2's gate tracks (Metal4, 0.3 um at the least space, 0.21 um), centre heights: vcasl under the
# taps, vcash at them, vcas over. Packed about the taps, the tracks keep 0.7 um from the out bus
# above and the n1 bar below (0.24 um at 0.4 um tracks 0.8 um apart), and the one nearest the out
# bus, vcas, runs only to M2a's last tap: out's coupling to M2's gates fell from 26.8 to 22.7 fF
# and n1's from 45.4 to 44.4 fF (make layout, lna_core's extraction, against 0.4 um tracks at
# -0.8, 0 and +0.8 um)
set wtrk 0.3
set ytrk [dict create vcasl [expr {$y2 - $wtrk - 0.21}] vcash $y2 vcas [expr {$y2 + $wtrk + 0.21}]]

# Record M2's source strips (even k) by place, in 5 nm steps
set m2src [dict create]
foreach cell $row {
    set ng [dict get $m2ng [lindex $cell 0]]
    for {set k 0} {$k <= $ng} {incr k 2} {
        dict set m2src [expr {round(([cx [lindex $cell 0]] + ($k - $ng / 2.0) * $s) / 0.005)}] 1
    }
}
foreach x $m1x {
    set x1 [expr {$x + $dx1}]
    # M1: strip j; even j (sources) down to the src bus, odd j (drains) up into the M2 source strip
    # over it (j+o of a full cell), or, where none is (under the half pair's ring), onto the n1 bar
    for {set j 0} {$j <= $ng1} {incr j} {
        set sx [expr {$x1 + ($j - $ng1 / 2.0) * $s}]
        if {$j % 2 == 0} {
            rect via1 [expr {$sx - 0.1}] [expr {-$hs + 0.05}] [expr {$sx + 0.1}] [expr {-$hs + 0.25}]
            rect metal2 [expr {$sx - 0.1}] $ysb [expr {$sx + 0.1}] [expr {-$hs + 0.3}]
        } else {
            set yt [expr {[dict exists $m2src [expr {round($sx / 0.005)}]] ? $y2 - $hs + 0.3 : $yn1 + 0.1}]
            rect via1 [expr {$sx - 0.1}] [expr {$hs - 0.25}] [expr {$sx + 0.1}] [expr {$hs - 0.05}]
            rect metal2 [expr {$sx - 0.1}] [expr {$hs - 0.3}] [expr {$sx + 0.1}] $yt
        }
    }
}
# M2's cells, M2c's included: strip k; even k (sources) down to the n1 bar at least, odd k (drains)
# up to the out bus or to their side's vdc bus, at the same height
foreach cell $row {
    lassign $cell inst gate
    set x [cx $inst]
    set ng [dict get $m2ng $inst]
    for {set k 0} {$k <= $ng} {incr k} {
        set sx [expr {$x + ($k - $ng / 2.0) * $s}]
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
    set xg [tap $inst]
    set yg [dict get $ytrk $gate]
    rect metal1 [expr {$xg - 0.195}] [expr {$y2 - 0.15}] [expr {$xg + 0.15}] [expr {$y2 + 0.15}]
    stack 1 3 $xg $y2
    rect metal3 [expr {$xg - 0.2}] [expr {min($y2, $yg) - 0.2}] [expr {$xg + 0.2}] [expr {max($y2, $yg) + 0.2}]
    rect via3 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
}
foreach x $m1x {
    set x1 [expr {$x + $dx1}]
    # M1's gate tap, up to the rfin strap (Metal5)
    rect metal1 [expr {$x1 + $xt1 - 0.195}] -0.15 [expr {$x1 + $xt1 + 0.15}] 0.15
    stack 1 5 [expr {$x1 + $xt1}] 0
    # M1's ring to M2's across the gap, at M1's right ring line
    rect metal1 [expr {$x1 + $pitch / 2.0 - 0.14}] $r1y [expr {$x1 + $pitch / 2.0 + 0.14}] [expr {$r1y + 0.51}]
}

# n1 bar: Metal2 between the rows, the extended row's first cell's strip 0 to its last cell's last
# source strip (ng when ng is even, ng - 1 when odd), so every M2 source strip lands on it
set i0 [lindex $row 0 0]
set ie [lindex $row end 0]
set nge [dict get $m2ng $ie]
rect metal2 [expr {[cx $i0] - [dict get $m2ng $i0] * $s / 2.0 - 0.1}] [expr {$yn1 - 0.1}] \
    [expr {[cx $ie] + ($nge - $nge % 2 - $nge / 2.0) * $s + 0.1}] [expr {$yn1 + 0.1}]

# src bus: Metal2+3, 3 um, under M1's lower ring; out bus: Metal2+3, 2 um, over M2's upper ring
# vdc (left) and vdcr (right) buses: the out bus's height and metals over M2c's cells, from 0.1 um
# beyond their inner drain strips out past the row's ends to Rdc2's heads (drawn below)
set il [lindex $row [expr {$ncl - 1}] 0]                        ;# M2c's inner cells, left and right
set ir [lindex $row [expr {$ncl + $nover}] 0]
set xdl [expr {[cx $il] + ([dict get $m2ng $il] / 2.0 - 1) * $s + 0.2}]  ;# left bus's inner end
set xdr [expr {[cx $ir] + (1 - [dict get $m2ng $ir] / 2.0) * $s - 0.2}]  ;# right bus's inner end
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

# The mirror's Mb and Mn under the src bus at M1's middle, M1's cell type and finger: one cell
# S S x S x S x S x S S (end fingers dummies on src) and one S S y S y y (dummies on src and y),
# sources up into the bus, drains down to Metal3 tracks (x, y), gates on a Metal4 track (mirror)
# Take M1's middle: the ring line between its columns 7 and 8, 8 of its 16 columns each side
set xm [expr {([lindex $m1x [expr {$ncol / 2 - 1}]] + [lindex $m1x [expr {$ncol / 2}]]) / 2.0 + $dx1}]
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
set m1rings {}
foreach x $m1x {
    foreach d {-0.5 0.5} { lappend m1rings [expr {round(($x + $dx1 + $d * $pitch) / 0.005) * 0.005}] }
}
foreach x [lsort -unique -real $m1rings] {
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
set xe1 [expr {[lindex $m1x end] + $dx1 + $xt1 + 0.2}]
rect metal5 [expr {$hl - 0.15}] -0.5 $xe1 0.5
# M2's gate tracks from the block's left edge (their pins) to their last taps: vcas to M2a's half
# cell's, vcash to the last M2b cell's, vcasl on to M2c's half cell's at the row's right end
set xpl [expr {$xrl - $hwl}]                                    ;# the block's left edge
set xend [dict create]
foreach cell $row {
    lassign $cell inst gate
    if {![dict exists $xend $gate] || [tap $inst] > [dict get $xend $gate]} { dict set xend $gate [tap $inst] }
}
foreach net {vcas vcash vcasl} {
    set yg [dict get $ytrk $net]
    rect metal4 $xpl [expr {$yg - $wtrk / 2.0}] [expr {[dict get $xend $net] + 0.2}] [expr {$yg + $wtrk / 2.0}]
}
# rfin: TopMetal1 landing for the pad's feed, at the strap's middle over M1's middle ring line
topvia $xm 0
rect metal6 [expr {$xm - 1.0}] -1.0 [expr {$xm + 1.0}] 1.0

# vss band: substrate tie along the row, links from the upper ring lines
set yv [expr {$yob + 2.5}]
rect psd $xcl $yv $xcr [expr {$yv + 0.3}]
rect psc [expr {$xcl + 0.07}] [expr {$yv + 0.07}] [expr {$xcr - 0.07}] [expr {$yv + 0.23}]
rect metal1 $xcl $yv $xcr [expr {$yv + 1.45}]
set m2rings [list $xcl]                 ;# M2's ring lines, the row's left end to its right end
foreach cell $row { lappend m2rings [ringr [lindex $cell 0]] }
foreach x $m2rings {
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
# Place the MIMs in one row from the block's left edge (Rdc2_l's), 1 um apart: Cdc2_l1 and
# Cvcasl over the left-hand M2c cells, Cvcash_1 and Cvcash_2 over M2b's left part, Cvcas over
# M2b's and M2a's edge, Cvcash_3 and Cvcash_4 over M2b's right part. The row ends 3 um or more
# left of the M2 row's right ring line: thurn_core's vdd and vss drops from lna_decap pass
# between it and Cdc2_r1
set xnext $xpl
set mimx [dict create]                  ;# name -> centre x
set mimy [dict create]                  ;# name -> centre height
foreach name {XCdc2_l1 XCvcasl XCvcash_1 XCvcash_2 XCvcas XCvcash_3 XCvcash_4} {
    set h [expr {[size lna_core $name w] / 2.0 + 0.6}]
    dict set mimx $name [expr {$xnext + $h}]
    dict set mimy $name [mim $name [expr {$xnext + $h}]]
    set xnext [expr {$xnext + 2 * $h + 1.0}]
}
if {$xnext - 1.0 > $xr - 3.0} { error "lna_core.tcl: the MIM row reaches [expr {$xnext - 1.0}] um, past [expr {$xr - 3.0}]" }
# Link each gate MIM down to its track, as near the middle tap of the cells it serves as its
# plate allows: Cvcash_1 M2b_01 to _03, Cvcash_2 _04 to _07, Cvcash_3 M2b's half cell, _08 and
# _09, Cvcash_4 _10 to _12 (each 6 um of TopMetal1), Cvcas M2a's middle cell (6 um), Cvcasl the
# middle of M2c's taps (3 um)
set xvs {}
set links {}                            ;# TopMetal1 links at the buses' height, as {x width}
foreach {name net w x} [list XCvcash_1 vcash 6.0 [tap XM2b_02] XCvcash_2 vcash 6.0 [expr {([tap XM2b_05] + [tap XM2b_06]) / 2.0}] \
        XCvcash_3 vcash 6.0 [tap XM2b_08] XCvcash_4 vcash 6.0 [tap XM2b_11] XCvcas vcas 6.0 [tap XM2a_2] \
        XCvcasl vcasl 3.0 [expr {([tap [lindex $row 0 0]] + [tap [lindex $row end 0]]) / 2.0}]] {
    set xv [gatelink $net [dict get $mimx $name] [dict get $mimy $name] $w $x]
    if {$net eq "vcas"} { lappend xvs $xv }
    lappend links [list $xv $w]
}
# Link of 3 um from a Cdc2 MIM's top plate at (x, cy) to its vdc bus: TopMetal1 from the plate to
# the bus, two TopVias on it, a Metal3-5 stack each; M2c's signal current returns within the
# cells' width
proc cdclink {x cy} {
    rect metal6 [expr {$x - 1.5}] [expr {min($cy, $::yob + 0.2)}] [expr {$x + 1.5}] [expr {max($cy, $::yob + 1.8)}]
    foreach d {-0.6 0.6} {
        topvia [expr {$x + $d}] [expr {$::yob + 1.0}]
        stack 3 5 [expr {$x + $d}] [expr {$::yob + 1.0}]
    }
    lappend ::links [list $x 3.0]
}
# Place Cdc2_r1 over the right-hand M2c cells; link it and Cdc2_l1 down to their vdc buses
set cxr [expr {($xr + $xcr) / 2.0}]
cdclink [dict get $mimx XCdc2_l1] [dict get $mimy XCdc2_l1]
cdclink $cxr [mim XCdc2_r1 $cxr]

# Cdc2's lower row: two of its 1 pF MIMs a side under that side's M2c cells, their Metal5 tops at
# ylt, 0.5 um under the src bus (clear of M1's row and its bus, and in thurn_core of lna_load, which
# sits right of the right-hand M2c cells at the row's height). The left pair ends 0.75 um left of
# Riso's head (its Metal5 riser to the rfin strap), the right pair at the block's right edge
# (Rdc2_r's). Over each pair, within its side's M2c cells, a vss band (Metal1 from ylb, a
# substrate tie along its top) with Metal1 links up to the cells' lower ring lines; each MIM's
# bottom plate (Metal5) up to the band on a Metal2-5 stack across its width, as the upper row's
set ylt [expr {$ysb - 3.5}]
set ylb [expr {$ylt + 0.65}]
proc lowmim {name cx xa xb} {
    set w [size lna_core $name w]
    set h [expr {$w / 2.0 + 0.6}]      ;# the generator's Metal5 half-width (MIM.c)
    set cy [expr {$::ylt - $h}]
    place cap_cmim $name $cx $cy [list w $w l [size lna_core $name l]]
    set xa [expr {max($cx - $h, $xa)}]
    set xb [expr {min($cx + $h, $xb)}]
    rect metal5 $xa [expr {$::ylt - 0.1}] $xb [expr {$::ylb + 0.9}]
    foreach v {via1 via2 via3 via4} m {metal2 metal3 metal4 metal5} {
        rect $m $xa $::ylb $xb [expr {$::ylb + 0.9}]
        rect $v [expr {$xa + 0.1}] [expr {$::ylb + 0.1}] [expr {$xb - 0.1}] [expr {$::ylb + 0.8}]
    }
    return $cy
}
# A lower link's place: over the middle of the M2c cells above its MIM (xa to xb), moved aside
# where it would come within 1.64 um (TopMetal1's space) of another link, to the nearer side
proc lowlinkx {xa xb} {
    set x [expr {round(($xa + $xb) / 2.0 / 0.01) * 0.01}]
    foreach link $::links {
        lassign $link xo wo
        set d [expr {1.5 + $wo / 2.0 + 1.64}]
        if {abs($x - $xo) < $d} { set x [expr {$x < $xo ? $xo - $d : $xo + $d}] }
    }
    foreach link $::links {
        lassign $link xo wo
        if {abs($x - $xo) < 1.5 + $wo / 2.0 + 1.64 - 0.001} { error "lna_core.tcl: no room for a lower Cdc2 link near $x" }
    }
    return [expr {round($x / 0.01) * 0.01}]
}
set xpr [expr {$xrr + $hwr}]            ;# the block's right edge
foreach {xe xa xb first second} [list [expr {$hl - 0.75}] $xcl [expr {$hl - 0.75}] XCdc2_l2 XCdc2_l3 \
        $xpr [expr {$xr + 0.6}] $xcr XCdc2_r2 XCdc2_r3] {
    # Place the pair from its right end xe, the second MIM there and the first 1 um left of it;
    # its band from xa to xb
    set h2 [expr {[size lna_core $second w] / 2.0 + 0.6}]
    set h1 [expr {[size lna_core $first w] / 2.0 + 0.6}]
    set c2 [expr {$xe - $h2}]
    set c1 [expr {$c2 - $h2 - 1.0 - $h1}]
    set ba [expr {max($xa, $c1 - $h1)}]  ;# the band's ends
    set bb [expr {min($xb, $xe)}]
    rect psd $ba [expr {$ylb + 1.15}] $bb [expr {$ylb + 1.45}]
    rect psc [expr {$ba + 0.07}] [expr {$ylb + 1.22}] [expr {$bb - 0.07}] [expr {$ylb + 1.38}]
    rect metal1 $ba $ylb $bb [expr {$ylb + 1.45}]
    foreach x $m2rings {
        if {$x - 0.14 < $ba || $x + 0.14 > $bb} continue
        rect metal1 [expr {$x - 0.14}] [expr {$ylb + 1.25}] [expr {$x + 0.14}] [expr {$r1y + 0.51}]
    }
    foreach n [list $first $second] c [list $c1 $c2] h [list $h1 $h2] {
        set cy [lowmim $n $c $ba $bb]
        set x [lowlinkx [expr {max($c - $h, $ba)}] [expr {min($c + $h, $bb)}]]
        if {abs($x - $c) > $h - 0.8 - 1.5} { error "lna_core.tcl: $n's link at $x leaves its plate" }
        cdclink $x $cy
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
