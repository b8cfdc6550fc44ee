# ngspice run folder for the sizing scripts

# Make a run folder NAME.PID under TMPDIR (else /tmp) with a .spiceinit that loads the kit's OSDI
# models and runs one thread; return its path
proc ngspice_run_folder {name} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set run [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] $name.[pid]]
    file mkdir $run
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set fh [open [file join $run .spiceinit] w]
    puts $fh "set num_threads=1"
    foreach m {psp103.osdi psp103_nqs.osdi r3_cmc.osdi} { puts $fh "osdi '[file join $osdi $m]'" }
    close $fh
    return $run
}
