package require tcltest 2
namespace import tcltest::*

namespace eval junction_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests junction]
    variable point_script [file join $root bench point.tcl]
    variable leaf [file join $root cells copump_half.spice]
    variable chain [file join $root cells copump_n8.spice]
    variable tolerance 0.05
}
source [file join $junction_test::root tests child.tcl]

file delete -force $junction_test::scratch
file mkdir $junction_test::scratch

# one point of the sens row on the chain built from a leaf, without a recheck
proc junction_test::start {name leaf steps} {
    variable point_script
    variable scratch
    variable chain
    child_start $name [file join $scratch $name.stderr] [info nameofexecutable] $point_script -design sens \
        -corner tt -recheck no -steps $steps -dir [file join $scratch $name] -netlist [list $leaf $chain]
}

# the leaf with its junction figures left out; returns how many were removed
proc junction_test::write_bare {path} {
    variable leaf
    set in [open $leaf]
    set text [read $in]
    close $in
    set removed [regsub -all -nocase {\s+(ad|as|pd|ps)=\S+} $text "" text]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $removed
}

set junction_test::bare [file join $junction_test::scratch copump_half_bare.spice]
set junction_test::removed [junction_test::write_bare $junction_test::bare]

# both points run side by side, one ngspice process and run folder each; two quasi-newton steps
# settle the drawn leaf and three the bare one
junction_test::start drawn $junction_test::leaf 2
junction_test::start bare $junction_test::bare 3

proc junction_test::within {figures} {
    variable tolerance
    set tool [dict get $figures p1_tool_cin]
    return [expr {abs([dict get $figures p1_cin] - $tool) <= $tolerance * $tool}]
}

test junction-1.1 {the schematic chain with the drawn junctions meets the tool's cin within 5%} -body {
    lassign [child_finish drawn] code stdout stderr
    set figures [point_figures $stdout]
    list $code [dict get $figures p1_settled] [junction_test::within $figures]
} -result {0 1 1}

test junction-1.2 {the leaf without its junction figures misses the tool's cin by more than 5%} -body {
    lassign [child_finish bare] code stdout stderr
    set figures [point_figures $stdout]
    list $junction_test::removed $code [dict get $figures p1_settled] [junction_test::within $figures]
} -result {16 0 1 0}

cleanupTests
