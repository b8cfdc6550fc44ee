# lna_decap layout: supply decoupling, Crf, Cdamp and Rdamp
# Two rows of MIMs on a 31.2 um pitch, Metal5 bottom plates 1 um apart: the upper row Cdamp_1 to
# Cdamp_5, the lower row Cdamp_6, Crf_1 to Crf_3 and Rdamp in the last place. Every top plate is
# vdd (TopMetal1, bridged); Crf's bottom plates are vss, Cdamp's the damp node down to Rdamp's
# upper head; Rdamp's lower head and its guard ring join Crf_3's plate. Coordinates in um, origin
# at Cdamp_6's centre.
load lna_decap -silent
snap internal

set cw [size lna_decap Xcrf_1 w]
set mh [expr {$cw / 2.0 + 0.6}]          ;# a MIM's Metal5 half-width (the generator's)
set th [expr {$cw / 2.0 - 0.2}]          ;# its TopMetal1 half-width
set pitch [expr {2 * $mh + 1.0}]

# Place the MIMs, sized from cells/lna_decap.spice
set cells [list \
    Xcdamp_1 0 1 Xcdamp_2 1 1 Xcdamp_3 2 1 Xcdamp_4 3 1 Xcdamp_5 4 1 \
    Xcdamp_6 0 0 Xcrf_1 1 0 Xcrf_2 2 0 Xcrf_3 3 0]
foreach {inst col row} $cells {
    if {[size lna_decap $inst w] != $cw} { error "lna_decap: $inst is not Crf's size" }
    place cap_cmim $inst [expr {$col * $pitch}] [expr {$row * $pitch}] \
        [list w $cw l [size lna_decap $inst l]]
}

# Join plates with a 4 um bridge on LAYER from x1 to x2 at height y
proc bridge {layer x1 x2 y} { rect $layer $x1 [expr {$y - 2.0}] $x2 [expr {$y + 2.0}] }
# Join the bottom plates (Metal5): damp along the upper row and down to Cdamp_6; vss along Crf
for {set col 0} {$col < 4} {incr col} {
    set x [expr {$col * $pitch}]
    bridge metal5 [expr {$x + $mh - 0.5}] [expr {$x + $pitch - $mh + 0.5}] $pitch
}
rect metal5 -2.0 [expr {$mh - 0.5}] 2.0 [expr {$pitch - $mh + 0.5}]
for {set col 1} {$col < 3} {incr col} {
    set x [expr {$col * $pitch}]
    bridge metal5 [expr {$x + $mh - 0.5}] [expr {$x + $pitch - $mh + 0.5}] 0
}

# Join the top plates (TopMetal1): each to its neighbours in its row and to the one above
for {set col 0} {$col < 4} {incr col} {
    set x [expr {$col * $pitch}]
    bridge metal6 [expr {$x + $th - 1.0}] [expr {$x + $pitch - $th + 1.0}] $pitch
    if {$col < 3} { bridge metal6 [expr {$x + $th - 1.0}] [expr {$x + $pitch - $th + 1.0}] 0 }
    rect metal6 [expr {$x - 2.0}] [expr {$th - 1.0}] [expr {$x + 2.0}] [expr {$pitch - $th + 1.0}]
}

# Place Rdamp: rppd across, centred in the lower row's last place
set xr [expr {4 * $pitch}]
set rw [size lna_decap Xrdamp w]
set rl [size lna_decap Xrdamp l]
lassign [place rppd Xrdamp $xr 0 [list w $rw l $rl bar 0]] rhw rhh
set hy [expr {$rl / 2.0 + 0.24}]         ;# its heads' centres above and below its centre
set hx [expr {$rw / 2.0 - 0.1}]
# Stack each head from the generator's Metal2 up to Metal5 over its width
foreach y [list $hy [expr {-$hy}]] {
    foreach v {via2 via3 via4} { rect $v [expr {$xr - $hx}] [expr {$y - 0.1}] [expr {$xr + $hx}] [expr {$y + 0.1}] }
    foreach m {metal3 metal4} { rect $m [expr {$xr - $hx - 0.05}] [expr {$y - 0.185}] [expr {$xr + $hx + 0.05}] [expr {$y + 0.185}] }
}
# Run damp from the upper head up to Cdamp_5's plate
rect metal5 [expr {$xr - $hx - 0.05}] [expr {$hy - 0.185}] [expr {$xr + $hx + 0.05}] [expr {$pitch - $mh + 0.5}]
# Run vss from the lower head along to Crf_3's plate
rect metal5 [expr {3 * $pitch + $mh - 0.5}] [expr {-$mh}] [expr {$xr + $hx + 0.05}] [expr {-$hy + 0.185}]
# Tie the guard ring's lower side to vss: Metal1 down and a stack to Metal5
set gy [expr {-$rl / 2.0 - 0.99}]         ;# the ring's lower side (the generator's)
rect metal1 [expr {$xr - 1.0}] [expr {$gy - 0.9}] [expr {$xr + 1.0}] $gy
set vy [expr {$gy - 0.55}]
foreach v {via1 via2 via3 via4} { rect $v [expr {$xr - 0.1}] [expr {$vy - 0.1}] [expr {$xr + 0.1}] [expr {$vy + 0.1}] }
foreach m {metal2 metal3 metal4} { rect $m [expr {$xr - 0.31}] [expr {$vy - 0.31}] [expr {$xr + 0.31}] [expr {$vy + 0.31}] }

# Label the ports on this cell's metal: vdd on Crf_3's top plate, vss on its bottom plate's edge
set xp [expr {3 * $pitch}]
pin vdd metal6 [expr {$xp - 2.0}] [expr {-$th + 0.5}] [expr {$xp + 2.0}] [expr {-$th + 2.5}]
pin vss metal5 [expr {$xp + $th + 0.05}] [expr {-$mh}] [expr {$xp + $mh}] [expr {-$mh + 2.0}]
