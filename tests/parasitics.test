package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests copump.tcl]
lappend auto_path [file join $root tool]
package require copump
package require json

namespace eval parasitics_test {
    variable root $::root
    variable cases [file join $::root tests cases]
    variable scratch [file join $::root build tests parasitics]
    variable point {-device nfet_01v8_lvt -corner tt -pav -14 -rl 1e6 -w 10e-6 -l 0.15e-6}
}
file delete -force $parasitics_test::scratch
file mkdir $parasitics_test::scratch

# the n4 case with one line replaced, written to the scratch folder
proc parasitics_test::variant {name from to} {
    variable cases
    variable scratch
    set in [open [file join $cases parasitics_n4.spice]]
    set text [read $in]
    close $in
    if {[string first $from $text] < 0} {
        error "no '$from' in the case"
    }
    set path [file join $scratch $name.spice]
    set out [open $path w]
    puts -nonewline $out [string map [list $from $to] $text]
    close $out
    return $path
}

proc parasitics_test::refusal {path {n 4}} {
    variable point
    variable scratch
    lassign [run_copump_apart solve {*}$point -n $n -parasitics $path] code stdout stderr
    return [list $code $stdout [string map [list $scratch/ {}] $stderr]]
}

test parasitics-1.1 {node amplitudes and the network's cin agree with an ngspice ac run of the same capacitors} -body {
    lassign [run_copump_apart solve {*}$parasitics_test::point -n 4 \
        -parasitics [file join $parasitics_test::cases parasitics_n4.spice] -json] code stdout stderr
    set network [dict get [json::json2dict $stdout] parasitics]

    set deck [file join $parasitics_test::scratch ac.sp]
    set out [open $deck w]
    puts $out [join [list "* the n4 capacitor network driven at RF" [copump::spice::kit_models tt] \
        ".include [file join $parasitics_test::cases parasitics_n4.spice]" \
        "xchain rf 0 0 copump_n4" "vrf rf 0 dc 0 ac 1" ".control" "ac lin 1 915e6 915e6" \
        "let cnet = -imag(i(vrf)) / (2 * pi * 915e6)" \
        "print vr(xchain.n1) vr(xchain.n2) vr(xchain.n3) cnet" ".endc" ".end"] \n]
    close $out
    set log [copump::spice::run $deck]
    set simulated {}
    foreach name {vr(xchain.n1) vr(xchain.n2) vr(xchain.n3) cnet} {
        if {![regexp -line "^[string map {( \\( ) \\) . \\.} $name] = (\\S+)\$" $log -> value]} {
            error "ngspice printed no $name"
        }
        lappend simulated $value
    }
    set tool [list {*}[dict get $network amplitudes] [dict get $network cin]]
    list $code [lmap a $tool b $simulated {expr {abs($a - $b) <= 1e-3 * abs($b)}}] \
        [format %.4f [lindex $simulated 1]]
} -result {0 {1 1 1 1} 0.0253}

test parasitics-1.2 {each device swings by the difference of its two nodes' amplitudes} -body {
    set chain [copump::parasitics::network {{rf n1 1e-12} {n1 vss 1e-13} {n1 n2 1e-13} {n2 vss 1e-12} {n3 rf 1e-12} {n3 vss 1e-13} {rf out 1e-14}} 4]
    lassign [dict get $chain amplitudes] a1 a2 a3
    list [expr {abs([lindex [dict get $chain ratios] 1] - abs($a2 - $a1)) < 1e-12}] \
        [expr {abs([lindex [dict get $chain ratios] 3] - $a3) < 1e-12}] \
        [expr {abs([dict get $chain cin] - (1e-12 * (1 - $a1) + 1e-12 * (1 - $a3) + 1e-14)) < 1e-20}]
} -result {1 1 1}

test parasitics-1.3 {the solve reports the network and a larger cin than without it} -body {
    set with [dict get [json::json2dict [lindex [run_copump_apart solve {*}$parasitics_test::point -n 4 \
        -parasitics [file join $parasitics_test::cases parasitics_n4.spice] -json] 1]] cin]
    set without [dict get [json::json2dict [lindex [run_copump_apart solve {*}$parasitics_test::point -n 4 -json] 1]] cin]
    expr {$with > $without + 1e-13}
} -result 1

test parasitics-1.4 {scale suffixes and exponents read alike, and 010 is ten} -body {
    set first [parasitics_test::variant suffix {C3 n1 VSS 10f} {C3 n1 VSS 1.0e-14}]
    set second [parasitics_test::variant octal {C3 n1 VSS 10f} {C3 n1 VSS 010f}]
    set a [copump::parasitics::capacitors $first 4]
    set b [copump::parasitics::capacitors $second 4]
    list [expr {abs([lindex $a 6 2] - [lindex $b 6 2]) < 1e-27}] [lrange [lindex $b 6] 0 1] [format %.4g [lindex $b 6 2]]
} -result {1 {n1 vss} 1e-14}

test parasitics-2.1 {a garbled capacitor value fails} -body {
    parasitics_test::refusal [parasitics_test::variant garbled {C4 n1 n2 3f} {C4 n1 n2 3x}]
} -result {1 {} {copump solve: -parasitics garbled.spice line 10: 'c4 n1 n2 3x' is not a capacitor with two nets and a value}}

test parasitics-2.2 {a netlist without RF fails} -body {
    set path [file join $parasitics_test::scratch no_rf.spice]
    set out [open $path w]
    puts $out "* couplers all on VSS\nX1 n1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2\nX2 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2"
    puts $out "X3 n3 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2\nC1 OUT VSS 1p"
    close $out
    parasitics_test::refusal $path
} -result {1 {} {copump solve: -parasitics no_rf.spice: no capacitor on RF}}

test parasitics-2.3 {a capacitor on a net the tool does not know fails} -body {
    parasitics_test::refusal [parasitics_test::variant unknown {C5 n2 n3 3f} {C5 n2 n9 3f}]
} -result {1 {} {copump solve: -parasitics unknown.spice line 11: a capacitor on net n9, which is not RF, OUT, VSS or n1 to n3}}

test parasitics-2.4 {a chain node without a capacitor fails} -body {
    parasitics_test::refusal [file join $parasitics_test::cases parasitics_n4.spice] 6
} -match glob -result {1 {} {copump solve: -parasitics */parasitics_n4.spice: no capacitor on n4}}

test parasitics-2.5 {an element that is neither a capacitor nor a chain device fails} -body {
    parasitics_test::refusal [parasitics_test::variant resistor {C7 n3 VSS 8f} {R7 n3 VSS 8k}]
} -result {1 {} {copump solve: -parasitics resistor.spice line 13: 'r7' is not a capacitor or a chain device}}

test parasitics-2.6 {a hierarchical netlist fails} -body {
    parasitics_test::refusal [file join $parasitics_test::root cells copump_n8.spice] 8
} -match glob -result {1 {} {copump solve: -parasitics */copump_n8.spice line 3: 'x1' is neither a chain device nor a sky130_fd_pr__cap_mim_m3_1}}

test parasitics-2.7 {an unreadable netlist fails} -body {
    parasitics_test::refusal [file join $parasitics_test::scratch none.spice]
} -result {1 {} {copump solve: -parasitics none.spice: cannot be read}}

test parasitics-2.8 {chain devices in the netlist are passed over} -body {
    set path [parasitics_test::variant devices {C7 n3 VSS 8f} "C7 n3 VSS 8f\nX9 n1 n1 n2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.4125 pd=2.83 as=0.775 ps=5.62 w=2.5 l=0.15"]
    llength [copump::parasitics::capacitors $path 4]
} -result 11

test parasitics-3.1 {the match takes the parasitics too} -body {
    lassign [run_copump_apart match {*}$parasitics_test::point -n 4 -q 50 \
        -parasitics [file join $parasitics_test::cases parasitics_n4.spice] -json] code stdout stderr
    set with [json::json2dict $stdout]
    lassign [run_copump_apart match {*}$parasitics_test::point -n 4 -q 50 -json] code2 stdout2 stderr2
    set without [json::json2dict $stdout2]
    list $code $code2 [expr {[dict get $with cin] > [dict get $without cin]}] [expr {[dict get $with l1] < [dict get $without l1]}]
} -result {0 0 1 1}

cleanupTests
