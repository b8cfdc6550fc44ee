# lna_load layout: tank capacitor Ct and damping resistor Rp
# Ct (MIM) with Rp (rppd, upright) on its right: top plate (out) to Rp's upper head, bottom
# plate (vdd) to its lower head; Rp's guard ring is vss. Coordinates in um, origin at Ct's centre.
load lna_load -silent
snap internal

# Via stack Metal2 to Metal5 at (x, y), pads on Metal3 and Metal4
proc stack25 {x y} {
    foreach m {metal3 metal4} {
        rect $m [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
    foreach v {via2 via3 via4} {
        rect $v [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Devices, sized from cells/lna_load.spice
set cap_side [size lna_load XCt w]
set mh [expr {$cap_side / 2.0 + 0.6}]        ;# Ct's Metal5 half-width (the generator's MIM.c)
set th [expr {$cap_side / 2.0 - 0.2}]        ;# Ct's TopMetal1 half-width
place cap_cmim XCt 0 0 [list w $cap_side l [size lna_load XCt l]]

set rl [size lna_load XRp l]
set hd [expr {$rl / 2.0 + 0.24}]       ;# Rp's head centres above and below its centre
set rp [list w [size lna_load XRp w] l $rl bar 0]
lassign [place rppd XRp 0 0 $rp] rp_half_width rp_half_height   ;# half the cell's width and height
set rx [expr {$mh + 0.5 + $rp_half_width}]       ;# 0.5 um from Ct's Metal5
select cell XRp
move to [expr {$rx - $rp_half_width}]um [expr {-$rp_half_height}]um
select clear
set gx [expr {$rx + $rp_half_width - 0.46}]      ;# centre line of the guard ring's right side

# vdd: Ct's bottom plate on Metal5 to Rp's lower head, up to the plate's edge when Rp's head
# sits below it
rect metal5 [expr {$mh - 1.0}] [expr {-$hd - 0.5}] [expr {$rx + 0.5}] [expr {max(-$hd, -$mh) + 0.5}]
stack25 $rx [expr {-$hd}]

# out: Rp's upper head, Metal5 island, TopVia1, Ct's top plate on TopMetal1
stack25 $rx $hd
rect metal5 [expr {$rx - 0.6}] [expr {$hd - 0.6}] [expr {$rx + 0.6}] [expr {$hd + 0.6}]
rect via5 [expr {$rx - 0.31}] [expr {$hd - 0.31}] [expr {$rx + 0.31}] [expr {$hd + 0.31}]
# the TopMetal1 strap covers the top plate whatever Rp's length (hd) and Ct's side: a plate
# under 2.04 um is narrower than TopMetal1's least width (TM1.a, 1.64 um)
rect metal6 [expr {-$th}] [expr {-$th}] [expr {$rx + 0.9}] [expr {$hd + 0.9}]

# vss: the guard ring's right side
rect metal1 [expr {$gx - 0.08}] -1.0 [expr {$gx + 0.08}] 1.0

# Ports, on this cell's metal
pin out metal6 [expr {$rx - 0.6}] [expr {$hd - 0.6}] [expr {$rx + 0.6}] [expr {$hd + 0.6}]
pin vdd metal5 [expr {$mh - 0.5}] [expr {-$hd - 0.3}] [expr {$mh + 0.3}] [expr {-$hd + 0.3}]
pin vss metal1 [expr {$gx - 0.08}] -0.5 [expr {$gx + 0.08}] 0.5
