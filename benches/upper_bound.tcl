# Upper-bound bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model spice.tcl]

proc say {msg} { puts stderr "upper_bound: $msg"; flush stderr }
proc fail {msg} { puts stderr "upper_bound: FAILED: $msg"; exit 1 }

# Read the options: the bound, the board's Lg (board_in's own when empty), Ct's side (the
# netlist's when empty) and the decks
set opts [dict create -bound upper -lg {} -ct {} -decks {sp noise}]
foreach {key value} $argv {
    if {![dict exists $opts $key]} { fail "unknown option $key (known: [dict keys $opts])" }
    dict set opts $key $value
}
dict with opts {}
set bound ${-bound}
if {$bound ni {upper lower}} { fail "-bound is upper or lower, not $bound" }

if {[catch {spice::setup} setting]} { fail $setting }
dict with setting {}
say "corner $corner, $bound bound, Lg [expr {${-lg} eq {} ? {of the board} : ${-lg}}],\
 Ct [expr {${-ct} eq {} ? {as drawn} : ${-ct}}], in $dir"

# Read the core's netlist
set fh [open $netlist]
set text [read $fh]
close $fh

# Set pre_layout=1 on every RF transistor (rfmode=1) for the upper bound: the kit's overlap and
# fringe estimate on top of the extraction's capacitance
set rf 0
set lines {}
foreach line [split $text \n] {
    if {$bound eq "upper" && [regexp {\mrfmode=1\M} $line]} {
        if {![regsub {\mpre_layout=0\M} $line pre_layout=1 line]} {
            fail "an RF transistor has no pre_layout=0 to set: $line"
        }
        incr rf
    }
    lappend lines $line
}
if {$bound eq "upper" && $rf == 0} { fail "the netlist has no RF transistor (rfmode=1)" }

# Set Ct's side on the tank's MIM when asked
if {${-ct} ne {}} {
    set hits [lsearch -all -regexp $lines {^xload\.XCt\s}]
    if {[llength $hits] != 1} { fail "[llength $hits] lines of xload.XCt in the netlist, not one" }
    set i [lindex $hits 0]
    set line [lindex $lines $i]
    if {![regsub {\ml=\S+} $line "l=${-ct}" line] || ![regsub {\mw=\S+} $line "w=${-ct}" line]} {
        fail "xload.XCt has no w and l: $line"
    }
    lset lines $i $line
}
set core [spice::write $dir thurn_core_$bound.spice [join $lines \n]]
say "$rf RF transistors at pre_layout=1"

# Run each deck on that netlist, Lg set on board_in when asked; the noise deck writes its
# contributions in the run's folder
cd $dir
set names {sp {s21_db s11_db k_min b1_min s11_min_ghz s21_peak_ghz} noise {nf_db}}
set figures [dict create]
foreach deck ${-decks} {
    if {![dict exists $names $deck]} { fail "no deck $deck (known: [dict keys $names])" }
    if {[catch {spice::bench $deck $header $core} text]} { fail $text }
    if {${-lg} ne {}} {
        set n [regsub -all -line {^(X\S+\s+\S+\s+\S+\s+board_in)\s*$} $text "\\1 lg=${-lg}" text]
        if {$n != 1} { fail "benches/$deck.spice has $n board_in instances, not one" }
    }
    if {[catch {spice::run $dir $deck $text} vals]} { fail $vals }
    if {[catch {spice::need $vals [dict get $names $deck] "$deck on the $bound bound"} got]} { fail $got }
    foreach name [dict get $names $deck] value $got { dict set figures $name $value }
}

# Print the figures under the bound's name
set print {s11_db s21_db nf_db k_min b1_min s11_min_ghz s21_peak_ghz}
foreach name $print {
    if {[dict exists $figures $name]} {
        puts [format "%s_%s = %.6g" $bound $name [dict get $figures $name]]
    }
}
