package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests magic.tcl]
set scratch build/tests/leaf
file delete -force $scratch

proc layout_lines {path} {
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    return [lsearch -all -inline -not -regexp $lines {^timestamp }]
}

test leaf-1 {the leaf drawn again equals the committed leaf apart from timestamps} -body {
    lassign [run_magic layout/draw_half.tcl [list LEAF_DIR $scratch]] status output
    list $status [regexp {drc count: 0} $output] \
        [string equal [layout_lines $scratch/copump_half.mag] [layout_lines layout/copump_half.mag]]
} -result {0 1 1}

file delete -force $scratch
cleanupTests
