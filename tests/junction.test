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
lappend auto_path [file join $junction_test::root bench]
package require copump::engine
package require json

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

# name = value lines, each with an optional unit, as a dict
proc junction_test::figures {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[string first = $line] < 0} {
            continue
        }
        if {![regexp {^([a-z0-9_]+) = (\S+)(?: \S+)?$} $line -> name value]} {
            error "unparsed line '$line'"
        }
        dict set values $name $value
    }
    return $values
}

# the tool's cin behind the row's match, asked for as bench/point.tcl asks
proc junction_test::tool_cin {} {
    variable root
    set design [copump::engine::design_row sens]
    set conditions [copump::engine::conditions tt]
    set output [exec [info nameofexecutable] [file join $root bin copump] solve -device [dict get $design device] \
        -corner tt -pav [dict get $design pav_dbm] -rl [dict get $design rl] -n [dict get $design n] \
        -w [dict get $design w] -l [dict get $design l] -l1 [dict get $design l1] -c1 [dict get $design c1] \
        -q [dict get $conditions coil_q] -f [dict get $conditions f_rf] -rs [dict get $conditions rs_ohm] -json]
    return [dict get [json::json2dict $output] cin]
}

proc junction_test::within {figures} {
    variable tolerance
    set tool [tool_cin]
    return [expr {abs([dict get $figures p1_cin] - $tool) <= $tolerance * $tool}]
}

test junction-1.1 {the schematic chain with the drawn junctions meets the tool's cin within 5%} -body {
    lassign [child_finish drawn] code stdout stderr
    set figures [junction_test::figures $stdout]
    list $code [dict get $figures p1_settled] [junction_test::within $figures]
} -result {0 1 1}

test junction-1.2 {the leaf without its junction figures misses the tool's cin by more than 5%} -body {
    lassign [child_finish bare] code stdout stderr
    set figures [junction_test::figures $stdout]
    list $junction_test::removed $code [dict get $figures p1_settled] [junction_test::within $figures]
} -result {16 0 1 0}

cleanupTests
