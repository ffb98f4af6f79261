package require tcltest 2
namespace import tcltest::*

namespace eval agree_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join $root build tests agree]
}
source [file join $agree_test::root tests child.tcl]
source [file join $agree_test::root bench agree.tcl]

file delete -force $agree_test::scratch
file mkdir $agree_test::scratch

# a signoff-like header for the typical corner, written at test time
set agree_test::header [file join $agree_test::scratch header_tt.spice]
set out [open $agree_test::header w]
puts $out [join [list ".option seed=1" [copump::spice::kit_models tt] ".temp 27"] \n]
close $out

# bench/agree.tcl in a child with signoff's variables, read back as {exit status, stdout, stderr}
proc agree_test::start {name environment args} {
    variable root
    variable scratch
    global env
    set dir [file join $scratch $name]
    file mkdir $dir
    set values [dict merge [dict create SIGNOFF_DIR $dir SIGNOFF_PROCESS tt SIGNOFF_TEMP 27 SIGNOFF_CORNER tt] $environment]
    # unsetting the whole env array would cut its link to the environment, so each key is put back
    set saved [dict create]
    dict for {key value} $values {
        if {[info exists env($key)]} {
            dict set saved $key $env($key)
        }
        if {$value eq ""} {
            unset -nocomplain env($key)
        } else {
            set env($key) $value
        }
    }
    child_start $name [file join $scratch $name.stderr] [info nameofexecutable] [file join $root bench agree.tcl] {*}$args
    foreach key [dict keys $values] {
        if {[dict exists $saved $key]} {
            set env($key) [dict get $saved $key]
        } else {
            unset -nocomplain env($key)
        }
    }
}

proc agree_test::bench {name environment args} {
    start $name $environment {*}$args
    return [child_finish $name]
}

# the chain points run side by side, one ngspice process and run folder each
agree_test::start no_answer [dict create SIGNOFF_NETLIST [file join $agree_test::cases flat_n8.spice] \
        SIGNOFF_HEADER $agree_test::header] -params [file join $agree_test::cases leaky_reverse_params.tcl] \
        -pav {-5 -20} -rl 1e6 -recheck no -iterations 5 -record-periods 20
agree_test::start cin [dict create SIGNOFF_NETLIST [file join $agree_test::cases flat_n8.spice] SIGNOFF_HEADER $agree_test::header] \
        -params [file join $agree_test::root device params nfet_01v8_lvt_tt.tcl] -pav -14 -rl 1e6 -recheck no \
        -record-periods 20
agree_test::start nvt_n4 [dict create SIGNOFF_NETLIST "" SIGNOFF_HEADER $agree_test::header] \
        -params [file join $agree_test::root device params nfet_03v3_nvt_tt.tcl] -device nfet_03v3_nvt -n 4 \
        -w 10e-6 -l 0.5e-6 -cell copump_nvt_n4 \
        -netlist [list [file join $agree_test::root cells copump_nvt_half.spice] \
            [file join $agree_test::root cells copump_nvt_n4.spice]] \
        -parasitics no -recheck no -pav -10 -rl 3e5 -record-periods 20
agree_test::start workers_one [dict create SIGNOFF_NETLIST [file join $agree_test::cases flat_n8.spice] \
        SIGNOFF_HEADER $agree_test::header] -params [file join $agree_test::root device params nfet_01v8_lvt_tt.tcl] \
        -pav {-16 -12 -8} -rl 1e6 -recheck no -record-periods 10 -workers 1
agree_test::start workers_three [dict create SIGNOFF_NETLIST [file join $agree_test::cases flat_n8.spice] \
        SIGNOFF_HEADER $agree_test::header] -params [file join $agree_test::root device params nfet_01v8_lvt_tt.tcl] \
        -pav {-16 -12 -8} -rl 1e6 -recheck no -record-periods 10 -workers 3
# ngspice garbles every record of p2 only; the corner name picks the limits' conditions and the recheck
# without its long run, while the header keeps the tt models
agree_test::start garbled_p2 [dict create SIGNOFF_NETLIST [file join $agree_test::cases flat_n8.spice] \
        SIGNOFF_HEADER $agree_test::header SIGNOFF_CORNER ss_cold \
        PATH [file join $agree_test::cases garbled_p2_ngspice]:$env(PATH)] \
        -params [file join $agree_test::root device params nfet_01v8_lvt_tt.tcl] -pav {-14 -10} -rl 1e6 \
        -record-periods 20 -workers 2

proc agree_test::figures {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# the point table of a run folder as a list of dicts keyed by heading
proc agree_test::points {dir} {
    set in [open [file join $dir points.md]]
    set lines [split [string trim [read $in]] \n]
    close $in
    set headings [lmap cell [lrange [split [lindex $lines 0] |] 1 end-1] {string trim $cell}]
    return [lmap line [lrange $lines 2 end] {
        set row [dict create]
        foreach heading $headings cell [lrange [split $line |] 1 end-1] {
            dict set row $heading [string trim $cell]
        }
        set row
    }]
}

# figures of the bench

test agree-1.1 {the largest error is found in either order} -body {
    set first [list [dict create name p1 vo_error_pct 3.0] [dict create name p2 vo_error_pct 12.5]]
    list [copump::agree::worst $first vo_error_pct] [copump::agree::worst [lreverse $first] vo_error_pct]
} -result {{12.5 p2} {12.5 p2}}

test agree-1.2 {a point that did not settle keeps its error} -body {
    set rows [list [dict create name p1 settled 1 vo_error_pct 4.0] [dict create name p2 settled 0 vo_error_pct 9.0]]
    list [copump::agree::worst $rows vo_error_pct] [tcl::mathfunc::min {*}[lmap row $rows {dict get $row settled}]]
} -result {{9.0 p2} 0}

test agree-1.3 {no answer from the tool is an error of 100%} -body {
    list [copump::agree::error_pct "" 1.0] [copump::agree::error_pct 0.9 ""] [format %.4g [copump::agree::error_pct 0.9 1.0]] \
        [format %.4g [copump::agree::error_pct 1.2 1.0]]
} -result {100.0 100.0 10 20}

test agree-1.4 {an error that is not a number or an empty set of points fails} -body {
    list [catch {copump::agree::worst [list [dict create name p1 vo_error_pct nan]] vo_error_pct} message] $message \
        [catch {copump::agree::worst {} vo_error_pct} other] $other
} -result {1 {point p1: vo_error_pct 'nan' is not a number} 1 {no points to take the largest vo_error_pct from}}

# inputs

test agree-2.1 {a missing SIGNOFF_NETLIST ends the bench with a message} -body {
    lassign [agree_test::bench no_netlist [dict create SIGNOFF_NETLIST "" SIGNOFF_HEADER $agree_test::header]] code stdout stderr
    list $code $stderr
} -result {1 {agree: SIGNOFF_NETLIST is not set; the agree bench runs under signoff, or with it set in its environment}}

test agree-2.2 {a header without the model library ends the bench with a message} -body {
    lassign [agree_test::bench no_models [dict create SIGNOFF_NETLIST [file join $agree_test::cases flat_n8.spice] \
        SIGNOFF_HEADER [file join $agree_test::cases plain_header.spice]]] code stdout stderr
    list $code [string match "agree: characterise on *plain_header.spice failed: *" $stderr]
} -result {1 1}

test agree-2.3 {an odd -n or one outside 2 to 24 ends the bench with a message} -body {
    set environment [dict create SIGNOFF_NETLIST [file join $agree_test::cases flat_n8.spice] SIGNOFF_HEADER $agree_test::header]
    lassign [agree_test::bench odd_n $environment -n 5] code stdout stderr
    lassign [agree_test::bench long_n $environment -n 26] other stdout again
    list $code $stderr $other $again
} -result {1 {agree: -n 5: must be even} 1 {agree: -n 26: must be from 2 to 24}}

test agree-2.4 {a -netlist file that is missing ends the bench with a message} -body {
    set netlist [list [file join $agree_test::root cells copump_nvt_half.spice] [file join $agree_test::scratch missing_n4.spice]]
    lassign [agree_test::bench missing_netlist [dict create SIGNOFF_NETLIST "" SIGNOFF_HEADER $agree_test::header] \
        -netlist $netlist -parasitics no] code stdout stderr
    list $code [string map [list $agree_test::scratch SCRATCH] $stderr]
} -result {1 {agree: -netlist SCRATCH/missing_n4.spice cannot be read}}

test agree-2.5 {a -parasitics other than yes or no ends the bench with a message} -body {
    lassign [agree_test::bench bad_parasitics [dict create SIGNOFF_NETLIST [file join $agree_test::cases flat_n8.spice] \
        SIGNOFF_HEADER $agree_test::header] -parasitics maybe] code stdout stderr
    list $code $stderr
} -result {1 {agree: -parasitics maybe: must be one of yes no}}

test agree-2.6 {-parasitics yes on a netlist of several files ends the bench with a message} -body {
    set cells [file join $agree_test::root cells]
    lassign [agree_test::bench split_parasitics [dict create SIGNOFF_NETLIST "" SIGNOFF_HEADER $agree_test::header] \
        -netlist [list [file join $cells copump_nvt_half.spice] [file join $cells copump_nvt_n4.spice]]] code stdout stderr
    list $code $stderr
} -result {1 {agree: -parasitics yes: the tool takes one flat netlist, not 2 files; give -parasitics no}}

test agree-2.7 {a -settle-steps of 0 or past 100 ends the bench with a message} -body {
    set environment [dict create SIGNOFF_NETLIST [file join $agree_test::cases flat_n8.spice] SIGNOFF_HEADER $agree_test::header]
    lassign [agree_test::bench no_steps $environment -settle-steps 0] code stdout stderr
    lassign [agree_test::bench many_steps $environment -settle-steps 101] other stdout again
    list $code $stderr $other $again
} -match glob -result {1 {agree: -settle-steps 0:*} 1 {agree: -settle-steps 101:*}}

# a slow command first, so that the quick one behind it finishes first when workers run side by side
test agree-1.5 {the tool's answers come back in the order of their commands, a refused one as its first line} -body {
    set point {-device nfet_01v8_lvt -corner tt -rl 1e6 -n 8 -w 10e-6 -l 0.15e-6}
    set answers [copump::agree::tools [list [list sweep {*}$point -pav {-20 -15 -10}] \
        [list solve {*}$point -pav 0x10] [list solve {*}$point -pav -15]]]
    list [lindex $answers 0 0] [llength [dict get [lindex $answers 0 1] points]] [lindex $answers 1] \
        [lindex $answers 2 0] [format %.3f [dict get [lindex $answers 2 1] pav_dbm]]
} -result {1 3 {0 {copump solve: -pav 0x10: not a plain decimal number}} 1 -15.000}

# points

test agree-3.1 {a point the tool cannot answer counts as 100% and the bench prints its figures} -body {
    lassign [child_finish no_answer] code stdout stderr
    set figures [agree_test::figures $stdout]
    set rows [agree_test::points [file join $agree_test::scratch no_answer]]
    list $code [dict get $figures p1_vo_error_pct] [dict get $figures p1_settled] [dict get $figures vo_error_pct] \
        [dict get $figures settled_min] [dict get $figures coil_q] [string match "no match from the tool*" [dict get [lindex $rows 0] note]] \
        [dict get [lindex $rows 1] settled]
} -result {0 100 0 100 0 50 1 1}

test agree-3.2 {at one point the tool's cin with parasitics meets the measured cin within 10%, and without the RF net's capacitors it does not} -body {
    set netlist [file join $agree_test::cases flat_n8.spice]
    lassign [child_finish cin] code stdout stderr
    set row [lindex [agree_test::points [file join $agree_test::scratch cin]] 0]
    set simulated [dict get $row {Cin sim (fF)}]
    set tool [dict get $row {Cin tool (fF)}]

    # the same network without the wiring capacitors on RF
    set in [open $netlist]
    set lines [lsearch -all -inline -not -regexp [split [read $in] \n] {^Cw\d+ RF }]
    close $in
    set stripped [file join $agree_test::scratch flat_n8_no_rf.spice]
    set out [open $stripped w]
    puts $out [join $lines \n]
    close $out
    set answer [json::json2dict [exec [info nameofexecutable] [file join $agree_test::root bin copump] solve \
        -device nfet_01v8_lvt -params [file join $agree_test::root device params nfet_01v8_lvt_tt.tcl] -pav -14 -rl 1e6 \
        -n 8 -w 10e-6 -l 0.15e-6 -q [dict get [copump::engine::conditions tt] coil_q] -l1 [expr {[dict get $row {L1 (nH)}] * 1e-9}] \
        -c1 [expr {[dict get $row {C1 tuned (fF)}] * 1e-15}] -parasitics $stripped -json]]
    set without [expr {[dict get $answer cin] * 1e15}]
    list $code [dict get $row settled] [expr {abs($tool - $simulated) <= 0.1 * $simulated}] \
        [expr {abs($without - $simulated) > 0.1 * $simulated}]
} -result {0 1 1 1}

test agree-3.4 {at the same point the tool's peak reverse vds meets the bench's within 10%, and both are inside the rating} -body {
    set row [lindex [agree_test::points [file join $agree_test::scratch cin]] 0]
    set tool [dict get $row {reverse Vds tool (V)}]
    set simulated [dict get $row {reverse Vds sim (V)}]
    list [dict get $row settled] [expr {abs($tool - $simulated) <= 0.1 * $simulated}] \
        [dict get $row {over rating tool}] [dict get $row {over rating sim}]
} -result {1 1 0 0}

test agree-3.3 {an nvt schematic chain of four settles into 300 kohm at -10 dBm and the tool's Vo is within 15% of ngspice's} -body {
    set cells [file join $agree_test::root cells]
    lassign [child_finish nvt_n4] code stdout stderr
    set row [lindex [agree_test::points [file join $agree_test::scratch nvt_n4]] 0]
    set simulated [dict get $row {Vo sim (V)}]
    set tool [dict get $row {Vo tool (V)}]
    # a point without an answer prints a dash, which counts as a failed comparison
    set answered [expr {[string is double -strict $simulated] && [string is double -strict $tool]}]
    list $code [dict get [agree_test::figures $stdout] settled_min] [dict get $row settled] \
        [expr {$answered && $simulated > 0.02}] [expr {$answered && abs($tool - $simulated) <= 0.15 * $simulated}]
} -result {0 1 1 1 1}

# workers

# a record as a worker prints it, for the point p2 of a chain of eight
proc agree_test::record {args} {
    set row [copump::agree::blank p2 1e6 -12.0]
    foreach key {l1 c1_start c1 va_tool va_sim vo_tool vo_sim rin_tool rin_sim cin_tool cin_sim vds reverse_tool reverse_sim vgb vsb} {
        dict set row $key 1.25
    }
    dict set row vo_sim [expr {0.1 + 0.2}]
    dict set row settled 1
    dict set row regime high*
    dict set row engine_settled 1
    foreach key {time_load time_jacobian time_settle time_measure} {
        dict set row $key 1.5
    }
    dict set row transients 12
    foreach key {check_l1 check_c1 check_vo check_rin} {
        dict set row $key 2.5e-9
    }
    dict set row check_admittance {1e-05 2e-06}
    dict set row check_seeds {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}
    return [join [copump::agree::record_lines [dict merge $row $args]] \n]
}

test agree-4.1 {a worker's record reads back with every digit, and an empty figure stays empty} -body {
    set record [copump::agree::parse [agree_test::record note "not settled in 8 steps"] {p2 1e6 -12} \
        [copump::engine::chain_nodes 8]]
    list [expr {[dict get $record vo_sim] == 0.1 + 0.2}] [dict get $record vo_low] [dict get $record regime] \
        [dict get $record note] [dict get $record check_seeds]
} -result {1 {} high* {not settled in 8 steps} {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}}

test agree-4.2 {a garbled or incomplete record, or one of another point, is refused} -body {
    set nodes [copump::engine::chain_nodes 8]
    set point {p2 1e6 -12}
    set whole [agree_test::record]
    set cases [list \
        [join [lsearch -all -inline -not -glob [split $whole \n] {vsb = *}] \n] \
        "$whole\nvo_sim = 1.0" \
        [agree_test::record vo_sim 1.0e+00garbled] \
        [agree_test::record vo_sim NaN] \
        [agree_test::record settled 2] \
        [agree_test::record regime {}] \
        [agree_test::record check_seeds {0.1 0.2 0.3 0.4 0.5 0.6 0.7}] \
        [join [lsearch -all -inline -not -glob [split $whole \n] {check_admittance = *}] \n] \
        [agree_test::record name p3] \
        [agree_test::record rl 3e5] \
        "$whole\nvo_error = 3" \
        "$whole\ngarbled line" \
        [string range $whole 0 [string first "\nvgb = " $whole]]]
    lmap text $cases {
        list [catch {copump::agree::parse $text $point $nodes} message] $message
    }
} -result {{1 {the record has no vsb}} {1 {the record gives vo_sim twice}} {1 {the record's vo_sim '1.0e+00garbled' is not a number}} {1 {the record's vo_sim 'NaN' is not a number}} {1 {the record's settled '2' is not 0 or 1}} {1 {the record's regime '' is not one word}} {1 {the record has no check_seeds of 8 numbers}} {1 {the record has no check_admittance of 2 numbers}} {1 {the record is of point 'p3', not p2}} {1 {the record's rl '3e5' is not the point's 1e6}} {1 {the record gives an unknown key vo_error}} {1 {unparsed line 'garbled line'}} {1 {the record has no note}}}

test agree-4.3 {a record of a point whose engine did not settle needs nothing for the recheck} -body {
    set text [join [lsearch -all -inline -not -glob [split [agree_test::record engine_settled 0 settled 0] \n] check_*] \n]
    dict get [copump::agree::parse $text {p2 1e6 -12} [copump::engine::chain_nodes 8]] engine_settled
} -result 0

test agree-4.4 {the pool returns every job in command order, with how a failed one ended} -body {
    set jobs [copump::pool [list {sh -c {sleep 0.5; echo slow}} {sh -c {echo quick}} \
        {sh -c {echo partial; exit 3}} {sh -c {kill -SEGV $$}}] 4]
    lmap job $jobs {
        list [dict get $job status] [string trim [dict get $job output]] [dict get $job ending] \
            [expr {[dict get $job seconds] >= 0}]
    }
} -result {{0 slow {} 1} {0 quick {} 1} {1 partial {exit status 3} 1} {1 {} {killed by SIGSEGV} 1}}

test agree-4.5 {a failed worker's reason is its bench message, else its last line, else how it ended; a garbled record is named} -body {
    set errors [file join $agree_test::scratch worker.stderr]
    set out [open $errors w]
    puts $out "agree: ngspice ended before it answered\n    while executing"
    close $out
    set other [file join $agree_test::scratch other.stderr]
    set out [open $other w]
    puts $out "first\nlast words\n"
    close $out
    set failed [dict create status 1 output "" ending "exit status 1"]
    set nodes [copump::engine::chain_nodes 8]
    list [copump::agree::outcome $failed $errors {p2 1e6 -12} $nodes] \
        [copump::agree::outcome $failed $other {p2 1e6 -12} $nodes] \
        [copump::agree::outcome [dict replace $failed ending "killed by SIGKILL"] [file join $agree_test::scratch none] {p2 1e6 -12} $nodes] \
        [copump::agree::outcome [dict create status 0 output "settled = 1" ending ""] $other {p2 1e6 -12} $nodes]
} -result {{0 {ngspice ended before it answered}} {0 {last words}} {0 {killed by SIGKILL}} {0 {garbled record: the record has no name}}}

test agree-4.6 {-point without -params or with two powers is refused} -body {
    set environment [dict create SIGNOFF_NETLIST [file join $agree_test::cases flat_n8.spice] SIGNOFF_HEADER $agree_test::header]
    lassign [agree_test::bench point_no_params $environment -point p1 -pav -14 -rl 1e6] code stdout stderr
    lassign [agree_test::bench point_two_powers $environment -point p1 -pav {-14 -10} -rl 1e6 \
        -params [file join $agree_test::root device params nfet_01v8_lvt_tt.tcl]] other stdout again
    list $code $stderr $other $again
} -result {1 {agree: -point p1: give -params, one -pav and one -rl} 1 {agree: -point p1: give -params, one -pav and one -rl}}

test agree-5.1 {one worker and three print the same figures and point table} -body {
    lassign [child_finish workers_one] code one stderr
    lassign [child_finish workers_three] other three again
    set tables [lmap name {workers_one workers_three} {
        set in [open [file join $agree_test::scratch $name points.md]]
        set text [read $in]
        close $in
        set text
    }]
    list $code $other [expr {$one eq $three}] [string equal {*}$tables] [dict get [agree_test::figures $one] settled_min] \
        [regexp {^time: load .* transients; \S+ s wall, \S+ s in point workers, 1 workers$} [lindex [split $stderr \n] end]] \
        [regexp {, 3 workers$} [lindex [split $again \n] end]] [llength [glob -types d -directory [file join $agree_test::scratch workers_three] p*]]
} -result {0 0 1 1 1 1 1 3}

test agree-5.2 {a point whose worker fails has its reason and no figures, the other point and the recheck are printed and the bench fails} -body {
    lassign [child_finish garbled_p2] code stdout stderr
    set figures [agree_test::figures $stdout]
    set rows [agree_test::points [file join $agree_test::scratch garbled_p2]]
    list $code [dict get $figures p1_settled] [dict get $figures p2_settled] [dict get $figures p2_vo_error_pct] \
        [dict get $figures settled_min] [dict get [lindex $rows 0] settled] [dict get [lindex $rows 1] {Vo sim (V)}] \
        [string match "the worker failed: *record.txt line 3: '1.0e+00garbled' is not a number" [dict get [lindex $rows 1] note]] \
        [dict exists $figures recheck_vo_pct] [dict exists $figures recheck_rin_pct] [dict exists $figures drift_pct] \
        [lindex [split $stderr \n] end]
} -result {1 1 0 100 0 1 - 1 1 1 0 {agree: failed point workers: p2}}

cleanupTests
