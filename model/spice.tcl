# Thurn command benches: the signoff setting and ngspice runs
#
#   spice::setup   SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and the corner, checked
#   spice::run     one ngspice batch run of a deck; the `name = value` lines it prints, as a dict
#   spice::need    figures out of that dict, each a finite number
#   spice::bench   one of the project's plain decks on the run's header and a netlist of the core
#   spice::osdi    the Verilog-A model compiled into the run's folder
# A run fails (an error) on a non-zero exit, an error line in its log, or an echoed figure that
# is not a finite number.

package require Tcl 8.6

namespace eval spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# The run's setting from signoff's environment
proc spice::setup {} {
    variable root
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { error "$v is not set: run it under signoff" }
    }
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($v)]} { error "$v names no readable file: $::env($v)" }
    }
    file mkdir $::env(SIGNOFF_DIR)
    dict create root $root dir $::env(SIGNOFF_DIR) header $::env(SIGNOFF_HEADER) \
        netlist $::env(SIGNOFF_NETLIST) corner $::env(SIGNOFF_CORNER)
}

# Writes text to a file in dir; returns its path
proc spice::write {dir name text} {
    set path [file join $dir $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# One batch run in dir: deck name.spice, log name.log
proc spice::run {dir name deck} {
    set path [write $dir $name.spice $deck]
    set log [file join $dir $name.log]
    set err [file join $dir $name.err]
    # stdout and stderr apart: notes on stderr would split the echoed lines
    set status [catch {exec ngspice -b $path > $log 2> $err} msg]
    set text {}
    foreach f [list $log $err] {
        set fh [open $f]
        append text [read $fh] \n
        close $fh
    }
    if {$status} { error "ngspice $name failed (see $log, $err): [lindex [split $msg \n] 0]" }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|.*simulation interrupted|.*timestep too small|.*singular matrix)} $line]} {
            error "ngspice $name: $line (see $log, $err)"
        }
    }
    set fh [open $log]
    set text [read $fh]
    close $fh
    set vals [dict create]
    foreach line [split $text \n] {
        # a meas line may end in 'at= x'
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s+at=\s*\S+)?\s*$} $line -> k v]} {
            dict set vals $k $v
        }
    }
    return $vals
}

# Named figures out of a run's dict, each present and a finite number
proc spice::need {vals names what} {
    set out {}
    foreach n $names {
        if {![dict exists $vals $n]} { error "$what printed no $n" }
        set v [dict get $vals $n]
        if {![string is double -strict $v] || [string match -nocase *n* $v]} {
            error "$what printed $n = $v, not a finite number"
        }
        lappend out [expr {double($v)}]
    }
    return $out
}

# The model compiled into dir with openvaf
proc spice::osdi {dir} {
    variable root
    set va [file join $root model thurn_lna.va]
    set out [file join $dir thurn_lna.osdi]
    if {[catch {exec openvaf $va -o $out 2>@1} msg]} { error "openvaf failed: $msg" }
    if {![file exists $out]} { error "openvaf wrote no $out" }
    return $out
}

# A plain deck of benches/ on header and netlist: its include of the core's schematic gives way
# to them, and its other includes are read from the project's root
proc spice::bench {name header netlist} {
    variable root
    set fh [open [file join $root benches $name.spice]]
    set text [read $fh]
    close $fh
    set out {}
    set core 0
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            if {$path eq "cells/thurn_core.spice"} {
                append out ".include \"$header\"\n.include \"$netlist\"\n"
                incr core
                continue
            }
            if {[file pathtype $path] eq "relative"} { set line ".include \"[file join $root $path]\"" }
        }
        append out $line \n
    }
    if {$core != 1} { error "benches/$name.spice includes cells/thurn_core.spice $core times, not once" }
    return $out
}
