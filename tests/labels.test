package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests labels.tcl]
set scratch [file join $root build tests labels]
file mkdir $scratch

proc chains {} {
    global root
    return [lsort [glob -nocomplain [file join $root build mag copump_n*.mag]]]
}

# copy of the built n8 chain with one line edited
proc variant {name from to} {
    global root scratch
    set in [open [file join $root build mag copump_n8.mag]]
    set text [read $in]
    close $in
    set count [regsub -line -- $from $text $to text]
    if {$count != 1} {
        error "variant $name: pattern matched $count lines"
    }
    set path [file join $scratch $name copump_n8.mag]
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

test labels-1 {every built chain is labelled} -body {
    set result {}
    foreach path [chains] {
        lappend result [file tail $path] [check_labels $path]
    }
    set result
} -result {copump_n12.mag {} copump_n4.mag {} copump_n8.mag {}}

test labels-2 {a chain with a node label removed fails} -body {
    check_labels [variant no_n3 {^flabel metal2 .* n3$\n} ""]
} -result {{n3 is not labelled on metal paint in the top cell}}

test labels-3 {a port label on poly fails} -body {
    check_labels [variant poly_out {^flabel metal2 (.*) OUT$} {flabel poly \1 OUT}]
} -result {{OUT is not labelled on metal paint in the top cell}}

test labels-4 {a label away from its paint fails} -body {
    check_labels [variant moved_rf {^flabel metal3 -?\d+ -?\d+ -?\d+ -?\d+ (.*) RF$} {flabel metal3 -90000 -90000 -89990 -89990 \1 RF}]
} -result {{RF is not labelled on metal paint in the top cell}}

# the OUT wire spans y = -610 to -550 at the label, so centres at -549 and -551 straddle its edge
test labels-4a {a label centred one unit off its paint fails} -body {
    check_labels [variant off_edge {^flabel metal2 -?\d+ -?\d+ -?\d+ -?\d+ (.*) OUT$} {flabel metal2 -820 -550 -780 -548 \1 OUT}]
} -result {{OUT is not labelled on metal paint in the top cell}}

test labels-4b {a label centred one unit inside its paint passes} -body {
    check_labels [variant on_edge {^flabel metal2 -?\d+ -?\d+ -?\d+ -?\d+ (.*) OUT$} {flabel metal2 -820 -552 -780 -550 \1 OUT}]
} -result {}

test labels-5 {a missing layout fails} -body {
    check_labels [file join $scratch missing copump_n8.mag]
} -returnCodes error -match glob -result {cannot read *}

test labels-6 {a garbled layout fails} -body {
    check_labels [variant garbled {^<< metal2 >>$} "<< metal2 >>\nrect 1 2 three 4"]
} -returnCodes error -match glob -result {*cannot parse 'rect 1 2 three 4'}

test labels-7 {a truncated layout fails} -body {
    check_labels [variant truncated {^<< end >>$} ""]
} -returnCodes error -match glob -result {*ends before << end >>}

test labels-8 {a file that is not a layout fails} -body {
    set path [file join $scratch text copump_n8.mag]
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out "not a layout"
    close $out
    check_labels $path
} -returnCodes error -match glob -result {*is not a magic layout}

test labels-9 {a chain is found to check} -body {
    llength [chains]
} -match regexp -result {^[1-9]}

file delete -force $scratch
cleanupTests
