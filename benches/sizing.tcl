# sizing bench: the sizing script's choice against ngspice (a signoff command bench)
# The script's choice in ideal wiring at signoff's corner ($SIGNOFF_HEADER): M1 as k instances of
# ng fingers under the script's M2 (m2_k instances of m2_ng fingers), gate biased for the script's
# ID, cascode for M1's Vds of 0.4 V (the device table's); the fixture's rf_pad, ind_board for Lg
# and ind_chip for Ls; ideal DC blocks, chokes and 50 ohm ports.
#   nf_spice_db   .noise at 5.9 GHz, 10 log10(1 + inoise^2/(4k 290 K 50))
#   f0_spice_ghz  .sp 5 to 7 GHz in 1 MHz steps: Im(Zin) = 0 nearest 5.9 GHz; s11_spice_db at 5.9
#   rg_spice_ohm  one M1 instance, drain held: Re((V(g) - V(GP))/Ig) at 5.9 GHz over k, the
#                 script's Rg; rin_spice_ohm its whole Re(Zin) over k, for information
# Exits 1 when the script or a simulation fails or a figure can't be read.
# Usage: tclsh benches/sizing.tcl          (under signoff: signoff sim signoff/thurn.toml sizing)
#        tclsh benches/sizing.tcl --tt     (alone: writes its own typical-corner header)

proc fail {msg} { puts stderr "sizing bench: $msg"; exit 1 }

# Corner header: signoff's, or a typical one of its own
set root [pwd]
set standalone [expr {$argv eq "--tt"}]
if {$argv ni {{} --tt}} { fail "usage: tclsh benches/sizing.tcl \[--tt\]" }
if {[info exists ::env(SIGNOFF_HEADER)] && !$standalone} {
    set header $::env(SIGNOFF_HEADER)
    if {![info exists ::env(SIGNOFF_DIR)]} { fail "SIGNOFF_HEADER is set but SIGNOFF_DIR is not" }
    set dir $::env(SIGNOFF_DIR)
} elseif {$standalone} {
    if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sizing_bench.[pid]]
    file mkdir $dir
    set header [file join $dir header.spice]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set fh [open $header w]
    puts $fh "* typical corner, written by benches/sizing.tcl --tt"
    puts $fh ".lib [file join $models cornerMOSlv.lib] mos_tt"
    puts $fh ".option reltol=1e-4 method=gear\n.temp 27\n.param vdd=1.2"
    close $fh
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    foreach m {psp103.osdi psp103_nqs.osdi r3_cmc.osdi} {
        puts $fh "osdi '[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $m]'"
    }
    close $fh
    set ::env(SPICE_USERINIT_DIR) $dir
} else {
    fail "run it under signoff (which sets SIGNOFF_HEADER and SIGNOFF_DIR) or with --tt"
}
if {![file readable $header]} { fail "no header $header" }

# ------------------------------------------------------------------------------------------------
# The script's choice

puts stderr "sizing bench: sizing/lna_size.tcl"
if {[catch {exec tclsh [file join $root sizing lna_size.tcl] 2>@1} out]} { fail "lna_size.tcl failed: $out" }
set s [dict create]
foreach line [split $out \n] {
    if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} { dict set s $name $value }
}
foreach key {k ng wf_um vgs_v id_ma ls_nh lg_nh f nf_db f0_ghz rg_ohm zin_re_ohm zin_im_ohm m2_k m2_ng} {
    if {![dict exists $s $key] || ![string is double -strict [dict get $s $key]]} {
        fail "lna_size.tcl printed no readable $key"
    }
}
dict with s {}
set w_um [expr {$ng * $wf_um}]
set w2_um [expr {$m2_ng * $wf_um}]
set id [expr {$id_ma * 1e-3}]

# ------------------------------------------------------------------------------------------------
# The deck: copy a (noise), copy b (S-parameters), one instance r (gate resistance)

set spdata [file join $dir sizing_sp.txt]
set deck [file join $dir sizing.spice]
set fh [open $deck w]
puts $fh "* Thurn sizing bench: the sizing script's choice in ideal wiring"
puts $fh ".include \"$header\""
puts $fh ".include \"[file join $root benches spec_fixture.spice]\""
puts $fh "* supply and bias: ideal sources; vb and vcas are set by the dc sweeps below"
puts $fh "vdd vddn 0 {vdd}"
puts $fh "vb vb 0 dc $vgs_v"
puts $fh "vcas vcas 0 dc 1.25"
foreach c {a b} {
    puts $fh "* copy $c"
    if {$c eq "a"} {
        puts $fh "vin ina 0 dc 0 ac 1"
        puts $fh "xsrc ina ia source_50"
    } else {
        puts $fh "vp1 ib 0 dc 0 ac 1 portnum 1 z0 50"
    }
    puts $fh "cdc$c i$c m$c 1"
    puts $fh "xlg$c m$c g$c ind_board l=${lg_nh}n"
    puts $fh "xpad$c g$c 0 rf_pad"
    puts $fh "lb$c vb g$c 1"
    for {set i 1} {$i <= $k} {incr i} {
        puts $fh "xm1$c$i d$c g$c s$c 0 sg13_lv_nmos w=${w_um}u l=0.13u ng=$ng rfmode=1"
    }
    for {set i 1} {$i <= $m2_k} {incr i} {
        puts $fh "xm2$c$i o$c vcas d$c 0 sg13_lv_nmos w=${w2_um}u l=0.13u ng=$m2_ng rfmode=1"
    }
    puts $fh "xls$c s$c 0 ind_chip l=${ls_nh}n"
    puts $fh "vid$c vddn t$c 0"
    puts $fh "lo$c t$c o$c 1"
    puts $fh "co$c o$c p$c 1"
    if {$c eq "a"} {
        puts $fh "xload pa 0 load_50"
    } else {
        puts $fh "vp2 pb 0 dc 0 ac 0 portnum 2 z0 50"
    }
}
puts $fh "* one instance of M1 at M1's bias, drain held"
puts $fh "vgr gr 0 dc $vgs_v ac 1"
puts $fh "vdr dr 0 dc 0.4"
puts $fh "xr dr gr 0 0 sg13_lv_nmos w=${w_um}u l=0.13u ng=$ng rfmode=1"

# Output noise of a group: sum of squares over its instances
proc group {prefix k parts} {
    set terms {}
    for {set i 1} {$i <= $k} {incr i} {
        foreach p $parts { lappend terms "onoise_n.x${prefix}$i.nsg13_lv_nmos$p^2" }
    }
    join $terms " + "
}
set kT0 [expr {4 * 1.380649e-23 * 290.0 * 50.0}]
puts $fh ".control"
puts $fh "set noaskquit"
puts $fh "set numdgt=10"
puts $fh "* three rounds: M1 draws ID (gate bias), then sits at Vds = 0.4 V (cascode bias)"
for {set round 1} {$round <= 3} {incr round} {
    puts $fh "dc vb 0.4 1.1 0.002"
    puts $fh "meas dc set_vb find v(vb) when i(vida)=$id"
    puts $fh "alter vb dc = \$&set_vb"
    puts $fh "set vbs = \$&set_vb"
    puts $fh "op"
    puts $fh "let vtarget = v(sa) + 0.4"
    puts $fh "set vts = \$&vtarget"
    puts $fh "dc vcas 0.6 1.5 0.002"
    puts $fh "meas dc set_vcas find v(vcas) when v(da)=\$vts"
    puts $fh "alter vcas dc = \$&set_vcas"
    puts $fh "set vcs = \$&set_vcas"
}
puts $fh "op"
puts $fh "let vgs1 = v(ga) - v(sa)"
puts $fh "let vds1 = v(da) - v(sa)"
puts $fh "let id1 = i(vida)"
puts $fh "echo bench_vb \$vbs"
puts $fh "echo bench_vcas \$vcs"
puts $fh "echo bench_vgs \$&vgs1"
puts $fh "echo bench_vds \$&vds1"
puts $fh "echo bench_id \$&id1"
puts $fh "alter vgr dc = \$&vgs1"
puts $fh "ac lin 1 5.9e9 5.9e9"
puts $fh "let ig = -i(vgr)"
puts $fh "let rgr = real((v(gr) - v(n.xr.nsg13_lv_nmos#GP))/ig)"
puts $fh "let rinr = real(v(gr)/ig)"
puts $fh "echo bench_rg_instance \$&rgr"
puts $fh "echo bench_rin_instance \$&rinr"
puts $fh "noise v(pa) vin lin 1 5.9e9 5.9e9 1"
puts $fh "echo bench_inoise \$&inoise_spectrum"
puts $fh "echo bench_onoise \$&onoise_spectrum"
foreach {name expr} [list \
    m1      [group m1a $k {{}}] \
    m1_idid [group m1a $k _idid] \
    m1_igig [group m1a $k _igig] \
    m1_rgate [group m1a $k _rgate] \
    m1_sub  [group m1a $k {_rbulk _rwell _rjuns _rjund}] \
    m2      [group m2a $m2_k {{}}] \
    lg      "onoise_r.xlga.r1^2" \
    ls      "onoise_r.xlsa.r1^2"] {
    puts $fh "let n_$name = ($expr)/onoise_spectrum^2*inoise_spectrum^2/$kT0"
    puts $fh "echo bench_share_$name \$&n_$name"
}
puts $fh "alter vin acmag = 0"
puts $fh "sp lin 2001 5e9 7e9"
puts $fh "wrdata $spdata s_1_1"
puts $fh "echo bench_done"
puts $fh ".endc"
puts $fh ".end"
close $fh

# ------------------------------------------------------------------------------------------------
# Run and read

set log [file join $dir sizing.log]
puts stderr "sizing bench: ngspice on the script's choice (k $k, ng $ng, M2 $m2_k x $m2_ng, Ls $ls_nh nH, Lg $lg_nh nH)"
set status [catch {exec ngspice -b $deck >& $log} msg]
set fh [open $log]; set text [read $fh]; close $fh
if {$status} { fail "ngspice failed ($msg); log $log" }
foreach line [split $text \n] {
    if {[regexp {^\s*((Error|ERROR|Fatal|FATAL)\y|error:)|simulation\(s\) aborted|Timestep too small|no such command|failed!} $line]} {
        fail "ngspice: [string trim $line] (log $log)"
    }
}
if {[string first bench_done $text] < 0} { fail "ngspice stopped early; log $log" }
set b [dict create]
foreach line [split $text \n] {
    if {[regexp {^bench_(\w+)\s+(\S+)\s*$} $line -> name value]} {
        if {![string is double -strict $value]} { fail "unreadable $name: $value" }
        dict set b $name $value
    }
}
foreach key {vb vcas vgs vds id rg_instance rin_instance inoise onoise share_m1 share_m2 share_lg share_ls} {
    if {![dict exists $b $key]} { fail "ngspice printed no $key; log $log" }
}

# S11 and Zin from the .sp sweep
set freq {}; set gam {}
set fh [open $spdata]
foreach line [split [read $fh] \n] {
    if {[llength $line] < 3} continue
    lassign $line f re im
    if {![string is double -strict $f] || ![string is double -strict $re] || ![string is double -strict $im]} {
        fail "unreadable line in $spdata: $line"
    }
    lappend freq $f; lappend gam [list $re $im]
}
close $fh
if {[llength $freq] < 100} { fail "the .sp sweep gave [llength $freq] points" }
proc zin_of {g} {
    lassign $g re im
    set d [expr {(1 - $re) ** 2 + $im ** 2}]
    list [expr {50.0 * (1 - $re * $re - $im * $im) / $d}] [expr {50.0 * 2 * $im / $d}]
}
set f0 ""; set s11 ""
for {set i 0} {$i < [llength $freq]} {incr i} {
    set f [lindex $freq $i]
    if {abs($f - 5.9e9) < 1e3} {
        lassign [lindex $gam $i] re im
        set s11 [expr {10 * log10($re * $re + $im * $im)}]
        lassign [zin_of [lindex $gam $i]] zre zim
    }
    if {$i > 0} {
        set x0 [lindex [zin_of [lindex $gam [expr {$i - 1}]]] 1]
        set x1 [lindex [zin_of [lindex $gam $i]] 1]
        if {($x0 < 0) != ($x1 < 0)} {
            set fp [lindex $freq [expr {$i - 1}]]
            set fc [expr {$fp + ($f - $fp) * $x0 / ($x0 - $x1)}]
            if {$f0 eq "" || abs($fc - 5.9e9) < abs($f0 - 5.9e9)} { set f0 $fc }
        }
    }
}
if {$s11 eq ""} { fail "the .sp sweep has no point at 5.9 GHz" }
if {$f0 eq ""} { fail "Im(Zin) does not cross zero between 5 and 7 GHz" }

# ------------------------------------------------------------------------------------------------
# Figures

set nf_spice [expr {10 * log10(1 + [dict get $b inoise] ** 2 / $kT0)}]
set gs [expr {(($zin_re_ohm - 50) ** 2 + $zin_im_ohm ** 2) / (($zin_re_ohm + 50) ** 2 + $zin_im_ohm ** 2)}]
# Script's S11 floored at -60 dB, as it matches exactly at f0
set s11_script [expr {$gs > 1e-6 ? 10 * log10($gs) : -60.0}]
set rg_spice [expr {[dict get $b rg_instance] / $k}]
set out [list \
    nf_script_db  $nf_db %.4f \
    nf_spice_db   $nf_spice %.4f \
    nf_gap_db     [expr {abs($nf_spice - $nf_db)}] %.4f \
    f0_script_ghz $f0_ghz %.4f \
    f0_spice_ghz  [expr {$f0 / 1e9}] %.4f \
    f0_gap_pct    [expr {100 * abs($f0 / 1e9 - $f0_ghz) / $f0_ghz}] %.3f \
    s11_script_db $s11_script %.2f \
    s11_spice_db  $s11 %.2f \
    zin_spice_re_ohm $zre %.3f \
    zin_spice_im_ohm $zim %.3f \
    rg_script_ohm $rg_ohm %.4f \
    rg_spice_ohm  $rg_spice %.4f \
    rg_gap_pct    [expr {100 * abs($rg_spice - $rg_ohm) / $rg_ohm}] %.3f \
    rin_spice_ohm [expr {[dict get $b rin_instance] / $k}] %.4f \
    id_spice_ma   [expr {[dict get $b id] * 1e3}] %.4f \
    vgs_spice_v   [dict get $b vgs] %.4f \
    vds_spice_v   [dict get $b vds] %.4f \
    vb_spice_v    [dict get $b vb] %.4f \
    vcas_spice_v  [dict get $b vcas] %.4f \
    ]
foreach name {m1 m1_idid m1_igig m1_rgate m1_sub m2 lg ls} {
    if {[dict exists $b share_$name]} { lappend out share_${name} [dict get $b share_$name] %.4f }
}
foreach {name value fmt} $out { puts "$name = [format $fmt $value]" }
if {$standalone} { puts stderr "sizing bench: deck and log in $dir" }
exit 0
