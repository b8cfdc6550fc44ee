# lna_buf layout: follower M3, sink M4, supply switch Mhd, decap Cd, series Cout
# From the top down: Cd, vdd bus (Metal4), Mhd, vd bus (Metal3), M3's four RF cells on the in
# strap (Metal4+5), sf bus (Metal3), M4, vss bus (Metal4), Cout. A Metal4 rail on the left
# joins the vss pieces. Coordinates in um; M3's row centre is y = 0, its left ring x = 0.
load lna_buf -silent
snap internal

# Placed cell NAME centred at (cx, cy)
proc centre {name cx cy} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}]um [expr {$cy - ($y2 - $y1) / 2.0}]um
    select clear
}
# Via stack from metal LO to HI over x1..x2, y1..y2; metals 0.1 um beyond it, TopMetal1
# 0.4 um (TopVia1's enclosure)
proc stack {lo hi x1 y1 x2 y2} {
    for {set n $lo} {$n <= $hi} {incr n} {
        set g [expr {$n == 6 ? 0.4 : 0.1}]
        rect metal$n [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
        if {$n < $hi} { rect via$n $x1 $y1 $x2 $y2 }
    }
}
# MOS size from the schematic: finger width, length and fingers
proc mos {inst} {
    set ng [expr {int([size lna_buf $inst ng])}]
    return [list w [expr {[size lna_buf $inst w] / $ng}] l [size lna_buf $inst l] nf $ng]
}

# ---- M3: four RF cells sharing ring sides; rings 1 um off the gate rings (least 0.22 um),
# which halves the gate's capacitance to them
set guard3 {set_x_to_guard 1.0 set_y_to_guard 1.0}
set m3 [mos XM3_1]
lassign [place sg13_lv_rfnmos XM3_1 0 0 [concat $m3 $guard3]] hw3 hh3
set r3x [expr {$hw3 - 0.46}]           ;# ring centre line from the cell's centre
set r3y [expr {$hh3 - 0.46}]
set p3 [expr {2 * $r3x}]               ;# cell pitch
set nf3 [dict get $m3 nf]
set s3 [expr {[dict get $m3 l] + 0.38}]  ;# strip pitch
set w3 [dict get $m3 w]
set g3 [expr {$w3 / 2.0 + 0.22}]       ;# gate contact rows above and below the centre
for {set i 0} {$i < 4} {incr i} {
    set inst XM3_[expr {$i + 1}]
    if {$i > 0} { place sg13_lv_rfnmos $inst 0 0 [concat [mos $inst] $guard3] }
    centre $inst [expr {$i * $p3 + $r3x}] 0
}
set x3r [expr {4 * $p3}]               ;# right ring centre line of the row
set ysf  [expr {-$g3 - 0.78}]          ;# sf bus top, over the rings' lower sides
set ysf2 [expr {$ysf - 2.5}]           ;# sf bus bottom
set yvd  [expr {$g3 + 0.88}]           ;# vd bus bottom, over the rings' upper sides
set yvd2 [expr {$yvd + 2.0}]
set sy [expr {$w3 / 2.0 - 0.135}]      ;# half length of a source/drain strip's Metal2
for {set i 0} {$i < 4} {incr i} {
    set cx [expr {$i * $p3 + $r3x}]
    for {set j 0} {$j <= $nf3} {incr j} {
        set sx [expr {$cx + ($j - $nf3 / 2.0) * $s3}]
        rect via2 [expr {$sx - 0.1}] [expr {-$sy + 0.06}] [expr {$sx + 0.1}] [expr {$sy - 0.06}]
        if {$j % 2 == 1} {
            # Source strip down to the sf bus
            rect metal3 [expr {$sx - 0.1}] $ysf [expr {$sx + 0.1}] [expr {$sy - 0.01}]
        } else {
            # Drain strip up to the vd bus; gate contact below it on the lower gate row, but
            # not at the cell's ends, where the gate row's Metal2 stops
            rect metal3 [expr {$sx - 0.1}] [expr {-$sy + 0.01}] [expr {$sx + 0.1}] $yvd
            if {$j == 0 || $j == $nf3} continue
            rect metal3 [expr {$sx - 0.19}] [expr {-$g3 - 0.33}] [expr {$sx + 0.19}] [expr {-$g3 + 0.14}]
            rect via2 [expr {$sx - 0.1}] [expr {-$g3 - 0.1}] [expr {$sx + 0.1}] [expr {-$g3 + 0.1}]
            rect via3 [expr {$sx - 0.1}] [expr {-$g3 - 0.28}] [expr {$sx + 0.1}] [expr {-$g3 - 0.08}]
        }
    }
}
# in strap: Metal4 and Metal5 over the gate contacts.
set yi1 [expr {-$g3 - 0.58}]
set yi2 [expr {-$g3 + 0.27}]
rect metal4 0.3 $yi1 [expr {$x3r - 0.3}] $yi2
rect metal5 0.3 $yi1 [expr {$x3r - 0.3}] $yi2
rect via4 0.4 [expr {$yi1 + 0.05}] [expr {$x3r - 0.4}] [expr {$yi2 - 0.05}]
# sf and vd buses (Metal3) along the row.
set xb1 0.5
set xb2 [expr {$x3r - 0.5}]
rect metal3 $xb1 $ysf2 $xb2 $ysf
rect metal3 $xb1 $yvd $xb2 $yvd2

# ---- vss rail (Metal4) on the left, M3's rings to it on Metal1 through a narrow neck
set xr1 -4.0
set xr2 -2.0
rect metal1 $xr1 [expr {-$r3y}] -0.6 [expr {$r3y}]
rect metal1 -0.7 -0.13 0.0 0.13
stack 1 4 [expr {$xr1 + 0.1}] [expr {-$r3y + 0.1}] [expr {$xr2 - 0.1}] [expr {$r3y - 0.1}]

# ---- M4: under the sf bus, centred on the row
set xc [expr {$x3r / 2.0}]
set m4 [mos XM4]
set w4 [dict get $m4 w]
set nf4 [dict get $m4 nf]
set s4 [expr {[dict get $m4 l] + 0.38}]
set g4 [expr {$w4 / 2.0 + 0.22}]
lassign [place sg13_lv_nmos XM4 0 0 [concat $m4 guard 1]] hw4 hh4
set r4x [expr {$hw4 - 0.46}]
set r4y [expr {$hh4 - 0.46}]
set y4 [expr {$ysf2 - 0.41 - $r4y}]   ;# the ring's Activ 0.26 um under the sf bus
centre XM4 $xc $y4
set sy4 [expr {$w4 / 2.0 - 0.2}]      ;# via rows clear of the Metal3 gate row
for {set k 0} {$k <= $nf4} {incr k} {
    set sx [expr {$xc + ($k - $nf4 / 2.0) * $s4}]
    if {$k % 2 == 1} {
        # Drain strip up to the sf bus
        rect via2 [expr {$sx - 0.1}] [expr {$y4 - $sy4}] [expr {$sx + 0.1}] [expr {$y4 + $sy4 + 0.1}]
        rect metal3 [expr {$sx - 0.1}] [expr {$y4 - $sy4 - 0.05}] [expr {$sx + 0.1}] $ysf2
    } else {
        # Source strip: Metal4 down to the vss bus
        rect via2 [expr {$sx - 0.1}] [expr {$y4 - $sy4}] [expr {$sx + 0.1}] [expr {$y4 + $sy4}]
        rect via3 [expr {$sx - 0.1}] [expr {$y4 - $sy4}] [expr {$sx + 0.1}] [expr {$y4 + $sy4}]
        rect metal3 [expr {$sx - 0.1}] [expr {$y4 - $sy4 - 0.05}] [expr {$sx + 0.1}] [expr {$y4 + $sy4 + 0.05}]
        rect metal4 [expr {$sx - 0.1}] [expr {$y4 - $r4y - 0.5}] [expr {$sx + 0.1}] [expr {$y4 + $sy4 + 0.05}]
    }
}
# vbb: lower gate contacts joined on Metal3, out to the right; each contact's Metal2 grown
# outward to Metal2's least area
set yg [expr {$y4 - $g4}]
for {set f 0} {$f < $nf4} {incr f} {
    set gx [expr {$xc + ($f + 0.5 - $nf4 / 2.0) * $s4}]
    rect via2 [expr {$gx - 0.1}] [expr {$yg - 0.1}] [expr {$gx + 0.1}] [expr {$yg + 0.1}]
    rect metal2 [expr {$gx - 0.14}] [expr {$yg - 0.4}] [expr {$gx + 0.14}] [expr {$yg + 0.145}]
    rect metal2 [expr {$gx - 0.14}] [expr {$y4 + $g4 - 0.145}] [expr {$gx + 0.14}] [expr {$y4 + $g4 + 0.4}]
}
set xvb [expr {$xc + $r4x + 2.0}]
rect metal3 [expr {$xc - $r4x + 0.4}] [expr {$yg - 0.145}] $xvb [expr {$yg + 0.145}]
# vss bus (Metal4) under M4, M4's ring to it on Metal1 through narrow necks
set yv1 [expr {$y4 - $r4y - 0.5}]
set yv2 [expr {$yv1 - 2.0}]
rect metal4 $xr1 $yv2 [expr {$xc + $r4x}] $yv1
rect metal4 $xr1 $yv2 $xr2 [expr {$r3y + 0.1}]
rect metal1 [expr {$xc - $r4x}] [expr {$yv2 + 0.1}] [expr {$xc + $r4x}] [expr {$yv1 - 0.6}]
stack 1 4 [expr {$xc - $r4x + 0.1}] [expr {$yv2 + 0.2}] [expr {$xc + $r4x - 0.1}] [expr {$yv1 - 0.7}]
for {set n 0} {$n <= 8} {incr n} {
    set nx [expr {$xc - $r4x + 0.6 + $n * ($r4x - 0.6) / 4.0}]
    rect metal1 [expr {$nx - 0.13}] [expr {$yv1 - 0.7}] [expr {$nx + 0.13}] [expr {$y4 - $r4y}]
}

# ---- Mhd: over the vd bus, centred
set mh [mos XMhd]
set wh [dict get $mh w]
set nfh [dict get $mh nf]
set sh [expr {[dict get $mh l] + 0.38}]
set gh [expr {$wh / 2.0 + 0.22}]
lassign [place sg13_lv_pmos XMhd 0 0 [concat $mh guard 1 conn_gates 1]] hwh hhh
set rhx [expr {$hwh - 0.46}]
set rhy [expr {$hhh - 0.46}]
set yh [expr {$yvd2 + 0.4 + $hhh}]     ;# the n-well 0.4 um over the vd bus
centre XMhd $xc $yh
set syh [expr {$wh / 2.0 - 0.135}]
set yd1 [expr {$yh + $rhy + 0.6}]      ;# vdd bus bottom
set yd2 [expr {$yd1 + 2.0}]
for {set k 0} {$k <= $nfh} {incr k} {
    set sx [expr {$xc + ($k - $nfh / 2.0) * $sh}]
    rect via2 [expr {$sx - 0.1}] [expr {$yh - $syh + 0.06}] [expr {$sx + 0.1}] [expr {$yh + $syh - 0.06}]
    if {$k % 2 == 1} {
        # Drain strip down to the vd bus
        rect metal3 [expr {$sx - 0.1}] $yvd2 [expr {$sx + 0.1}] [expr {$yh + $syh - 0.01}]
    } else {
        # Source strip: Metal4 up to the vdd bus
        rect via3 [expr {$sx - 0.1}] [expr {$yh - $syh + 0.06}] [expr {$sx + 0.1}] [expr {$yh + $syh - 0.06}]
        rect metal3 [expr {$sx - 0.1}] [expr {$yh - $syh + 0.01}] [expr {$sx + 0.1}] [expr {$yh + $syh - 0.01}]
        rect metal4 [expr {$sx - 0.1}] [expr {$yh - $syh + 0.01}] [expr {$sx + 0.1}] $yd1
    }
}
# enb: upper gate contacts joined on Metal3, out to the right
set yg [expr {$yh + $gh}]
for {set f 0} {$f < $nfh} {incr f} {
    set gx [expr {$xc + ($f + 0.5 - $nfh / 2.0) * $sh}]
    rect via2 [expr {$gx - 0.1}] [expr {$yg - 0.1}] [expr {$gx + 0.1}] [expr {$yg + 0.1}]
}
set xen [expr {$xc + $rhx + 2.0}]
rect metal3 [expr {$xc - $rhx + 0.4}] [expr {$yg - 0.145}] $xen [expr {$yg + 0.145}]
# vdd bus (Metal4) over Mhd, its n-well ring to it on Metal1 through narrow necks
rect metal4 [expr {$xc - $rhx - 0.5}] $yd1 [expr {$xc + $rhx + 0.5}] $yd2
rect metal1 [expr {$xc - $rhx}] [expr {$yd1 + 0.4}] [expr {$xc + $rhx}] [expr {$yd2 - 0.1}]
stack 1 4 [expr {$xc - $rhx + 0.1}] [expr {$yd1 + 0.5}] [expr {$xc + $rhx - 0.1}] [expr {$yd2 - 0.2}]
for {set n 0} {$n <= 4} {incr n} {
    set nx [expr {$xc - $rhx + 0.6 + $n * ($rhx - 0.6) / 2.0}]
    rect metal1 [expr {$nx - 0.13}] [expr {$yh + $rhy}] [expr {$nx + 0.13}] [expr {$yd1 + 0.5}]
}

# ---- Cd: two MIMs over the vdd bus; bottom plates (Metal5) to the rail, top plates
# (TopMetal1) down to the vd bus beside Mhd
set cd [size lna_buf XCd_1 w]
set mhd [expr {$cd / 2.0 + 0.6}]       ;# Metal5 half width (the generator's MIM.c)
set ycd [expr {$yd2 + 0.8 + $mhd}]
set xcd1 [expr {$xc - $mhd - 0.5}]
set xcd2 [expr {$xc + $mhd + 0.5}]
place cap_cmim XCd_1 $xcd1 $ycd [list w $cd l [size lna_buf XCd_1 l]]
place cap_cmim XCd_2 $xcd2 $ycd [list w [size lna_buf XCd_2 w] l [size lna_buf XCd_2 l]]
rect metal5 [expr {$xc - 0.6}] [expr {$ycd - $mhd}] [expr {$xc + 0.6}] [expr {$ycd + $mhd}]
set yc1 [expr {$ycd - $mhd}]
rect metal5 $xr1 $yc1 [expr {$xcd1 - $mhd + 1.0}] [expr {$yc1 + 2.0}]
stack 4 5 [expr {$xr1 + 0.1}] [expr {$yc1 + 0.1}] [expr {$xr2 - 0.1}] [expr {$yc1 + 1.9}]
rect metal4 $xr1 [expr {$r3y + 0.1}] $xr2 [expr {$yc1 + 2.0}]
set tcd [expr {$cd / 2.0 - 0.2}]       ;# TopMetal1 half width of the plate
foreach x [list $xcd1 $xcd2] {
    stack 3 6 [expr {$x - 2.6}] [expr {$yvd + 0.3}] [expr {$x + 2.6}] [expr {$yvd2 - 0.3}]
    rect metal6 [expr {$x - 3.0}] [expr {$yvd - 0.1}] [expr {$x + 3.0}] [expr {$ycd - $tcd + 1.0}]
}

# ---- Cout: two MIMs under M4's vss bus; top plates (TopMetal1) up to the sf bus, bottom
# plates (Metal5) joined as out
set co [size lna_buf XCout_1 w]
set mho [expr {$co / 2.0 + 0.6}]
set yco [expr {$yv2 - 0.8 - $mho}]
set xco1 [expr {$xc - $mho - 0.5}]
set xco2 [expr {$xc + $mho + 0.5}]
place cap_cmim XCout_1 $xco1 $yco [list w $co l [size lna_buf XCout_1 l]]
place cap_cmim XCout_2 $xco2 $yco [list w [size lna_buf XCout_2 w] l [size lna_buf XCout_2 l]]
rect metal5 [expr {$xc - 0.6}] [expr {$yco - $mho}] [expr {$xc + 0.6}] [expr {$yco + $mho}]
set tco [expr {$co / 2.0 - 0.2}]
foreach x [list $xco1 $xco2] {
    stack 3 6 [expr {$x - 2.6}] [expr {$ysf2 + 0.3}] [expr {$x + 2.6}] [expr {$ysf - 0.6}]
    rect metal6 [expr {$x - 3.0}] [expr {$yco + $tco - 1.0}] [expr {$x + 3.0}] [expr {$ysf - 0.2}]
}

# ---- Ports, on this cell's metal
pin in   metal5 [expr {$xc - 1}] $yi1 [expr {$xc + 1}] $yi2
pin out  metal5 [expr {$xc - 0.6}] [expr {$yco - 2}] [expr {$xc + 0.6}] [expr {$yco + 2}]
pin vbb  metal3 [expr {$xvb - 1}] [expr {$y4 - $g4 - 0.145}] $xvb [expr {$y4 - $g4 + 0.145}]
pin enb  metal3 [expr {$xen - 1}] [expr {$yh + $gh - 0.145}] $xen [expr {$yh + $gh + 0.145}]
pin vdd  metal4 [expr {$xc - 1}] [expr {$yd1 + 0.2}] [expr {$xc + 1}] [expr {$yd2 - 0.2}]
pin vss  metal4 $xr1 -1 $xr2 1
