# Two-tone bench: IIP3 of the transistors in the sp fixture

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model spice.tcl]
source [file join $root model iip3.tcl]

proc say {msg} { puts stderr "two_tone: $msg"; flush stderr }
proc fail {msg} { puts stderr "two_tone: FAILED: $msg"; exit 1 }

# Tones, levels and the transient's window: one period of the 40 MHz spacing after 5 ns
set f1 5.88e9
set f2 5.92e9
set rs 50.0
set pin_hi -30.0
set pin_lo -40.0
set tsettle 5e-9
set tstop [expr {$tsettle + 1.0/($f2 - $f1)}]
set tmax 1e-12

# Read the options: -load 50 (the fixture's 50 ohm port beside the mixer) or mixer (RFOUT into
# the mixer's input alone, as the IP is used); -lowgain 0 (high gain) or 1 (low gain)
set opts [dict create -load 50 -lowgain 0]
foreach {key value} $argv {
    if {![dict exists $opts $key]} { fail "unknown option $key (known: [dict keys $opts])" }
    dict set opts $key $value
}
set load [dict get $opts -load]
if {$load ni {50 mixer}} { fail "-load is 50 or mixer, not $load" }
set lowgain [dict get $opts -lowgain]
if {$lowgain ni {0 1}} { fail "-lowgain is 0 or 1, not $lowgain" }
# Raise both levels by 10 dB at low gain
if {$lowgain} {
    set pin_hi [expr {$pin_hi + 10.0}]
    set pin_lo [expr {$pin_lo + 10.0}]
}

# Read signoff's setting. A signoff command bench (cell thurn_core): the whole LNA
# ($SIGNOFF_NETLIST's thurn_core inside cells/thurn.spice) behind the noiseless 50 ohm source, the
# board and the pad, into 50 ohm beside the mixer model (or, with -load mixer, into the mixer
# model alone), at high gain (or, with -lowgain 1, at low gain); two tones at 5.88 and 5.92 GHz,
# two copies 10 dB apart in one transient, at -40 and -30 dBm a tone (at low gain -30 and
# -20 dBm, where its 14.5 dB less gain keeps the products above the transient's floor). IIP3 is
# referred to each tone's available power and taken from the fundamentals and third-order products
# at RFOUT (model/iip3.tcl, as the model bench), at the lower level; the upper checks the slope,
# and the tank's node (out, ahead of the follower) shows where the products arise. Exits 1 when a
# simulation or a measurement fails, or the products do not grow at 3 dB per dB (a level past the
# cubic region or at the transient's floor).
if {[catch {spice::setup} setting]} { fail $setting }
dict with setting {}
say "corner $corner, [expr {$lowgain ? {low} : {high}}] gain, RFOUT into [expr {$load eq {50} ? {50 ohm beside the mixer} : {the mixer alone}}], in $dir"

set a_hi [iip3::amplitude $pin_hi $rs]
set a_lo [iip3::amplitude $pin_lo $rs]
set deck "* Thurn two-tone bench: the transistors at $corner, $pin_hi and $pin_lo dBm a tone
.include \"$header\"
.include \"$netlist\"
.include \"[file join $root cells thurn.spice]\"
.include \"[file join $root benches spec_fixture.spice]\"
.include \"[file join $root benches board.spice]\"
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* lowgain: 0 V for high gain, vdd for low gain
Vlg lowgain 0 [expr {$lowgain ? {{vdd}} : 0}]
* Tones: two sine sources in series, each copy behind the noiseless 50 ohm source
Vh1 th mh dc 0 sin(0 $a_hi $f1)
Vh2 mh 0 dc 0 sin(0 $a_hi $f2)
Vl1 tl ml dc 0 sin(0 $a_lo $f1)
Vl2 ml 0 dc 0 sin(0 $a_lo $f2)
"
foreach n {h l} {
    append deck "* Copy $n: board, pad, the LNA, the mixer model (and 50 ohm beside it)
Xr$n vdd iref$n iref_source
Xs$n t$n p$n source_50
Xb$n p$n rfin$n board_in
Xp$n rfin$n 0 rf_pad
Xd$n rfin$n rfout$n en lowgain iref$n vdd 0 thurn
Xm$n rfout$n 0 mixer_in
"
    if {$load eq "50"} { append deck "Xl$n rfout$n 0 load_50\n" }
}
append deck "
.control
set wr_singlescale
set wr_vecnames
tran 1e-12 $tstop [expr {$tsettle - 20e-12}] $tmax
wrdata [file join $dir two_tone.txt] v(rfouth) v(rfoutl) v(xdh.out) v(xdl.out)
.endc
.end
"
say [format "transient of %.0f ns, steps of %.1f ps at most" [expr {$tstop*1e9}] [expr {$tmax*1e12}]]
set t0 [clock milliseconds]
if {[catch {spice::run $dir two_tone $deck} out]} { fail $out }
say [format "transient took %.0f s" [expr {([clock milliseconds] - $t0)/1000.0}]]

if {[catch {
    lassign [iip3::read_wave [file join $dir two_tone.txt] 5] ts vh vl oh ol
    set mh [iip3::measure $ts $vh $f1 $f2 $pin_hi $tsettle $tstop]
    set ml [iip3::measure $ts $vl $f1 $f2 $pin_lo $tsettle $tstop]
    # The same at the tank (out), ahead of the follower
    set mo [iip3::measure $ts $ol $f1 $f2 $pin_lo $tsettle $tstop]
} msg]} { fail $msg }
if {[catch {iip3::slope $mh $ml $pin_hi $pin_lo} slope]} { fail $slope }
set gain [expr {([dict get $ml fund1_db] + [dict get $ml fund2_db])/2.0 + 20*log10(2.0/$a_lo)}]
say [format "at %.1f dBm: IIP3 %.2f dBm (IM3 %.1f dBc); at %.1f dBm: IIP3 %.2f dBm (IM3 %.1f dBc); IM3 slope %.2f" \
    $pin_hi [dict get $mh iip3_dbm] [dict get $mh dbc] $pin_lo [dict get $ml iip3_dbm] [dict get $ml dbc] $slope]
if {abs($slope - 3.0) > 0.3} { fail [format "IM3 grows %.2f dB per dB: not the cubic region" $slope] }
say [format "at the tank, %.1f dBm: IIP3 %.2f dBm (IM3 %.1f dBc)" $pin_lo [dict get $mo iip3_dbm] [dict get $mo dbc]]

# Fundamental and IM3 in dBm into the 50 ohm port, per level (for make plots)
set fh [open [file join $dir im3.txt] w]
puts $fh "pin_dbm fund_dbm im3_dbm"
foreach pin [list $pin_lo $pin_hi] m [list $ml $mh] {
    puts $fh [format "%.2f %.3f %.3f" $pin [expr {([dict get $m fund1_db] + [dict get $m fund2_db])/2.0 + 10.0}] \
        [expr {([dict get $m im3lo_db] + [dict get $m im3hi_db])/2.0 + 10.0}]]
}
close $fh

puts [format "iip3_dbm = %.3f" [dict get $ml iip3_dbm]]
puts [format "iip3_hi_dbm = %.3f" [dict get $mh iip3_dbm]]
puts [format "iip3_tank_dbm = %.3f" [dict get $mo iip3_dbm]]
puts [format "im3_slope = %.3f" $slope]
puts [format "gain_db = %.3f" $gain]
