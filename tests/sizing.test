# sizing.test: sizing/lna_size.tcl on hand-computed cases (tests/cases/sizing_*.case)
# Run: make sizing-test, or tclsh tests/sizing.test (exit status 1 when any test fails).

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root sizing lna_size.tcl]
source $script

# Case file as a dict; its comment lines (#) hold the working
proc case {name} {
    set fh [open [file join $::root tests cases $name.case]]
    set text [read $fh]
    close $fh
    set body {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} continue
        append body $line \n
    }
    return $body
}
# |got - want| within tol of |want|
proc near {got want tol} {
    expr {abs($got - $want) <= $tol * max(abs($want), 1e-300)}
}
# Script run as a command: {status stdout+stderr}
proc run_script {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} out opts]
    if {$status} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    list $status $out
}

# (a) Rg = Rch = 0: Shaeffer and Lee's closed form
test closed-form-1 {Rg = Rch = 0: the match gives Ls = Rs/wT and Lg = 1/(w0^2 Cgs) - Ls} -body {
    set c [case sizing_closed_form]
    set sols [::lna_size::solve_match [dict get $c input] [dict get $c network]]
    lassign [lindex $sols 0] ls lg
    set tol [dict get $c tolerance]
    list [llength $sols] [near $ls [dict get $c expect ls] $tol] [near $lg [dict get $c expect lg] $tol]
} -result {1 1 1}

test closed-form-2 {Rg = Rch = 0: F is Shaeffer and Lee's closed form} -body {
    set c [case sizing_closed_form]
    lassign [lindex [::lna_size::solve_match [dict get $c input] [dict get $c network]] 0] ls lg
    set f [dict get [::lna_size::noise_factor [dict get $c input] [dict get $c network] $ls $lg] f]
    near $f [dict get $c expect f] [dict get $c tolerance]
} -result 1

# (b) dropping Rch raises Ls by Rch/wT, w0 fixed
test rch-ls-1 {dropping Rch raises the solved Ls by Rch/wT} -body {
    set c [case sizing_rch_ls]
    set dev [dict get $c input]; set net [dict get $c network]; set e [dict get $c expect]
    lassign [lindex [::lna_size::solve_match $dev $net] 0] ls1 lg1
    lassign [lindex [::lna_size::solve_match [dict replace $dev rch 0.0] $net] 0] ls2 lg2
    set tol [dict get $c tolerance]
    set wt [expr {[dict get $dev gm] / [dict get $dev cgs]}]
    list [near $ls1 [dict get $e ls_rch] $tol] [near $ls2 [dict get $e ls_norch] $tol] \
        [near [expr {$ls2 - $ls1}] [dict get $e dls] 1e-4] \
        [near [expr {$ls2 - $ls1}] [expr {[dict get $dev rch] / $wt}] 1e-4] \
        [near $lg1 [dict get $e lg_rch] $tol] [near $lg2 [dict get $e lg_norch] $tol]
} -result {1 1 1 1 1 1}

test rch-ls-2 {with and without Rch the match holds at the same w0} -body {
    set c [case sizing_rch_ls]
    set dev [dict get $c input]; set net [dict get $c network]
    set out {}
    foreach d [list $dev [dict replace $dev rch 0.0]] {
        lassign [lindex [::lna_size::solve_match $d $net] 0] ls lg
        lassign [::lna_size::zin $d $net $ls $lg] re im
        lappend out [expr {abs($re - 50.0) < 1e-6 && abs($im) < 1e-6}]
    }
    set out
} -result {1 1}

# (c) c -> -c raises F
test correlation-1 {flipping c raises F by the closed form's amount} -body {
    set c [case sizing_correlation]
    set dev [dict get $c input]; set net [dict get $c network]; set e [dict get $c expect]
    lassign [lindex [::lna_size::solve_match $dev $net] 0] ls lg
    set fp [dict get [::lna_size::noise_factor $dev $net $ls $lg] f]
    set fm [dict get [::lna_size::noise_factor $dev [dict replace $net c -0.395] $ls $lg] f]
    set tol [dict get $c tolerance]
    list [near $fp [dict get $e f_plus] $tol] [near $fm [dict get $e f_minus] $tol] \
        [near [expr {$fm - $fp}] [dict get $e rise] 1e-3] [expr {$fm > $fp}]
} -result {1 1 1 1}

test correlation-2 {flipping c raises the least F of the whole sizing sweep} -body {
    set plus [::lna_size::size [::lna_size::options {-c 0.395}]]
    set minus [::lna_size::size [::lna_size::options {-c -0.395}]]
    expr {[dict get $minus f] > [dict get $plus f]}
} -result 1

# Node equations against eqs. 5 and 6
test eq6-1 {the node equations give eq. 5's Zin and eq. 6's A and B} -body {
    set c [case sizing_eq6]
    set dev [dict get $c input]; set net [dict get $c network]; set e [dict get $c expect]
    set ls [dict get $c inductors ls]; set lg [dict get $c inductors lg]
    lassign [::lna_size::zin $dev $net $ls $lg] zre zim
    set n [::lna_size::noise_factor $dev $net $ls $lg]
    lassign [dict get $n a] are aim
    lassign [dict get $n b] bre bim
    set tol [dict get $c tolerance]
    list [near $zre [dict get $e zin_re] $tol] [near $zim [dict get $e zin_im] $tol] \
        [near $are [dict get $e a_re] $tol] [near $aim [dict get $e a_im] $tol] \
        [near $bre [dict get $e b_re] $tol] [near $bim [dict get $e b_im] $tol]
} -result {1 1 1 1 1 1}

# Kit gate resistance, RGO per instance included
test kit-rg-1 {the kit's gate resistance of 16 instances of 5 fingers} -body {
    set c [case sizing_kit_rg]
    set i [dict get $c input]; set e [dict get $c expect]; set tol [dict get $c tolerance]
    lassign [::lna_size::kit_rg [dict get $i wf] [dict get $i k] [dict get $i ng] 2] r2
    lassign [::lna_size::kit_rg [dict get $i wf] [dict get $i k] [dict get $i ng] 1] r1
    list [near $r2 [dict get $e rg_ngcon2] $tol] [near $r1 [dict get $e rg_ngcon1] $tol]
} -result {1 1}

# M2 from the headroom target on the table's rows, its values, and its term of F
proc m2_points {} {
    ::lna_size::vgs2_points [::lna_size::rows_for [::lna_size::load_table ""] 1e-6]
}
proc m2_run {h args} {
    dict with h {}
    foreach {name value} $args { set $name $value }
    ::lna_size::m2_fingers [m2_points] $id $k2 $wf $ng2min $ng2max $vcas $vsrc $vdsat1 $dvgs2 $target
}

test cascode-1 {the case's rows are the device table's, as the script reads them} -body {
    set pts [m2_points]
    lmap r [dict get [case sizing_cascode] rows] {
        lassign $r d v
        expr {[llength [lsearch -all -inline -exact -index 0 -real $pts $d]] == 1
              && [near [lindex [lsearch -inline -exact -index 0 -real $pts $d] 1] $v 1e-9]}
    }
} -result {1 1 1 1 1}

test cascode-2 {the fewest M2 fingers that meet the headroom target at every corner} -body {
    set c [case sizing_cascode]
    set e [dict get $c expect_headroom]
    set r [m2_run [dict get $c headroom]]
    list [dict get $r ng2] [near [dict get $r vgs2_table] [dict get $e vgs2_table] 1e-6] \
        [near [dict get $r corners ss_hot headroom] [dict get $e ss_hot] 1e-5] \
        [near [dict get $r corners ss_cold headroom] [dict get $e ss_cold] 1e-5] \
        [near [dict get $r headroom] [dict get $e ss_cold] 1e-5] [dict get $r worst]
} -result {12 1 1 1 1 ss_cold}

test cascode-3 {one finger fewer misses the target, and the script says by how much} -body {
    set c [case sizing_cascode]
    set status [catch {m2_run [dict get $c headroom] ng2min 11 ng2max 11} msg]
    list $status [expr {$msg eq [dict get $c expect_eleven]}]
} -result {1 1}

test cascode-4 {a target that no width in range meets is an error naming the widest's headroom} -body {
    set c [case sizing_cascode]
    set e [dict get $c expect_target]
    set status [catch {m2_run [dict get $c headroom] target [dict get $e target]} msg]
    list $status [expr {$msg eq [dict get $e message]}]
} -result {1 1}

test cascode-5 {M2's conductance, capacitance on n1 and gd0 from the table at its density} -body {
    set c [case sizing_cascode]
    set e [dict get $c expect_m2]
    set data [::lna_size::rows_for [::lna_size::load_table ""] 1e-6]
    set m [::lna_size::m2_device $data [::lna_size::options {}] 6e-3 [dict get $e ng2]]
    list [near [dict get $m g2] [dict get $e g2] 1e-5] [near [dict get $m c2] [dict get $e c2] 1e-5] \
        [near [dict get $m gd02] [dict get $e gd02] 1e-5]
} -result {1 1 1}

test cascode-6 {M2's term of F on the reference's device is the classic cascode term} -body {
    set c [case sizing_cascode]
    set dev [dict get $c input]; set net [dict get $c network]; set e [dict get $c expect]
    lassign [lindex [::lna_size::solve_match $dev $net] 0] ls lg
    set n [::lna_size::noise_factor $dev $net $ls $lg]
    set tol [dict get $c tolerance]
    list [near [dict get $n f_m2] [dict get $e f_m2] $tol] [near [dict get $n f] [dict get $e f] $tol]
} -result {1 1}

test cascode-7 {the defaults choose the case's 12 fingers and print M2, the headroom and F} -body {
    set e [dict get [case sizing_cascode] expect_headroom]
    lassign [run_script] status out
    set v [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set v $name $value }
    }
    list $status [dict get $v m2_k] [dict get $v m2_ng] [dict get $v headroom_corner] \
        [near [dict get $v headroom_ss_cold_v] [dict get $e ss_cold] 2e-3] \
        [near [dict get $v headroom_ss_hot_v] [dict get $e ss_hot] 2e-3] \
        [expr {[dict get $v f_m2] > 0 && [dict get $v cn1_ff] > [dict get $v m2_cs_ff]}] \
        [near [dict get $v f] [expr {[dict get $v f_rg] + [dict get $v f_lg] + [dict get $v f_ls] \
            + [dict get $v f_ng] + [dict get $v f_nd] + [dict get $v f_c] + [dict get $v f_m2] + 1}] 2e-4]
} -result {0 16 12 ss_cold 1 1 1 1}

test cascode-8 {a target that no width meets prints no choice} -body {
    lassign [run_script -headroom 0.2] status out
    list $status [regexp -line {^m2_ng = } $out] [regexp -line {^nf_db = } $out]
} -result {1 0 0}

# The gain step's groups (tests/cases/sizing_groups.case)
test groups-1 {the instances on VCAS nearest the step asked, and the step they give} -body {
    lmap g [dict get [case sizing_groups] groups] {
        set r [::lna_size::m2_groups 16 [dict get $g step] 12 18]
        expr {[dict get $r ka] == [dict get $g ka] && [dict get $r kb] == [dict get $g kb]
              && [dict get $r kc] == [dict get $g kc] && [near [dict get $r step_db] [dict get $g step_db] 1e-6]}
    }
} -result {1 1 1}

test groups-2 {a step whose nearest group falls outside the window is an error naming it} -body {
    set e [dict get [case sizing_groups] expect_over]
    set status [catch {::lna_size::m2_groups 16 [dict get $e step] 12 18} msg]
    list $status [expr {$msg eq [dict get $e message]}]
} -result {1 1}

test groups-3 {the off group's capacitance on n1 joins M2's at the defaults} -body {
    set e [dict get [case sizing_groups] expect_off]
    set c [case sizing_cascode]
    set o [::lna_size::options {}]
    set data [::lna_size::rows_for [::lna_size::load_table ""] 1e-6]
    set best [dict create id 6e-3 vod 0.3058]
    set m [::lna_size::cascode $o $data $best]
    list [dict get $m ng2] [dict get $m kc] [near [dict get $m c2off] [dict get $e c2off] 1e-5] \
        [near [dict get $m c2] [dict get $e c2] 1e-5]
} -result {12 12.5 1 1}

test groups-4 {the off group's capacitance counts in M2's term of F} -body {
    set c [case sizing_groups]
    set n [dict get [case sizing_cascode] network]
    set dev [dict get $c input_off]; set e [dict get $c expect_f]
    lassign [lindex [::lna_size::solve_match $dev $n] 0] ls lg
    set r [::lna_size::noise_factor $dev $n $ls $lg]
    set tol [dict get $c tolerance]
    list [near [dict get $r f_m2] [dict get $e f_m2] $tol] [near [dict get $r f] [dict get $e f] $tol]
} -result {1 1}

# (d) bad input: a message on stderr and a non-zero exit
foreach name {sizing_bad_power sizing_bad_f0 sizing_no_match sizing_no_headroom} {
    test bad-input-$name "[string map {sizing_ {}} $name]: non-zero exit with a message" -body {
        set c [case $name]
        lassign [run_script {*}[dict get $c args]] status out
        list $status [string match "*[dict get $c expect message]*" $out]
    } -result [list [dict get [case $name] expect status] 1]
}

# Defaults: a choice as name = value lines
test good-input {the defaults size the stage and print name = value lines} -body {
    lassign [run_script] status out
    list $status [regexp -line {^nf_db = [0-9.]+$} $out] [regexp -line {^ls_nh = [0-9.]+$} $out]
} -result {0 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
