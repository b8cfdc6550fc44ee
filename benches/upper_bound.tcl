# Bounds bench: the extraction's lower and upper bound

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model spice.tcl]

proc say {msg} { puts stderr "upper_bound: $msg"; flush stderr }
proc fail {msg} { puts stderr "upper_bound: FAILED: $msg"; exit 1 }

# Read the options: the bound (upper, lower, or both with their centre), the board's Lg
# (board_in's own when empty), Ct's side (the netlist's when empty), the decks (a list, or
# names joined by commas), port 2's impedance in the package deck (its own z2 when empty) and
# the gain mode (-lowgain 0, high gain, or 1)
set opts [dict create -bound upper -lg {} -ct {} -decks {sp noise} -z2 {} -lowgain 0]
foreach {key value} $argv {
    if {![dict exists $opts $key]} { fail "unknown option $key (known: [dict keys $opts])" }
    dict set opts $key $value
}
dict with opts {}
# a command line may name the decks with commas: sp,package
set -decks [string map {, " "} ${-decks}]
set bounds [expr {${-bound} eq "both" ? {lower upper} : [list ${-bound}]}]
if {${-bound} ni {upper lower both}} { fail "-bound is upper, lower or both, not ${-bound}" }
if {${-lowgain} ni {0 1}} { fail "-lowgain is 0 or 1, not ${-lowgain}" }

if {[catch {spice::setup} setting]} { fail $setting }
dict with setting {}
say "corner $corner, bound ${-bound}, Lg [expr {${-lg} eq {} ? {of the board} : ${-lg}}],\
 Ct [expr {${-ct} eq {} ? {as drawn} : ${-ct}}], in $dir"

# Read the core's netlist
set fh [open $netlist]
set text [read $fh]
close $fh

# Write a bound's netlist: pre_layout=1 on every RF transistor (rfmode=1) for the upper bound,
# the kit's overlap and fringe estimate on top of the extraction's capacitance; Ct's side on
# the tank's MIM when asked
proc bound_netlist {bound text} {
    global dir -ct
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
    say "$bound bound: $rf RF transistors at pre_layout=1"
    return [spice::write $dir thurn_core_$bound.spice [join $lines \n]]
}

# Run each deck on each bound's netlist, Lg set when asked (the deck's .param lg, else on
# board_in); the noise deck writes its contributions in the run's folder
cd $dir
set names {sp {s21_db s11_db k_min b1_min s11_min_ghz s21_peak_ghz} noise {nf_db}
    package {pkg_s11_db pkg_s21_db pkg_k_min pkg_b1_min} package_noise {pkg_nf_db}}
set figures [dict create]
foreach bound $bounds {
    set core [bound_netlist $bound $text]
    foreach deck ${-decks} {
        if {![dict exists $names $deck]} { fail "no deck $deck (known: [dict keys $names])" }
        if {[catch {spice::bench $deck $header $core} deck_text]} { fail $deck_text }
        if {${-lg} ne {} && ![regsub -all -line {^(\.param\s.*\m)lg=\S+} $deck_text "\\1lg=${-lg}" deck_text]} {
            set n [regsub -all -line {^(X\S+\s+\S+\s+\S+\s+board_in)\s*$} $deck_text "\\1 lg=${-lg}" deck_text]
            if {$n != 1} { fail "benches/$deck.spice has $n board_in instances and no .param lg, not one" }
        }
        if {${-z2} ne {} && ![regsub -all -line {^(\.param\s.*\m)z2=\S+} $deck_text "\\1z2=${-z2}" deck_text]} {
            fail "benches/$deck.spice has no .param z2 to set"
        }
        if {![regsub -all -line {^(\.param\s.*\m)lowgain=\S+} $deck_text "\\1lowgain=${-lowgain}" deck_text]} {
            fail "benches/$deck.spice has no .param lowgain to set"
        }
        if {[catch {spice::run $dir ${deck}_$bound $deck_text} vals]} { fail $vals }
        if {[catch {spice::need $vals [dict get $names $deck] "$deck on the $bound bound"} got]} { fail $got }
        foreach name [dict get $names $deck] value $got { dict set figures $bound $name $value }
    }
}

# Print the figures under each bound's name
set print {s11_db s21_db nf_db k_min b1_min s11_min_ghz s21_peak_ghz
    pkg_s11_db pkg_s21_db pkg_nf_db pkg_k_min pkg_b1_min}
foreach bound $bounds {
    foreach name $print {
        if {[dict exists $figures $bound $name]} {
            puts [format "%s_%s = %.6g" $bound $name [dict get $figures $bound $name]]
        }
    }
}

# Print the centre between the bounds when both run the sp deck: the mean of S11's minimum and
# of S21's peak
if {${-bound} eq "both" && "sp" in ${-decks}} {
    foreach name {s11_min_ghz s21_peak_ghz} {
        if {![dict exists $figures lower $name] || ![dict exists $figures upper $name]} {
            fail "no $name on both bounds for the centre"
        }
        set mid [expr {([dict get $figures lower $name] + [dict get $figures upper $name]) / 2.0}]
        puts [format "centre_%s = %.6g" $name $mid]
    }
}
