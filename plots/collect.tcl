# Plot data collector: a plot bench's post script
# Copies each NAME.dat of the run's folder to build/plots/NAME_CORNER.dat (NAME_low_CORNER.dat
# when signoff sim ran it at lowgain=1), and fails when one is missing, holds no data row or holds
# a nan; writes the corner's key title to corner_CORNER.txt.
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
# Take the gain mode from the run's parameter, high gain when it is not set
set mode {}
if {[info exists env(SIGNOFF_LOWGAIN)]} {
    # Read it as a number: signoff passes 0.0 and 1.0
    set lg $env(SIGNOFF_LOWGAIN)
    if {![string is double -strict $lg] || ($lg != 0 && $lg != 1)} {
        puts stderr "collect: SIGNOFF_LOWGAIN is $lg, not 0 or 1"
        exit 1
    }
    if {$lg == 1} { set mode _low }
}
set out [file join [pwd] build plots]
file mkdir $out

# Data files of this run
set files [lsort [glob -nocomplain -directory $dir *.dat]]
if {[llength $files] == 0} {
    puts stderr "collect: no .dat file in $dir"
    exit 1
}

# Check and copy each
foreach f $files {
    set fh [open $f r]
    set text [read $fh]
    close $fh
    set rows 0
    set first 1
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} continue
        # the first line may name the columns (wrdata with wr_vecnames)
        if {$first && ![string is double -strict [lindex $line 0]]} {
            set first 0
            continue
        }
        set first 0
        foreach v $line {
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
                puts stderr "collect: [file tail $f] at $corner holds a non-number: $line"
                exit 1
            }
        }
        incr rows
    }
    if {$rows < 2} {
        puts stderr "collect: [file tail $f] at $corner holds $rows data rows"
        exit 1
    }
    set name [file rootname [file tail $f]]
    file copy -force $f [file join $out ${name}${mode}_$corner.dat]
    puts "collect: ${name}${mode}_$corner.dat, $rows rows"
}

# Key title: the corner's name and conditions
set fh [open [file join $out corner_$corner.txt] w]
puts $fh "$corner ($env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C)"
close $fh
