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

# per-leaf table
proc parasitics_test::leaf {} {
    set table [dict create]
    set value 1e-15
    foreach class $copump::parasitics::leaf_classes {
        dict set table $class $value
        set value [expr {$value * 1.5}]
    }
    return $table
}

proc parasitics_test::write_leaf {name text} {
    variable scratch
    set path [file join $scratch $name.tcl]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

test parasitics-4.1 {an undrawn chain's capacitors from the table, with the fold at n/2 and the rows facing} -body {
    set table [parasitics_test::leaf]
    set counts [lmap n {2 4 8 12} {llength [copump::parasitics::from_leaf $table $n]}]
    set classes [lmap pair {{n4 n5} {n3 n4} {n3 n5} {n2 n7} {n4 vss} {n5 rf} {n5 vss} {n1 vss} {n3 vss} {rf vss}} {
        copump::parasitics::leaf_class {*}$pair 8
    }]
    list $counts $classes [copump::parasitics::leaf_class n2 n3 4] [copump::parasitics::leaf_class n1 n4 8]
} -result {{6 14 30 46} {fold_adjacent adjacent facing diagonal fold_coupler_vss fold_coupler_rf fold_odd_vss first_vss odd_vss rf_vss_leaf} fold_adjacent {}}

test parasitics-4.2 {the table read back from the capacitors it gives, at n = 8, with the rf rail per leaf} -body {
    set table [parasitics_test::leaf]
    set back [copump::parasitics::leaf_table [copump::parasitics::from_leaf $table 8] 8]
    lsort -unique [lmap class $copump::parasitics::leaf_classes {
        expr {abs([dict get $back $class] / [dict get $table $class] - 1) < 1e-12}
    }]
} -result 1

test parasitics-4.3 {parallel capacitors add, and a class takes the median of unequal values in either order} -body {
    set capacitors [copump::parasitics::from_leaf [parasitics_test::leaf] 8]
    lappend capacitors {vss out 4e-13}
    set odd {{n3 vss 5e-15} {n7 vss 9e-15}}
    set first [dict get [copump::parasitics::leaf_table [concat [lsearch -all -inline -not -regexp $capacitors {^n[37] vss}] $odd] 8] odd_vss]
    set second [dict get [copump::parasitics::leaf_table [concat [lsearch -all -inline -not -regexp $capacitors {^n[37] vss}] [lreverse $odd]] 8] odd_vss]
    set storage [expr {[dict get [copump::parasitics::leaf_table $capacitors 8] out_vss] - [dict get [parasitics_test::leaf] out_vss]}]
    list [format %.3g $first] [format %.3g $second] [format %.3g $storage]
} -result {7e-15 7e-15 4e-13}

test parasitics-4.4 {a chain with a capacitor of no class, without a class or of odd n is refused} -body {
    set capacitors [copump::parasitics::from_leaf [parasitics_test::leaf] 8]
    list [catch {copump::parasitics::leaf_table [linsert $capacitors 0 {n1 n4 1e-16}] 8} one] $one \
        [catch {copump::parasitics::leaf_table [lsearch -all -inline -not -regexp $capacitors {^(n1 n7|n2 n6|n3 n5) }] 8} two] $two \
        [catch {copump::parasitics::from_leaf [parasitics_test::leaf] 7} three] $three
} -result {1 {leaf table: a capacitor between n1 and n4 of an n = 8 chain has no class} 1 {leaf table: the chain has no facing capacitor} 1 {leaf table: n 7 must be even and at least 2}}

test parasitics-4.5 {the committed table reads, and a missing, garbled, repeated, unknown or out-of-range entry fails} -body {
    set good [copump::parasitics::read_leaf [file join $parasitics_test::root design leaf_parasitics.tcl]]
    set lines [lmap {class value} [parasitics_test::leaf] {list $class $value}]
    set cases [list \
        missing [lrange $lines 1 end] \
        garbled [lreplace $lines 0 0 {coupler_rf 1e-12 extra}] \
        repeated [linsert $lines 0 [lindex $lines 0]] \
        unknown [linsert $lines 0 {coupler_xx 1e-15}] \
        negative [lreplace $lines 0 0 {coupler_rf -1e-15}] \
        too_large [lreplace $lines 0 0 {coupler_rf 2e-9}] \
        not_number [lreplace $lines 0 0 {coupler_rf 0x10}]]
    list [dict size $good] [lmap {name case} $cases {
        catch {copump::parasitics::read_leaf [parasitics_test::write_leaf $name [join $case \n]\n]} message
        string map [list $parasitics_test::scratch/ {}] $message
    }] [catch {copump::parasitics::read_leaf [file join $parasitics_test::scratch none.tcl]}]
} -result {16 {{leaf table: no coupler_rf} {leaf table garbled.tcl line 1: 'coupler_rf 1e-12 extra' is not a class and a value} {leaf table repeated.tcl line 2: coupler_rf given twice} {leaf table: unknown class coupler_xx} {leaf table: coupler_rf '-1e-15' is not a capacitance from 0 to 1 nF} {leaf table: coupler_rf '2e-9' is not a capacitance from 0 to 1 nF} {leaf table: coupler_rf '0x10' is not a capacitance from 0 to 1 nF}} 1}

test parasitics-4.6 {solve takes the table as it takes the same capacitors from a netlist, and refuses both at once} -body {
    set table [copump::parasitics::read_leaf [file join $parasitics_test::root design leaf_parasitics.tcl]]
    set lines {"* the table's capacitors of an n = 4 chain" ".subckt copump_n4 RF OUT VSS"}
    set index 0
    foreach capacitor [copump::parasitics::from_leaf $table 4] {
        lassign $capacitor first second value
        lappend lines [format "C%d %s %s %.9g" [incr index] $first $second $value]
    }
    lappend lines .ends
    set path [parasitics_test::write_leaf from_table [join $lines \n]\n]
    lassign [run_copump_apart solve {*}$parasitics_test::point -n 4 -leaf [file join $parasitics_test::root design leaf_parasitics.tcl] -json] code one
    lassign [run_copump_apart solve {*}$parasitics_test::point -n 4 -parasitics $path -json] code2 two
    lassign [run_copump_apart solve {*}$parasitics_test::point -n 4 -parasitics $path -leaf $path] code3 - stderr3
    list $code $code2 [expr {[dict get [json::json2dict $one] cin] == [dict get [json::json2dict $two] cin]}] \
        [expr {[dict get [json::json2dict $one] vo] == [dict get [json::json2dict $two] vo]}] $code3 $stderr3
} -result {0 0 1 1 2 {copump solve: -parasitics and -leaf: give one or neither}}

cleanupTests
