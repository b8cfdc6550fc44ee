# Centring of Lg and Ct between the extraction's bounds

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Read the options: the points of Lg (board) and Ct's side (on chip; set on the extraction's MIM,
# its wiring as drawn), the corners, and the runs at once
set opts [dict create \
    -lg {3.2n 3.25n 3.3n 3.35n 3.4n 3.45n 3.5n} \
    -ct {2.0u 2.5u 3.0u} \
    -corners {tt ss_hot ss_cold ff_cold} \
    -jobs 2 \
    -signoff signoff]
foreach {key value} $argv {
    if {![dict exists $opts $key]} { puts stderr "centring: unknown option $key"; exit 1 }
    dict set opts $key $value
}
dict with opts {}
set bounds {lower upper}
set dir [file join build centring]
file mkdir $dir

# Name a point's bench by its bound, Lg and Ct
proc bench_name {bound lg ct} {
    return [string map {. p} "${bound}_lg${lg}_ct$ct"]
}

# Write a configuration: the LNA's, with one upper_bound.tcl bench a point and bound
set toml [file join $dir centring.toml]
set fh [open $toml w]
puts $fh "include = \"signoff/thurn.toml\""
foreach lg ${-lg} {
    foreach ct ${-ct} {
        foreach bound $bounds {
            puts $fh "\n\[\[bench\]\]\nname = \"[bench_name $bound $lg $ct]\""
            puts $fh "command = \"tclsh benches/upper_bound.tcl -bound $bound -lg $lg -ct $ct\""
            puts $fh "cell = \"thurn_core\""
        }
    }
}
close $fh

# List the runs: every point, bound and corner
set queue {}
foreach lg ${-lg} {
    foreach ct ${-ct} {
        foreach bound $bounds {
            foreach corner ${-corners} { lappend queue [list $lg $ct $bound $corner] }
        }
    }
}
set total [llength $queue]
set running 0
set results [dict create]
set failed {}

# Start the next run in the queue
proc start {} {
    global queue running toml -signoff
    if {![llength $queue]} return
    set queue [lassign $queue run]
    lassign $run lg ct bound corner
    set name [bench_name $bound $lg $ct]
    set out [file join build centring runs ${name}_$corner]
    set pipe [open "|${-signoff} sim $toml $name --corner $corner --samples 0 --out $out 2>@1" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $pipe $run {}]
    incr running
}

# Read a run's output; on its end, keep its figures and start the next
proc collect {pipe run text} {
    global running results failed done
    append text [read $pipe]
    if {![eof $pipe]} {
        fileevent $pipe readable [list collect $pipe $run $text]
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    lassign $run lg ct bound corner
    set name [bench_name $bound $lg $ct]
    set figures {}
    foreach line [split $text \n] {
        if {[string match "$name $corner: *" $line]} {
            foreach pair [split [string range $line [string length "$name $corner: "] end] ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]} {
                    dict set figures [regsub "^${bound}_" $key {}] $value
                }
            }
        }
    }
    if {$status || ![dict exists $figures s11_db] || ![dict exists $figures s21_db]} {
        lappend failed $run
        puts stderr "centring: FAILED $run: [lindex [split [string trim $text] \n] end]"
    } else {
        dict set results $run $figures
    }
    incr running -1
    start
    if {$running == 0} { set done 1 }
}

puts stderr "centring: $total runs, ${-jobs} at once, configuration $toml"
for {set i 0} {$i < ${-jobs}} {incr i} { start }
vwait done
if {[llength $failed]} { puts stderr "centring: [llength $failed] runs failed"; exit 1 }

# Sum up each point: the worst S11, S21 and NF over the corners on each bound, the least margin
# to the specification's S11 (-8 dB) and S21 (10 dB), and the frequencies at tt
set out [open [file join $dir centring.txt] w]
set head [format "%-6s %-5s | %-34s | %-34s | %s" Lg Ct \
    "lower: S11 S21 NF worst, f11 f21 tt" "upper: S11 S21 NF worst, f11 f21 tt" "margin dB"]
foreach chan [list stdout $out] { puts $chan $head }
set best {}
foreach lg ${-lg} {
    foreach ct ${-ct} {
        set row [format "%-6s %-5s" $lg $ct]
        set margin 1e9
        foreach bound $bounds {
            set s11 -1e9
            set s21 1e9
            set nf -1e9
            set f11 -
            set f21 -
            foreach corner ${-corners} {
                set f [dict get $results [list $lg $ct $bound $corner]]
                set s11 [expr {max($s11, [dict get $f s11_db])}]
                set s21 [expr {min($s21, [dict get $f s21_db])}]
                if {[dict exists $f nf_db]} { set nf [expr {max($nf, [dict get $f nf_db])}] }
                if {$corner eq "tt"} {
                    set f11 [dict get $f s11_min_ghz]
                    set f21 [dict get $f s21_peak_ghz]
                }
            }
            set margin [expr {min($margin, -8.0 - $s11, $s21 - 10.0)}]
            append row [format " | %6.2f %6.2f %5.2f, %5s %5s" $s11 $s21 $nf $f11 $f21]
        }
        append row [format " | %6.2f" $margin]
        foreach chan [list stdout $out] { puts $chan $row }
        if {$best eq {} || $margin > [lindex $best 2]} { set best [list $lg $ct $margin] }
    }
}
set line [format "best: Lg %s, Ct %s: least margin %.2f dB to S11 <= -8 dB and S21 >= 10 dB on both bounds" {*}$best]
foreach chan [list stdout $out] { puts $chan $line }
close $out
