package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests magic.tcl]
source [file join $root tests labels.tcl]

namespace eval ring_test {
    variable cases [file join $::root build tests ring]
    variable fingers "(5.28, 2.90), (5.76, 2.90), (6.24, 2.90), (6.72, 2.90) um"
    variable middle_fingers "(30.28, 2.90), (30.76, 2.90), (31.24, 2.90), (31.72, 2.90) um"
}

# runs the check as make check-ring does
proc ring_test::check {args} {
    run_magic layout/check_ring.tcl [list RING_LAYOUTS [join $args " "]]
}

proc ring_test::case {name} {
    variable cases
    return [file join $cases $name.mag]
}

# what the check says after the layout's name and path
proc ring_test::verdict {output path} {
    foreach line [split $output \n] {
        if {[string first "([file normalize $path]): " $line] >= 0} {
            return [regsub {^\S+ \(\S+\): } $line ""]
        }
    }
    return "no verdict for $path"
}

proc ring_test::last {output} {
    return [lindex [split [string trimright $output] \n] end]
}

proc ring_test::metal1_at {path x y} {
    lassign [read_mag $path] paint
    set count 0
    foreach r [dict get $paint metal1] {
        lassign $r x1 y1 x2 y2
        if {$x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2} {
            incr count
        }
    }
    return $count
}

namespace eval ring_test {

test ring-0.1 {case layouts are made from the committed leaf} -body {
    file delete -force $cases
    file mkdir $cases
    lassign [run_magic tests/cases/ring_variants.tcl [list RING_CASE_DIR $cases]] status
    list $status [file exists [case ring_corner_touch]] [file exists [file join $cases cut ring_chain.mag]]
} -result {0 1 1}

test ring-1.1 {committed leaf passes} -body {
    lassign [check layout/copump_half.mag] status output
    list $status [verdict $output layout/copump_half.mag] [last $output]
} -result {0 {pass, 4 devices} {ring check: pass}}

test ring-1.2 {chain of three leaves, ring and contacts just inside reach, nested rings either way round pass} -body {
    set layouts [list [file join $cases clean ring_chain.mag] [case ring_near] \
            [case ring_contacts_short] [case ring_nested_inner] [case ring_nested_outer]]
    lassign [check {*}$layouts] status output
    set result [list $status]
    foreach path $layouts {
        lappend result [verdict $output $path]
    }
    lappend result [last $output]
} -result {0 {pass, 12 devices} {pass, 4 devices} {pass, 4 devices} {pass, 4 devices} {pass, 4 devices} {ring check: pass}}

test ring-2.1 {ring cut on any one side, cut in metal1 only, or joined only at a corner fails} -body {
    set layouts {}
    foreach name {ring_cut_top ring_cut_bottom ring_cut_left ring_cut_right ring_metal1_cut
            ring_corner_touch} {
        lappend layouts [case $name]
    }
    lassign [check {*}$layouts] status output
    set result [list $status]
    foreach path $layouts {
        lappend result [expr {[verdict $output $path] eq
                "FAIL, 4 of 4 devices: no closed ring within 5.0 um at $fingers"}]
    }
    lappend result [last $output]
} -result {1 1 1 1 1 1 1 {ring check: FAIL}}

test ring-2.2 {closed ring cut away from the rail and labelled GUARD fails} -body {
    lassign [check [case ring_wrong_net]] status output
    list $status [verdict $output [case ring_wrong_net]] [last $output]
} -result [list 1 "FAIL, 4 of 4 devices: ring on net GUARD, not on VSS at $ring_test::fingers" \
        {ring check: FAIL}]

test ring-2.3 {ring or its contacts just past 5 um from the farthest finger fail} -body {
    lassign [check [case ring_far] [case ring_far_contacts]] status output
    list $status [verdict $output [case ring_far]] [verdict $output [case ring_far_contacts]]
} -result {1 {FAIL, 1 of 4 devices: no closed ring within 5.0 um at (6.72, 2.90) um} {FAIL, 1 of 4 devices: ring has no licon on the left side, no mcon on the left side at (6.72, 2.90) um}}

test ring-2.4 {ring without licon or mcon beside the fingers fails and names each side} -body {
    lassign [check [case ring_contacts]] status output
    list $status [verdict $output [case ring_contacts]]
} -result [list 1 "FAIL, 4 of 4 devices: ring has no licon on the left side, no mcon on the left side, no mcon on the right side, no licon on the top side at $ring_test::fingers"]

test ring-2.5 {cell without a device fails} -body {
    lassign [check [case ring_no_device]] status output
    list $status [verdict $output [case ring_no_device]] [last $output]
} -result {1 {FAIL, no MOS device in the cell} {ring check: FAIL}}

test ring-3.1 {chain is checked against its own leaves after a chain with the same cell names} -body {
    set clean [file join $cases clean ring_chain.mag]
    set cut [file join $cases cut ring_chain.mag]
    set unlabelled [file join $cases clean ring_chain_unlabelled.mag]
    lassign [check $clean $cut $unlabelled] status output
    list $status [verdict $output $clean] [verdict $output $cut] \
            [string match "FAIL, 12 of 12 devices: ring on net copump_half_0.VSS, *, not on VSS at *" \
            [verdict $output $unlabelled]]
} -result [list 1 {pass, 12 devices} \
        "FAIL, 4 of 12 devices: no closed ring within 5.0 um at $ring_test::middle_fingers" 1]

test ring-3.2 {same chains the other way round} -body {
    set clean [file join $cases clean ring_chain.mag]
    set cut [file join $cases cut ring_chain.mag]
    lassign [check $cut $clean] status output
    list $status [verdict $output $cut] [verdict $output $clean]
} -result [list 1 "FAIL, 4 of 12 devices: no closed ring within 5.0 um at $ring_test::middle_fingers" \
        {pass, 12 devices}]

test ring-4.1 {missing file is an error and nothing is checked} -body {
    lassign [check layout/copump_half.mag [case ring_nowhere]] status output
    list $status [string match "*ring check: error: [case ring_nowhere]: no such readable file*" $output] \
            [string match "*: pass*" $output] [last $output]
} -result {2 1 0 {ring check: FAIL}}

test ring-4.2 {truncated, binary and garbled layouts and a chain without its leaf are errors} -setup {
    set in [open layout/copump_half.mag]
    set text [read $in]
    close $in
    set out [open [case ring_truncated] w]
    puts -nonewline $out [string range $text 0 [expr {[string length $text] / 2}]]
    close $out
    set out [open [case ring_binary] wb]
    puts -nonewline $out [binary format c* {0 1 2 127 -1 -128 10 0}]
    close $out
    set out [open [case ring_garbled] w]
    puts -nonewline $out [string map {"<< metal1 >>" "<< metal1 >>\nrect 0 0 5000"} $text]
    close $out
    file mkdir [file join $cases orphan]
    file copy [file join $cases clean ring_chain.mag] [file join $cases orphan]
} -body {
    lassign [check [case ring_truncated] [case ring_binary] [case ring_garbled] \
            [file join $cases orphan ring_chain.mag]] status output
    list $status [regexp -all {ring check: error: } $output] \
            [regexp {orphan/ring_chain.mag: subcell copump_half not found} $output] [last $output]
} -cleanup {
    file delete -force [case ring_truncated] [case ring_binary] [case ring_garbled] \
            [file join $cases orphan]
} -result {2 4 1 {ring check: FAIL}}

test ring-4.3 {empty RING_LAYOUTS is an error} -body {
    lassign [check "  "] status output
    list $status [string match "*ring check: error: RING_LAYOUTS is empty*" $output] [last $output]
} -result {2 1 {ring check: FAIL}}

test ring-5.1 {ring_removed fault keeps the device and the rail and fails the check} -setup {
    set project [file join $cases project]
    file mkdir [file join $project layout] [file join $project tests faults]
    foreach name {layout/copump_half.mag layout/batch.tcl tests/faults/ring_removed.tcl} {
        file copy $name [file join $project $name]
    }
} -body {
    cd $project
    try {
        lassign [run_magic tests/faults/ring_removed.tcl {}] built
    } finally {
        cd $::root
    }
    set leaf [file join $project layout copump_half.mag]
    lassign [check $leaf] status output
    set in [open $leaf]
    set labelled [regexp -line {^flabel metal1 .* VSS$} [read $in]]
    close $in
    list $built $status [verdict $output $leaf] [metal1_at $leaf 100 60] [metal1_at $leaf 2500 60] $labelled
} -cleanup {
    file delete -force $project
} -result [list 0 1 "FAIL, 4 of 4 devices: no closed ring within 5.0 um at $ring_test::fingers" 1 1 1]

file delete -force $cases
}

namespace delete ring_test
cleanupTests
