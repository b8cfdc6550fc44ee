# cascode_corner: M2's Vgs and M1's margin at the corners
# The sizing script's M1 (its defaults: k instances of ng fingers at ID/k) under one instance of M2
# of ng2 fingers, in ngspice at each corner of the limits file (process, temperature, vdd): M2's
# gate and drain at vdd (VCAS and the tank), M1's source held at lna_size's -vsrc, M1's gate swept
# for ID/k. Prints for each corner and ng2: Vgs2, M1's vds and vdss (PSP's), vds - vdss, and the
# corner offsets that lna_size.tcl's -dvgs2 and -dvdsat1 take:
#   dvgs2   = Vgs2 - vgs2 of the device table at M2's current density (tt, 27 C, source 0.4 V)
#   dvdsat1 = vdss1 - M1's Vod in the table
# Usage: tclsh sizing/cascode_corner.tcl [-ng2 {9 10 ...}]   (make sizing-corner)
# Exits 1 when ngspice fails or a figure is missing.

set here [file dirname [file normalize [info script]]]
source [file join $here lna_size.tcl]
set ng2s {9 10 11 12 13 14 16}
foreach {opt val} $argv {
    switch -- $opt {
        -ng2    { set ng2s $val }
        default { puts stderr "cascode_corner.tcl: unknown option $opt"; exit 2 }
    }
}
if {![info exists ::env(PDK_ROOT)]} { puts stderr "cascode_corner.tcl: PDK_ROOT is not set"; exit 1 }

# The corners of signoff/thurn.limits.toml, written out: name, MOS library section, temperature, vdd
set corners {
    tt      mos_tt  27  1.2
    ss_hot  mos_ss  125 1.08
    ss_cold mos_ss  -40 1.08
    ff_cold mos_ff  -40 1.32
}

# Take M1 from the script's defaults
set o [::lna_size::options {}]
set best [::lna_size::size $o]
set k [dict get $best k]; set ng1 [dict get $best ng]; set wf [dict get $o wf]
# Stop unless M2 has M1's number of instances: one instance of each carries one share of ID
if {[dict get $o k2] != $k} { puts stderr "cascode_corner.tcl: M2's [dict get $o k2] instances against M1's $k"; exit 1 }
set id1 [expr {[dict get $best id] / $k}]
set vod1 [dict get $best vod]
set vsrc [dict get $o vsrc]
set data [::lna_size::rows_for [::lna_size::load_table ""] $wf]
puts [format "M1: %d x %d fingers of %.3g um, %.4g uA an instance, table Vod %.4f V; source at %.4g V" \
    $k $ng1 [expr {$wf * 1e6}] [expr {$id1 * 1e6}] $vod1 $vsrc]

# Make a run folder with the kit's OSDI models, one thread
source [file join $here ngspice_run.tcl]
set run [ngspice_run_folder cascode_corner]
set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]

foreach {corner section temp vdd} $corners {
    # Write the corner's deck: M1 under M2, one instance each, M1's gate found by a DC sweep
    set deck [file join $run $corner.sp]
    set fh [open $deck w]
    puts $fh "* cascode_corner: M1 under M2 at $corner"
    puts $fh ".lib $lib $section"
    puts $fh ".temp $temp"
    puts $fh ".option reltol=1e-4"
    puts $fh ".param ng2=[lindex $ng2s 0]"
    puts $fh "vdd vdd 0 dc $vdd"
    puts $fh "vout out 0 dc $vdd"
    puts $fh "vg g 0 dc 0.7"
    puts $fh "vs src 0 dc $vsrc"
    puts $fh "xm2 out vdd n1 0 sg13_lv_nmos w={ng2*$wf} l=0.13u ng={ng2} rfmode=1"
    puts $fh "xm1 n1 g src 0 sg13_lv_nmos w=[expr {$ng1 * $wf}] l=0.13u ng=$ng1 rfmode=1"
    puts $fh ".control"
    puts $fh "set noaskquit"
    puts $fh "set numdgt=8"
    puts $fh "foreach n $ng2s"
    puts $fh "  alterparam ng2 = \$n"
    puts $fh "  reset"
    puts $fh "  dc vg 0.5 1.1 0.001"
    puts $fh "  meas dc vgset find v(g) when i(vout)=-$id1"
    puts $fh "  alter vg dc = \$&vgset"
    puts $fh "  op"
    puts $fh "  let vgs2 = $vdd - v(n1)"
    puts $fh "  let vds1 = @n.xm1.nsg13_lv_nmos\[vds\]"
    puts $fh "  let vdss1 = @n.xm1.nsg13_lv_nmos\[vdss\]"
    puts $fh "  let id = -i(vout)"
    puts $fh "  echo row \$n \$&vgs2 \$&vds1 \$&vdss1 \$&id"
    puts $fh "end"
    puts $fh "echo done"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh

    # Run it and read its rows
    set cwd [pwd]
    cd $run
    set status [catch {exec ngspice -b $deck 2>@1} log]
    cd $cwd
    if {$status || [string first "done" $log] < 0 || [regexp -line {^Error} $log]} {
        puts stderr "cascode_corner.tcl: ngspice failed at $corner; deck and log in $run"
        set lf [open [file join $run $corner.log] w]; puts $lf $log; close $lf
        exit 1
    }
    set seen 0
    foreach line [split $log \n] {
        if {![string match "row *" $line]} continue
        lassign [lrange $line 1 end] ng2 vgs2 vds1 vdss1 id
        foreach v [list $ng2 $vgs2 $vds1 $vdss1 $id] {
            if {![string is double -strict $v]} { puts stderr "cascode_corner.tcl: unreadable row at $corner: $line"; exit 1 }
        }
        if {abs($id - $id1) > 1e-3 * $id1} { puts stderr "cascode_corner.tcl: $corner, ng2 $ng2: $id A, not $id1 A"; exit 1 }
        set tab [::lna_size::table_vgs2 $data [expr {$id1 / ($ng2 * $wf * 1e6)}]]
        puts [format "%-7s vdd %.2f ng2 %2d: vgs2 %.4f vds1 %.4f vdss1 %.4f margin %+.4f  dvgs2 %+.4f dvdsat1 %+.4f" \
            $corner $vdd $ng2 $vgs2 $vds1 $vdss1 [expr {$vds1 - $vdss1}] [expr {$vgs2 - $tab}] [expr {$vdss1 - $vod1}]]
        incr seen
    }
    if {$seen != [llength $ng2s]} { puts stderr "cascode_corner.tcl: $seen rows at $corner, not [llength $ng2s]"; exit 1 }
}
file delete -force $run
