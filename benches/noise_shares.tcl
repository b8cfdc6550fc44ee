# noise_shares: shares of F - 1 by block, the noise bench's post script
# share = (group's output noise / total output noise)^2 * (F - 1), from noise_contrib.txt (the
# deck's `print all`) and cells.spice (the run's netlist), both in $SIGNOFF_DIR. In lna_core, M1,
# M2 (its three groups, gates on vcas, vcash and vcasl) and the bias mirror's Mb and Mn by gate
# net (rfin, vcas, vcash, vcasl, mirror), since extracted netlists rename the devices.
# Any unread line, missing vector or unclassified lna_core device exits non-zero.

# Noise vectors
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
set path [file join $dir noise_contrib.txt]
if {![file readable $path]} { puts stderr "noise_shares: no $path"; exit 1 }
set f [open $path]
set vals [dict create]
foreach line [split [read $f] "\n"] {
    if {[string trim $line] eq ""} continue
    if {![regexp {^(.*\S)\s*=\s*(\S+)$} $line -> name value] || ![string is double -strict $value]} {
        puts stderr "noise_shares: unread line: $line"; exit 1
    }
    dict set vals $name $value
}
close $f
foreach need {onoise_spectrum fm1} {
    if {![dict exists $vals $need]} { puts stderr "noise_shares: no $need"; exit 1 }
}
set total [dict get $vals onoise_spectrum]

# lna_core's devices by role, from the run's netlist (continuation lines joined)
set cpath [file join $dir cells.spice]
if {![file readable $cpath]} { puts stderr "noise_shares: no $cpath"; exit 1 }
set fh [open $cpath]
set lines {}
foreach line [split [read $fh] "\n"] {
    if {[string match "+*" $line] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
close $fh
set role [dict create]
set inside 0
foreach line $lines {
    set words [string tolower [string trim $line]]
    # lna_core's own subcircuit, or its devices (xcore.*) in the flat core's extraction
    if {[string match ".subckt lna_core *" $words]} { set inside lna_core; continue }
    if {[string match ".subckt thurn_core *" $words]} { set inside thurn_core; continue }
    if {$inside eq "0"} continue
    if {[string match ".ends*" $words]} { if {$inside eq "lna_core"} break; set inside 0; continue }
    if {$inside eq "thurn_core"} {
        if {![string match "xcore.*" $words]} continue
        set words [string range $words 6 end]
    }
    if {![string match "x*" $words]} continue
    set model [lsearch -inline -regexp [lrange $words 1 end] {^(sg13_lv_nmos|sg13_lv_pmos|rppd|rsil|cap_cmim)$}]
    set nodes [lrange $words 1 [expr {[lsearch -exact $words $model] - 1}]]
    set name [lindex $words 0]
    # Class each device: M1 and M2 by gate net; Rdc2 (rsil, in M2c's drains) with the cascode
    switch -- $model {
        sg13_lv_nmos {
            switch -- [lindex $nodes 1] {
                rfin { dict set role $name m1 }
                vcas - vcash - vcasl { dict set role $name m2 }
                mirror { dict set role $name bias }
                default { puts stderr "noise_shares: lna_core device $name has its gate on [lindex $nodes 1]"; exit 1 }
            }
        }
        rppd { dict set role $name riso }
        rsil { dict set role $name m2 }
        cap_cmim { dict set role $name cvcas }
        default { puts stderr "noise_shares: unread lna_core line: $line"; exit 1 }
    }
}
if {![dict size $role]} { puts stderr "noise_shares: no lna_core in $cpath"; exit 1 }
set fm1 [dict get $vals fm1]

# Devices: the shortest names, as their parts add a suffix (_idid, _thermal, ...)
set names [lsort [lsearch -all -inline -glob [dict keys $vals] onoise_*]]
set names [lsearch -all -inline -not -exact $names onoise_spectrum]
set devices {}
foreach n $names {
    set part 0
    foreach m $names {
        if {$m ne $n && ([string first "${m}_" $n] == 0 || [string first "$m " $n] == 0)} { set part 1; break }
    }
    if {!$part} { lappend devices $n }
}

# Groups by where the device sits, each with its budgeted share of F - 1 at tt
set groups {
    m1    {}              0.40
    m2    {}              0.05
    riso  {}              0.015
    lg    {*xbrd.*}       0.09
    ls    {*xdut.xls.* *xdut.rfs *xdut.rgs}   0.04
    tank  {*xdut.xld.* *xdut.rfd *xload.*} ""
    buf   {*xbuf.*}       ""
    bias  {*xbias.*}      ""
}
# Sum of squares by group
set sums [dict create]
set shown 0.0
foreach d $devices {
    set v [dict get $vals $d]
    set g other
    if {[regexp {\.xcore\.([^.]+)\.} $d -> inst]} {
        if {![dict exists $role $inst]} { puts stderr "noise_shares: $d is in no lna_core role"; exit 1 }
        set g [dict get $role $inst]
        if {$g eq "cvcas"} { set g other }
    }
    if {$g eq "other"} {
        foreach {name pats budget} $groups {
            foreach p $pats { if {[string match $p $d]} { set g $name; break } }
            if {$g ne "other"} break
        }
    }
    if {![dict exists $sums $g]} { dict set sums $g 0.0 }
    dict set sums $g [expr {[dict get $sums $g] + $v * $v}]
}
# Shares, as name = value lines
set sumshare 0.0
foreach {name pats budget} [concat $groups {other {} ""}] {
    set p2 [expr {[dict exists $sums $name] ? [dict get $sums $name] : 0.0}]
    set share [expr {$p2 / ($total * $total) * $fm1}]
    set sumshare [expr {$sumshare + $share}]
    puts [format "share_%s = %.4f" $name $share]
}
# Sum of the shares, F - 1 when every source was read
puts [format "share_sum = %.4f" $sumshare]
