# lna_core layout: M1, M2, Riso and Cvcas
# One row of 16 columns, each an M2 cell (9 fingers) straight above an M1 cell (6 fingers), so
# that M1's three drain strips rise on Metal3 into M2's source strips (n1 is ~2.4 um of Metal3).
# From the bottom up: Riso; the src bus (Metal3+4) that M1's source strips drop into; M1's gate
# strap (Metal4+5, rfin, a TopMetal1 pad at its middle) on the M1 cells' lower gate contacts;
# the n1 bar; M2's gate strap (Metal4+5, vcas) on the M2 cells' upper gate contacts; the out bus
# (Metal3); a substrate-tie band (vss); the two Cvcas MIMs, bottom plates to the band, top
# plates on TopMetal1 links down to the vcas strap. Every RF cell has its own guard ring
# (substrate ties, LU.b).
# Coordinates in um; M1's row centre is y = 0, column i's M2 centre x = i * pitch.
load lna_core -silent
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# Places gencell NAME of GEN centred at (cx, cy); rot turns it by degrees first.
proc place {gen name cx cy params {rot 0}} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    if {$rot != 0} { rotate $rot }
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}]um [expr {$cy - ($y2 - $y1) / 2.0}]um
    select clear
}
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# The straps below are drawn for the generator's 1 um fingers of 0.13 um (strips 0.51 um apart,
# strip and gate-strip heights); the finger counts and the number of columns come from the
# schematic.
set ncol 0
while {![catch {size lna_core [format XM1_%02d [expr {$ncol + 1}]] ng}]} { incr ncol }
set ng1 [expr {int([size lna_core XM1_01 ng])}]
set ng2 [expr {int([size lna_core XM2_01 ng])}]
foreach inst {XM1_01 XM2_01} ng [list $ng1 $ng2] {
    if {[size lna_core $inst w] / $ng != 1.0 || [size lna_core $inst l] != 0.13} {
        error "lna_core.tcl draws fingers of 1 um by 0.13 um; $inst differs"
    }
}
set pitch [expr {2 * ($ng2 * 0.255 + 0.77)}]   ;# M2 cells share their guard rings' sides
set y2    2.7      ;# M2 row centre: the two guard rings 0.21 um apart (Act.b)
set dx1   [expr {($ng1 - $ng2) * 0.255 + 0.51}] ;# M1 from its column: its strip j on M2's j+1
set xl    -3.6     ;# left end of the buses
set xr    [expr {($ncol - 1) * $pitch + 3.6}]

# Devices: sizes from cells/lna_core.spice.
for {set i 0} {$i < $ncol} {incr i} {
    set x [expr {$i * $pitch}]
    set n [format %02d [expr {$i + 1}]]
    foreach m {M1 M2} cx [list [expr {$x + $dx1}] $x] cy [list 0 $y2] {
        set inst X${m}_$n
        set ng [expr {int([size lna_core $inst ng])}]
        place sg13_lv_rfnmos $inst $cx $cy [list w [expr {[size lna_core $inst w] / $ng}] \
            l [size lna_core $inst l] nf $ng]
    }
}

for {set i 0} {$i < $ncol} {incr i} {
    set x [expr {$i * $pitch}]
    set x1 [expr {$x + $dx1}]
    # M1: strips j = 0..ng1, 0.51 um apart; even j to src (down), odd j to n1 (up).
    for {set j 0} {$j <= $ng1} {incr j} {
        set sx [expr {$x1 - $ng1 * 0.255 + 0.51 * $j}]
        rect via2 [expr {$sx - 0.1}] -0.305 [expr {$sx + 0.1}] 0.305
        if {$j % 2 == 0} {
            rect metal3 [expr {$sx - 0.1}] -1.7 [expr {$sx + 0.1}] 0.355
        } else {
            rect metal3 [expr {$sx - 0.1}] -0.355 [expr {$sx + 0.1}] [expr {$y2 + 0.355}]
        }
        if {$j == 2 * ($ng1 / 4) + 1} {
            # the cell's gate contact, under its middle drain strip, up to the gate strap
            rect metal3 [expr {$sx - 0.19}] -1.05 [expr {$sx + 0.19}] -0.58
            rect via2 [expr {$sx - 0.1}] -0.82 [expr {$sx + 0.1}] -0.62
            rect via3 [expr {$sx - 0.1}] -1.0 [expr {$sx + 0.1}] -0.8
        }
    }
    # M2: strips k = 0..ng2, 0.51 um apart; even k from n1 (down), odd k to out (up).
    for {set k 0} {$k <= $ng2} {incr k} {
        set sx [expr {$x - $ng2 * 0.255 + 0.51 * $k}]
        rect via2 [expr {$sx - 0.1}] [expr {$y2 - 0.305}] [expr {$sx + 0.1}] [expr {$y2 + 0.305}]
        if {$k % 2 == 0} {
            rect metal3 [expr {$sx - 0.1}] 1.25 [expr {$sx + 0.1}] [expr {$y2 + 0.355}]
            if {$k == 2 || $k == $ng2 - 3} {
                # gate contacts above two source strips, on the upper gate strip
                rect metal3 [expr {$sx - 0.19}] [expr {$y2 + 0.58}] [expr {$sx + 0.19}] [expr {$y2 + 1.05}]
                rect via2 [expr {$sx - 0.1}] [expr {$y2 + 0.62}] [expr {$sx + 0.1}] [expr {$y2 + 0.82}]
                rect via3 [expr {$sx - 0.1}] [expr {$y2 + 0.8}] [expr {$sx + 0.1}] [expr {$y2 + 1.0}]
            }
        } else {
            rect metal3 [expr {$sx - 0.1}] [expr {$y2 - 0.355}] [expr {$sx + 0.1}] [expr {$y2 + 1.7}]
        }
    }
    # Guard rings to the vss band: M1 cell's ring to M2 cell's, M2 cell's to the band, and
    # Riso's ring up to four M1 cells' rings; 0.28 um wide, under the wide-line width of 0.3 um
    # (the rings sit 0.185 um from the gate rings).
    rect metal1 [expr {$x1 - 0.14}] 1.1 [expr {$x1 + 0.14}] 1.6
    rect metal1 [expr {$x - 0.14}] [expr {$y2 + 1.1}] [expr {$x + 0.14}] 7.1
    if {$i in {0 4 9 13}} { rect metal1 [expr {$x1 - 0.14}] -6.2 [expr {$x1 + 0.14}] -1.1 }
}

# n1 bar: joins every column's n1 (one net), 0.2 um of Metal3 between the guard rings.
rect metal3 [expr {-$ng2 * 0.255 - 0.1}] 1.25 [expr {($ncol - 1) * $pitch + $ng2 * 0.255 - 0.41}] 1.45

# src bus: Metal3 (4 um) and Metal4 (3.1 um, 1.3 um clear of the gate strap), under the M1 row.
rect metal3 $xl -5.7 $xr -1.7
rect metal4 $xl -5.7 $xr -2.6
rect via3 [expr {$xl + 0.1}] -5.6 [expr {$xr - 0.1}] -2.7

# Gate straps: Metal4 and Metal5, joined along their length, over the gate contacts.
proc topvia {x y} { rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}] }
set xg1 -5.3
set xm [expr {($ncol - 1) * $pitch / 2.0}]
foreach {net ys yt x1 x2} [list rfin -1.3 -0.45 $xg1 [expr {$xr - 0.6}] \
                               vcas [expr {$y2 + 0.45}] [expr {$y2 + 1.3}] $xl $xr] {
    rect metal4 $x1 $ys $x2 $yt
    rect metal5 $x1 $ys $x2 $yt
    rect via4 [expr {$x1 + 0.1}] [expr {$ys + 0.05}] [expr {$x2 - 0.1}] [expr {$yt - 0.05}]
    set yc($net) [expr {($ys + $yt) / 2.0}]
}
# rfin: a TopMetal1 pad at the strap's middle, where the pad's feed lands.
topvia $xm $yc(rfin)
rect metal6 [expr {$xm - 1.5}] [expr {$yc(rfin) - 0.9}] [expr {$xm + 1.5}] [expr {$yc(rfin) + 0.9}]

# out bus: Metal3, 2 um, above the M2 row.
rect metal3 $xl [expr {$y2 + 1.7}] $xr [expr {$y2 + 3.7}]

# vss band: a substrate tie along the row, with the guard-ring links and the MIMs' plates on it.
rect psd $xl 6.9 $xr 7.2
rect psc [expr {$xl + 0.07}] 6.97 [expr {$xr - 0.07}] 7.13
rect metal1 $xl 6.9 $xr 8.35

# Riso: the rppd bar under the src bus; its left head climbs on Metal4 to the gate strap.
set rw [size lna_core XRiso w]
set rl [size lna_core XRiso l]
set ry -7.0
set rhead [expr {$rl / 2.0 + 0.24}]    ;# head centre from the bar's centre (the generator's)
set rx [expr {$xg1 + 0.3 + $rhead}]
place rppd XRiso $rx $ry [list w $rw l $rl bar 0] 90
set hl [expr {$rx - $rhead}]
set hr [expr {$rx + $rhead}]
foreach h [list $hl $hr] {
    rect metal2 [expr {$h - 0.2}] [expr {$ry - 0.2}] [expr {$h + 0.2}] [expr {$ry + 0.2}]
}
rect metal3 [expr {$hl - 0.2}] [expr {$ry - 0.2}] [expr {$hl + 0.2}] [expr {$ry + 0.2}]
rect via2 [expr {$hl - 0.1}] [expr {$ry - 0.1}] [expr {$hl + 0.1}] [expr {$ry + 0.1}]
rect via3 [expr {$hl - 0.1}] [expr {$ry - 0.1}] [expr {$hl + 0.1}] [expr {$ry + 0.1}]
rect metal4 [expr {$hl - 0.3}] [expr {$ry - 0.3}] [expr {$hl + 0.3}] -0.45

# Cvcas: two MIMs above the band; bottom plates (Metal5) down to the band, tops on vcas.
set cw [size lna_core XCvcas_1 w]
set mh [expr {$cw / 2.0 + 0.6}]        ;# the generator's Metal5 half-width (MIM.c)
set my [expr {9.0 + $mh}]
set mx1 [expr {$xl + 0.3 + $mh}]
set mx2 [expr {$mx1 + 2 * $mh + 1.0}]
place cap_cmim XCvcas_1 $mx1 $my [list w $cw l [size lna_core XCvcas_1 l]]
place cap_cmim XCvcas_2 $mx2 $my [list w [size lna_core XCvcas_2 w] l [size lna_core XCvcas_2 l]]
set bx1 [expr {$mx1 - $mh}]
set bx2 [expr {$mx2 + $mh}]
rect metal5 $bx1 7.45 $bx2 9.1
foreach v {via1 via2 via3 via4} m {metal2 metal3 metal4 metal5} {
    rect $m $bx1 7.45 $bx2 8.35
    rect $v [expr {$bx1 + 0.1}] 7.55 [expr {$bx2 - 0.1}] 8.25
}
# vcas: a 20 um TopMetal1 link from the strap up to each top plate.
foreach mx [list $mx1 $mx2] {
    rect metal6 [expr {$mx - 10.0}] [expr {$yc(vcas) - 0.9}] [expr {$mx + 10.0}] [expr {$my - 10.0}]
    for {set v -9.0} {$v <= 9.0} {set v [expr {$v + 2.0}]} { topvia [expr {$mx + $v}] $yc(vcas) }
}

# Ports, on metal of this cell.
pin rfin metal6 [expr {$xm - 1}] [expr {$yc(rfin) - 0.5}] [expr {$xm + 1}] [expr {$yc(rfin) + 0.5}]
pin src  metal3 [expr {$xm - 1}] -4.5 [expr {$xm + 1}] -3.0
pin out  metal3 [expr {$xm - 1}] [expr {$y2 + 2.3}] [expr {$xm + 1}] [expr {$y2 + 3.1}]
pin vb   metal2 [expr {$hr - 0.1}] [expr {$ry - 0.1}] [expr {$hr + 0.1}] [expr {$ry + 0.1}]
pin vcas metal6 [expr {$mx1 - 1}] [expr {$yc(vcas) + 1.0}] [expr {$mx1 + 1}] [expr {$yc(vcas) + 2.0}]
pin vss  metal1 [expr {$xm - 1}] 7.6 [expr {$xm + 1}] 8.2
