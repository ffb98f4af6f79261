package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests copump.tcl]
lappend auto_path [file join $root tool]
package require copump
package require json

set cases [file join $root tests cases]
set tt_params [copump::params::read [file join $root device params nfet_01v8_lvt_tt.tcl]]
set point {-device nfet_01v8_lvt -corner tt -rl 1e6 -n 8 -w 10e-6 -l 0.15e-6}

proc lvt_chain {dbm rl args} {
    set settings [dict create n 8 w 10e-6 l 0.15e-6 rl $rl pin [expr {1e-3 * 10 ** ($dbm / 10.0)}] \
        form stage high derived]
    return [copump::model::chain $::tt_params [dict merge $settings $args]]
}

proc solve_json {args} {
    lassign [run_copump solve {*}$args -json] code output
    if {$code != 0} {
        error "copump solve failed: $output"
    }
    return [json::json2dict $output]
}

proc relative {a b} {
    return [expr {abs($a - $b) / abs($b)}]
}

# bessel

test solve-1.1 {scaled bessel functions hold the small-argument values} -body {
    list [format %.7f [copump::bessel::i0e 0]] [format %.7f [copump::bessel::i1e 0]] \
        [format %.6f [copump::bessel::i0e 1]] [format %.6f [copump::bessel::i1e 1]]
} -result {1.0000000 0.0000000 0.465760 0.207910}

test solve-1.2 {scaled bessel functions stay finite up to x = 1000} -body {
    set x 1000.0
    list [expr {abs([copump::bessel::i0e $x] * sqrt(2 * acos(-1) * $x) - 1) < 1e-3}] \
        [expr {[copump::bessel::ln_i0 $x] > 990}]
} -result {1 1}

test solve-1.3 {a negative or garbled bessel argument is an error} -body {
    list [catch {copump::bessel::i0e -1}] [catch {copump::bessel::i1e nan}] [catch {copump::bessel::i0e 0x10}]
} -result {1 1 1}

# power line held to the hand value of doc/model.md: Va 0.66 V, I_L 1 uA, N 8, tt
test solve-2.1 {the low-power power line gives the hand value} -body {
    set chain [lvt_chain 0 1e6 form single]
    set power [lindex [copump::model::march $chain low 0.66 1.0] 1]
    expr {[relative $power 5.1257e-6] < 1e-4}
} -result 1

test solve-2.2 {the printed power line of (6) would miss the hand value by far more than the tolerance} -body {
    set alpha [dict get [lvt_chain 0 1e6 pin 1] alpha]
    set nvt [dict get [lvt_chain 0 1e6 pin 1] nvt]
    set x [expr {0.66 / $nvt}]
    set printed [expr {8 * (1e-6 + $alpha * 0.66 * [copump::bessel::ratio $x])}]
    expr {$printed / 5.1257e-6 > 1.5}
} -result 1

test solve-2.3 {the closed form starts near the low-power answer where Va is above 5 nVT} -body {
    set chain [lvt_chain -10 1e6 form single]
    set answer [copump::model::solve $chain]
    lassign [copump::model::closed_form $chain [expr {[dict get $answer low vo] / 1e6}]] va vo
    list [expr {[relative $va [dict get $answer low va]] < 0.1}] [expr {[relative $vo [dict get $answer low vo]] < 0.1}]
} -result {1 1}

# regime rule
test solve-3.1 {the largest overdrive decides, in either order} -body {
    list [copump::model::regime {0.1 0.01} 0.08] [copump::model::regime {0.01 0.1} 0.08] \
        [copump::model::regime {-0.2 -0.1} 0.08] [copump::model::regime {-0.1 -0.2} 0.08]
} -result {{high 0 0.1 0} {high 0 0.1 1} {low 0 -0.1 1} {low 0 -0.1 0}}

test solve-3.2 {the band edges: just outside is decided, the edges are boundary} -body {
    set band 0.08
    list [lrange [copump::model::regime [list [expr {$band * (1 + 1e-9)}]] $band] 0 1] \
        [lrange [copump::model::regime [list $band] $band] 0 1] \
        [lrange [copump::model::regime [list [expr {-$band}]] $band] 0 1] \
        [lrange [copump::model::regime [list [expr {-$band * (1 + 1e-9)}]] $band] 0 1]
} -result {{high 0} {high 1} {high 1} {low 0}}

test solve-3.3 {the rule refuses an empty or garbled list} -body {
    list [catch {copump::model::regime {} 0.08}] [catch {copump::model::regime {0.1 x} 0.08}] \
        [catch {copump::model::regime {nan} 0.08}]
} -result {1 1 1}

test solve-3.4 {a point just below the band is low-power and not boundary} -body {
    set answer [solve_json {*}[lreplace $point 5 5 3e5] -pav -39]
    list [dict get $answer regime] [dict get $answer boundary] \
        [expr {[dict get $answer overdrive] < -[dict get $answer band]}]
} -result {low 0 1}

test solve-3.5 {a point inside the band is the high-power answer, flagged boundary} -body {
    set answer [solve_json {*}$point -pav -20]
    list [dict get $answer regime] [dict get $answer boundary] \
        [expr {abs([dict get $answer overdrive]) <= [dict get $answer band]}] \
        [expr {[relative [dict get $answer vo] [dict get $answer high vo]] < 1e-9}]
} -result {high 1 1 1}

test solve-3.6 {a point just above the band is the high-power answer} -body {
    set answer [solve_json {*}$point -pav -9]
    list [dict get $answer regime] [dict get $answer boundary] \
        [expr {[dict get $answer overdrive] > [dict get $answer band]}] \
        [expr {[relative [dict get $answer vo] [dict get $answer high vo]] < 1e-9}]
} -result {high 0 1 1}

test solve-3.7 {a high-power set that does not converge above the band is an error} -body {
    run_copump_apart solve -device nfet_01v8_lvt -params [file join $cases leaky_reverse_params.tcl] \
        -pav -5 -rl 1e6 -n 8 -w 10e-6 -l 0.15e-6
} -match glob -result {1 {} {copump solve: no answer: peak overdrive * V is above the band, and the high-power set is not converged (*), residual *}}

test solve-3.8 {below the band the same high-power failure is reported and the answer stands} -body {
    set answer [solve_json -device nfet_01v8_lvt -params [file join $cases leaky_reverse_params.tcl] \
        -pav -40 -rl 3e5 -n 8 -w 10e-6 -l 0.15e-6]
    list [dict get $answer regime] [dict get $answer high converged]
} -result {low 0}

test solve-3.9 {inside the band a high-power set that does not converge leaves the low-power answer} -body {
    set answer [solve_json -device nfet_01v8_lvt -params [file join $cases leaky_reverse_params.tcl] \
        -pav -20 -rl 1e6 -n 8 -w 10e-6 -l 0.15e-6 -iterations 5]
    list [dict get $answer regime] [dict get $answer boundary] [dict get $answer high converged] \
        [expr {[relative [dict get $answer vo] [dict get $answer low vo]] < 1e-9}]
} -result {low 1 0 1}

# convergence
test solve-4.1 {a solve cut to one iteration is reported as not converged} -body {
    run_copump_apart solve {*}$point -pav -10 -iterations 1
} -match glob -result {1 {} {copump solve: no answer: low-power set not converged (no convergence in 1 iterations), residual *}}

test solve-4.2 {newton reports a system without a root as not converged} -body {
    proc no_root {x} {list [expr {[lindex $x 0] ** 2 + 1}]}
    dict get [copump::newton::solve no_root {1.0}] converged
} -result 0

test solve-4.2.1 {broyden updates reach the root of differences in fewer residuals} -body {
    proc circle {x} {
        incr ::residuals
        lassign $x a b
        list [expr {$a * $a + $b * $b - 4.0}] [expr {exp($a) + $b - 1.0}]
    }
    set counts {}
    set roots {}
    foreach update {differences broyden} {
        set ::residuals 0
        set result [copump::newton::solve circle {1.0 -1.0} -update $update]
        lappend roots [lmap value [dict get $result x] {format %.6f $value}]
        lappend counts $::residuals
    }
    list [lindex $roots 0] [expr {[lindex $roots 0] eq [lindex $roots 1]}] [expr {[lindex $counts 1] < [lindex $counts 0]}]
} -result {{1.004169 -1.729637} 1 1}

test solve-4.2.2 {a jacobian given with broyden that does not descend is taken again by differences} -body {
    set result [copump::newton::solve circle {1.0 -1.0} -update broyden -jacobian {{-1.0 0.0} {0.0 -1.0}}]
    list [dict get $result converged] [lmap value [dict get $result x] {format %.6f $value}]
} -result {1 {1.004169 -1.729637}}

test solve-4.3 {newton counts a start outside the domain as not converged} -body {
    proc walled {x} {copump::newton::outside "wall"}
    dict get [copump::newton::solve walled {1.0}] reason
} -result {start outside the domain: wall}

test solve-4.4 {every set converges over the paper's range for both devices} -body {
    set failures {}
    foreach {device length} {nfet_01v8_lvt 0.15e-6 nfet_03v3_nvt 0.5e-6} {
        foreach n {4 8 12} {
            lassign [run_copump sweep -device $device -corner tt -pav {-20 -15 -10 -5} -rl {3e5} \
                -n $n -w 10e-6 -l $length] code output
            if {$code != 0} {
                lappend failures "$device N $n: $output"
            }
        }
    }
    set failures
} -result {}

# answer
test solve-5.1 {json carries the answer keys in SI units} -body {
    set answer [solve_json {*}$point -pav -15]
    set missing {}
    foreach key {va vo pin rin cin regime boundary nodes f} {
        if {![dict exists $answer $key]} {
            lappend missing $key
        }
    }
    list $missing [llength [dict get $answer nodes]] [format %.6g [dict get $answer pin]] [dict get $answer f]
} -result {{} 8 3.16228e-05 915000000.0}

test solve-5.2 {rin is va squared over twice the power, and out is the last node} -body {
    set answer [solve_json {*}$point -pav -12]
    list [expr {[relative [dict get $answer rin] [expr {[dict get $answer va] ** 2 / (2 * [dict get $answer pin])}]] < 1e-12}] \
        [expr {[lindex [dict get $answer nodes] end] == [dict get $answer vo]}]
} -result {1 1}

test solve-5.3 {node levels rise up the chain with falling steps in the stage form} -body {
    set levels [dict get [solve_json {*}$point -pav -15] nodes]
    set steps {}
    set below 0.0
    foreach level $levels {
        lappend steps [expr {$level - $below}]
        set below $level
    }
    list [expr {[lsort -real $levels] eq $levels}] [expr {[lindex $steps 0] > [lindex $steps end]}]
} -result {1 1}

test solve-5.4 {the single form spaces the nodes evenly} -body {
    set answer [solve_json {*}$point -pav -15 -form single]
    set vo [dict get $answer vo]
    set worst 0.0
    set k 0
    foreach level [dict get $answer nodes] {
        incr k
        set worst [expr {max($worst, abs($level - $vo * $k / 8.0))}]
    }
    expr {$worst < 1e-12}
} -result 1

test solve-5.5 {the frequency comes from the locked limits unless given} -body {
    list [dict get [solve_json {*}$point -pav -15] f] [dict get [solve_json {*}$point -pav -15 -f 2.45e9] f]
} -result {915000000.0 2450000000.0}

test solve-5.6 {the printed high-power set is kept as an option of the single form} -body {
    set answer [solve_json {*}$point -pav -10 -form single -high printed]
    list [dict get $answer high_form] [dict exists $answer high converged]
} -result {printed 1}

test solve-5.7 {the printed set with the stage form is refused} -body {
    run_copump_apart solve {*}$point -pav -10 -high printed
} -result {2 {} {copump solve: -high printed: the printed set has one threshold, so it needs -form single}}

test solve-5.8 {a source that swings outside the fitted body-effect range is counted} -body {
    list [dict get [solve_json {*}$point -pav -15] vsb_outside] [dict get [solve_json {*}$point -pav -5] vsb_outside] \
        [dict get [solve_json {*}$point -pav -5] vsb_max]
} -result {0 5 11}

test solve-5.9 {a peak reverse voltage beyond the reverse grid's top of 7.5 V is counted} -body {
    list [dict get [solve_json {*}$point -pav -5] reverse_outside] \
        [expr {[dict get [solve_json {*}[lreplace $point 5 5 3e6] -pav 0] reverse_outside] > 0}] \
        [dict get [solve_json {*}$point -pav -5] reverse_max]
} -result {0 1 7.5}

test solve-5.10 {the table prints powers in uW, Rin in kohm and Cin in fF, and the json stays in SI units} -body {
    set answer [solve_json {*}$point -pav -15]
    lassign [run_copump_apart solve {*}$point -pav -15] code text
    regexp -line {^Pin +([^ ]+) +uW } $text -> pin
    regexp -line {^Rin +([^ ]+) +kohm } $text -> rin
    regexp -line {^Cin +([^ ]+) +fF } $text -> cin
    list $code [expr {[relative [expr {$pin * 1e-6}] [dict get $answer pin]] < 1e-4}] \
        [expr {[relative [expr {$rin * 1e3}] [dict get $answer rin]] < 1e-4}] \
        [expr {[relative [expr {$cin * 1e-15}] [dict get $answer cin]] < 1e-4}]
} -result {0 1 1 1}

# input capacitance
test solve-6.1 {low-power cin is (18) summed at the odd node levels} -body {
    set chain [lvt_chain -20 1e6 form single n 4]
    set levels {0.25 0.5 0.75 1.0}
    set w 10e-6
    set expected [expr {4 * $w * [dict get $chain cov]
        + 2 * [copump::model::junction $chain 0.25] + 2 * [copump::model::junction $chain 0.75]}]
    expr {[relative [copump::model::capacitance $chain 0.8 $levels low] $expected] < 1e-12}
} -result 1

test solve-6.2 {high-power cin adds the conducting fraction of (19)} -body {
    set chain [lvt_chain -20 1e6 form single n 2]
    set levels {0.5 1.0}
    set low [copump::model::capacitance $chain 2.0 $levels low]
    set high [copump::model::capacitance $chain 2.0 $levels high]
    set vth [dict get $chain vth]
    set fraction [expr {acos((0.5 + $vth) / 2.0) / acos(-1)}]
    set expected [expr {2 * $fraction * 2.0 / 3.0 * 10e-6 * 0.15e-6 * [dict get $chain cox]}]
    expr {[relative [expr {$high - $low}] $expected] < 1e-9}
} -result 1

test solve-6.3 {the conducting fraction is zero where the acos argument reaches 1, on both sides} -body {
    set chain [lvt_chain -20 1e6 form single n 2]
    set vth [dict get $chain vth]
    set at [expr {0.5 + $vth}]
    set levels {0.5 1.0}
    list [expr {[copump::model::capacitance $chain $at $levels high] == [copump::model::capacitance $chain $at $levels low]}] \
        [expr {[copump::model::capacitance $chain [expr {$at * 0.99}] $levels high] == [copump::model::capacitance $chain [expr {$at * 0.99}] $levels low]}] \
        [expr {[copump::model::capacitance $chain [expr {$at * 1.01}] $levels high] > [copump::model::capacitance $chain [expr {$at * 1.01}] $levels low]}]
} -result {1 1 1}

test solve-6.5 {node amplitudes weight each junction and gate by their square, and the network adds its charge} -body {
    set chain [lvt_chain -20 1e6 form single n 4 amplitudes {0.9 0.1 0.8} ratios {0.9 0.8 0.7 0.8} cin_network 1e-13]
    set levels {0.25 0.5 0.75 1.0}
    set w 10e-6
    set gate [expr {$w * [dict get $chain cov]}]
    set expected [expr {1e-13 + (0.81 + 0.64 + 0.49 + 0.64) * $gate + 2 * 0.81 * [copump::model::junction $chain 0.25]
        + 2 * 0.01 * [copump::model::junction $chain 0.5] + 2 * 0.64 * [copump::model::junction $chain 0.75]}]
    expr {[relative [copump::model::capacitance $chain 0.8 $levels low] $expected] < 1e-12}
} -result 1

test solve-6.4 {a junction loses capacitance with reverse bias} -body {
    set chain [lvt_chain -20 1e6]
    expr {[copump::model::junction $chain 0.0] > [copump::model::junction $chain 3.0]}
} -result 1

# bad input: every refusal names the option and prints nothing on stdout
set refusals {
    {-pav nan} {-pav nan: not a plain decimal number}
    {-pav 010} {-pav 010: not a plain decimal number}
    {-pav 0x10} {-pav 0x10: not a plain decimal number}
    {-pav 11} {-pav 11: must be from -40 to 10 dBm}
    {-pav -40.01} {-pav -40.01: must be from -40 to 10 dBm}
    {-n 3} {-n 3: must be even}
    {-n 0} {-n 0: must be from 2 to 24}
    {-n 26} {-n 26: must be from 2 to 24}
    {-rl 0} {-rl 0: must be above zero}
    {-rl nan} {-rl nan: not a plain decimal number}
    {-w 0.4e-6} {-w 4e-07: must be from 4.2e-07 to 0.00101 m}
    {-l 0.14e-6} {-l 1.4e-07: must be from 1.5e-07 to 2.02e-05 m}
    {-l 0.5e-6} {-l 5e-07: the parameter file device/params/nfet_01v8_lvt_tt.tcl was fitted at L = 1.5e-07 m, so characterise that length first}
    {-corner ss} {-corner ss: no committed parameter file device/params/nfet_01v8_lvt_ss.tcl}
    {-device nfet_01v8} {-device nfet_01v8: not a kit device that copump models; expected one of nfet_01v8_lvt, nfet_03v3_nvt}
}
set count 0
foreach {change message} $refusals {
    incr count
    set arguments [dict merge [dict create -device nfet_01v8_lvt -corner tt -pav -10 -rl 1e6 -n 8 \
        -w 10e-6 -l 0.15e-6] $change]
    test solve-7.$count "solve refuses $change" -body {
        run_copump_apart solve {*}$arguments
    } -result [list 2 {} "copump solve: $message"]
}

test solve-7.20 {a missing parameter file fails and names the option} -body {
    run_copump_apart solve -device nfet_01v8_lvt -params [file join $cases no_such_params.tcl] \
        -pav -10 -rl 1e6 -n 8 -w 10e-6 -l 0.15e-6
} -match glob -result {1 {} {copump solve: -params: parameter file *no_such_params.tcl: no such file}}

test solve-7.21 {a garbled parameter file fails and names the option} -body {
    run_copump_apart solve -device nfet_01v8_lvt -params [file join $cases garbled_params.tcl] \
        -pav -10 -rl 1e6 -n 8 -w 10e-6 -l 0.15e-6
} -match glob -result {1 {} {copump solve: -params: parameter file *garbled_params.tcl: not a dict of keys and values}}

test solve-7.22 {a parameter file of the other device fails} -body {
    run_copump_apart solve -device nfet_03v3_nvt -params [file join $root device params nfet_01v8_lvt_tt.tcl] \
        -pav -10 -rl 1e6 -n 8 -w 10e-6 -l 0.5e-6
} -match glob -result {1 {} {copump solve: -params *: characterises nfet_01v8_lvt, not nfet_03v3_nvt}}

test solve-7.23 {-corner and -params together, or neither, are refused} -body {
    list [run_copump_apart solve -device nfet_01v8_lvt -corner tt -params x -pav -10 -rl 1e6 -n 8 -w 10e-6 -l 0.15e-6] \
        [run_copump_apart solve -device nfet_01v8_lvt -pav -10 -rl 1e6 -n 8 -w 10e-6 -l 0.15e-6]
} -result {{2 {} {copump solve: -corner and -params: give one of them}} {2 {} {copump solve: -corner or -params: one of them is required}}}

test solve-7.24 {a garbled frequency from signoff fails} -body {
    set env(SIGNOFF_F_RF) 0x10
    try {
        run_copump_apart solve {*}$point -pav -10
    } finally {
        unset env(SIGNOFF_F_RF)
    }
} -result {1 {} {copump solve: SIGNOFF_F_RF '0x10' is not a plain decimal number}}

test solve-7.25 {the frequency of signoff wins over the limits file} -body {
    set env(SIGNOFF_F_RF) 2.45e9
    try {
        dict get [solve_json {*}$point -pav -10] f
    } finally {
        unset env(SIGNOFF_F_RF)
    }
} -result 2450000000.0

# sweep
test solve-8.1 {sweep solves each value of the listed option} -body {
    lassign [run_copump sweep {*}$point -pav {-20 -15 -10} -json] code output
    set result [json::json2dict $output]
    list $code [dict get $result swept] [lmap entry [dict get $result points] {dict get $entry pav_dbm}] \
        [dict get $result failed]
} -result {0 pav {-20.0 -15.0 -10.0} {}}

test sweep-8.2 {sweep checks every value before the first solve} -body {
    run_copump_apart sweep {*}$point -pav {-20 -15 011}
} -result {2 {} {copump sweep: -pav 011: not a plain decimal number}}

test solve-8.3 {sweep refuses two lists and no list} -body {
    list [run_copump_apart sweep {*}[lreplace $point 5 5 {3e5 1e6}] -pav {-20 -15}] \
        [lindex [run_copump_apart sweep {*}$point -pav -20] 0]
} -result {{2 {} {copump sweep: -pav and -rl: only one option can be a list}} 2}

test solve-8.4 {a sweep point without an answer is listed, the others printed, and the exit is 1} -body {
    lassign [run_copump_apart sweep -device nfet_01v8_lvt -params [file join $cases leaky_reverse_params.tcl] \
        -pav {-40 -5} -rl 3e5 -n 8 -w 10e-6 -l 0.15e-6 -json] code output errors
    set result [json::json2dict $output]
    list $code [llength [dict get $result points]] [lmap entry [dict get $result failed] {dict get $entry value}] $errors
} -result {1 1 -5.0 {copump sweep: 1 of 2 points have no answer}}

test solve-8.5 {sweep refuses a coil Q without -l1 and -c1, as solve does} -body {
    run_copump_apart sweep {*}$point -pav {-20 -15} -q 50
} -result {2 {} {copump sweep: -q: a coil Q needs -l1 and -c1 here; copump match sizes the coil}}

test solve-8.6 {the boundary footnote is printed only under a starred row} -body {
    set low_point [lreplace $point 5 5 3e5]
    lassign [run_copump_apart sweep {*}$low_point -pav {-40 -39}] code unstarred
    lassign [run_copump_apart sweep {*}$low_point -pav {-40 -20}] code starred
    list [regexp {\*} $unstarred] [regexp -line {^ *-20 .* high\* } $starred] \
        [regexp -line {^\* boundary: .*holds the high-power answer, or the low-power answer \(low\*\) where the high-power set did not converge$} $starred]
} -result {0 1 1}

test solve-8.7 {the swept value and the table are printed in engineering units} -body {
    lassign [run_copump_apart sweep {*}[lreplace $point 5 5 {3e5 1e6}] -pav -40] code text
    set answer [solve_json {*}[lreplace $point 5 5 3e5] -pav -40]
    set line [lindex [split $text \n] 2]
    list $code [lindex $text 0] [lrange [lindex [split $text \n] 0] 6 7] [lindex $line 0] \
        [expr {[relative [expr {[lindex $line 6] * 1e3}] [dict get $answer rin]] < 1e-3}] \
        [expr {[relative [expr {[lindex $line 7] * 1e-15}] [dict get $answer cin]] < 1e-3}]
} -result {0 rl_kohm {Rin_kohm Cin_fF} 300 1 1}

# native device

set nvt_point {-device nfet_03v3_nvt -n 8 -w 10e-6 -l 0.5e-6}

test solve-9.1 {an nvt chain at a low drive gives Vo near Va, not near N Va, from the high-power set with the low-power set withheld} -body {
    set answer [solve_json {*}$nvt_point -corner tt -rl 3e5 -pav -20]
    set va [dict get $answer va]
    set vo [dict get $answer vo]
    list [expr {$vo < 2.0 * $va}] [dict get $answer regime] [dict get $answer native] [dict get $answer law_changes] \
        [dict get $answer low withheld] [lsort -unique [dict get $answer laws]]
} -result {1 high 8 0 {threshold below zero at device 1, 2, 3, 4, 5, 6, 7, 8} triode}

test solve-9.2 {a device whose source swings across the threshold's zero is flagged, and the table names its law} -body {
    set answer [solve_json {*}$nvt_point -corner ss_cold -rl 1e6 -pav -10]
    lassign [run_copump solve {*}$nvt_point -corner ss_cold -rl 1e6 -pav -10] code text
    list [dict get $answer law_changes] [lindex [dict get $answer laws] 0] [regexp -line {^law changes +1 } $text] \
        [regexp -line {^n1 .* both$} $text]
} -result {1 both 1 1}

test solve-9.3 {an lvt chain has no device on the triode law and no law change} -body {
    set answer [solve_json {*}$point -pav -10]
    list [dict get $answer native] [dict get $answer law_changes] [lsort -unique [dict get $answer laws]] \
        [dict exists $answer low withheld]
} -result {0 0 diode 0}

test solve-9.4 {sweep marks a point whose law changes form} -body {
    lassign [run_copump sweep {*}$nvt_point -corner ss_cold -rl 1e6 -pav {-20 -10}] code text
    list $code [regexp -line {^ *-10 .*law changes in 1 device$} $text] [regexp -line {^ *-20 .*law changes} $text]
} -result {0 1 0}

# scan

test solve-10.1 {the scan's walks are shared by chains that differ only in drive or match} -body {
    set chain [lvt_chain -15 1e6 n 2]
    set copump::model::scan_key [list high [dict remove $chain pin network]]
    # every walk of the grid marked failed, so a scan that uses them finds no start
    set copump::model::scan_walks [dict create]
    for {set index 0} {$index <= 48} {incr index} {
        dict set copump::model::scan_walks $index {1 walk}
    }
    set matched [dict replace [lvt_chain -10 1e6 n 2] network [dict create omega 5.75e9 rs 50 l1 8e-8 r1 9.2 c1 cancel pav 1e-4]]
    list [copump::model::scan_start [lvt_chain -10 1e6 n 2] high] [copump::model::scan_start $matched high]
} -cleanup {
    set copump::model::scan_key ""
} -result {{} {}}

test solve-10.2 {a chain that differs in anything else scans again} -body {
    set start [copump::model::scan_start [lvt_chain -10 3e5 n 2] high]
    list [llength $start] [expr {[dict get $copump::model::scan_walks 0] ne {1 walk}}] \
        [expr {[lindex $copump::model::scan_key 1] eq [dict remove [lvt_chain -10 3e5 n 2] pin network]}]
} -result {2 1 1}

# device voltages

proc rated {chain va levels} {
    set voltages [copump::model::voltages $chain $va $levels]
    list [dict get $voltages over_rating] [format %.4f [dict get $voltages rated_max]] [dict get $voltages rated_device] \
        [dict get $voltages rated_pair] [dict get $voltages rated_sense]
}

test solve-11.1 {a device voltage just past the 1.8 V rating is flagged and one just below it is not} -body {
    set chain [lvt_chain -20 1e6 n 2]
    list [rated $chain 1.0 {0.8001 1.5}] [rated $chain 1.0 {0.7999 1.5}]
} -result {{1 1.8001 1 Vds reverse} {0 1.7999 1 Vds reverse}}

test solve-11.2 {the largest voltage is found whichever device carries it} -body {
    set chain [lvt_chain -20 1e6 n 2]
    list [rated $chain 1.0 {0.5 1.5}] [rated $chain 1.0 {1.0 1.5}]
} -result {{1 2.0000 2 Vds reverse} {1 2.0000 1 Vds reverse}}

test solve-11.3 {forward and reverse drain voltages are told apart, and Vgd of the diode connection is zero} -body {
    set chain [lvt_chain -20 1e6 n 2]
    set voltages [copump::model::voltages $chain 1.0 {0.1 -1.0}]
    list [rated $chain 1.0 {0.1 -1.0}] [rated $chain 1.0 {0.1 1.2}] \
        [lmap value [dict get $voltages vds_forward] {format %.4f $value}] \
        [lmap value [dict get $voltages vds_reverse] {format %.4f $value}] \
        [lmap value [dict get $voltages vgs_peaks] {format %.4f $value}] [dict get $voltages vgd_peaks]
} -result {{1 2.1000 2 Vds forward} {1 2.1000 2 Vds reverse} {0.9000 2.1000} {1.1000 0.0000} {1.1000 2.1000} {0.0 0.0}}

test solve-11.4 {Vgb and Vsb past the rating are printed apart and do not flag it} -body {
    set voltages [copump::model::voltages [lvt_chain -20 1e6 n 4] 0.5 {0.6 1.2 1.8 2.4}]
    list [dict get $voltages over_rating] [format %.4f [dict get $voltages rated_max]] \
        [format %.4f [dict get $voltages vgb_peak]] [dict get $voltages vgb_device] \
        [format %.4f [dict get $voltages vsb_peak]] [dict get $voltages vsb_device] [dict get $voltages over_breakdown]
} -result {0 1.1000 2.3000 4 2.4000 4 0}

test solve-11.5 {the terminals swing by the node amplitudes and the device's own swing ratio} -body {
    set voltages [copump::model::voltages [lvt_chain -20 1e6 n 2 amplitudes {0.5} ratios {0.5 0.5}] 2.0 {1.0 1.5}]
    lmap key {vds_reverse vgb_peaks vsb_peaks vsb_troughs} {
        lmap value [dict get $voltages $key] {format %.4f $value}
    }
} -result {{2.0000 1.5000} {0.0000 2.0000} {2.0000 1.5000} {0.0000 1.5000}}

test solve-11.6 {a source swinging just past either end of the fitted range is counted} -body {
    set chain [lvt_chain -20 1e6 n 2]
    lmap levels {{0.39 0.8} {0.41 0.8} {10.01 10.5} {9.99 10.5}} {
        dict get [copump::model::voltages $chain 1.0 $levels] vsb_outside
    }
} -result {1 0 1 0}

test solve-11.7 {a wrong count of levels, a garbled level or a negative va fails} -body {
    set chain [lvt_chain -20 1e6 n 2]
    list [catch {copump::model::voltages $chain 1.0 {0.5}} message] $message \
        [catch {copump::model::voltages $chain 1.0 {0.5 x}}] [catch {copump::model::voltages $chain -1.0 {0.5 1.0}}] \
        [catch {copump::model::voltages $chain 1.0 {0.5 1.0 1.5}}]
} -result {1 {voltages: 1 levels for 2 devices} 1 1 1}

test solve-11.8 {an answer over the rating is printed with its flag and one warning, and exits 0} -body {
    lassign [run_copump_apart solve {*}$point -pav 10] code text errors
    list $code [regexp -line {^over rating +yes +against the 1.8 V rating of nfet_01v8_lvt$} $text] \
        [regexp -line {^rated peak +[0-9.]+ +V +largest \|Vds\|, \|Vgs\| or \|Vgd\|, the reverse Vds of device 1$} $text] \
        [regexp -line {^Vgb peak } $text] [regexp -line {^Vsb peak } $text] \
        [regexp -line {^node +level_V +step_V +peak_overdrive_V +vds_forward_V +vds_reverse_V +vgb_V +vsb_V +law$} $text] \
        [llength [split $errors \n]] \
        [string match {copump solve: reverse Vds of device 1 peaks at * V, over the 1.8 V rating of nfet_01v8_lvt} $errors]
} -result {0 1 1 1 1 1 1 1}

test solve-11.9 {an answer just inside the rating is not flagged and gives no warning} -body {
    set answer [solve_json {*}$point -pav -15]
    lassign [run_copump_apart solve {*}$point -pav -15] code text errors
    list $code [regexp -line {^over rating +no } $text] $errors [dict get $answer over_rating] \
        [expr {[dict get $answer rated_max] > 1.7 && [dict get $answer rated_max] < 1.8}]
} -result {0 1 {} 0 1}

test solve-11.10 {sweep flags the rows over the rating and warns once} -body {
    lassign [run_copump_apart sweep {*}$point -pav {-15 -10}] code text errors
    list $code [regexp -line {^ *-15 .* no +0 +0$} $text] [regexp -line {^ *-10 .* yes +[0-9]+ +[0-9]+$} $text] \
        [string match {copump sweep: 1 of 2 points over rating, the highest at -pav -10: reverse Vds of device * peaks at * V, over the 1.8 V rating of nfet_01v8_lvt} $errors]
} -result {0 1 1 1}

test solve-11.11 {the json carries the device voltages, and with -json no warning is printed} -body {
    lassign [run_copump_apart solve {*}$point -pav 10 -json] code output errors
    set answer [json::json2dict $output]
    list $code $errors [dict get $answer rating] [dict get $answer over_rating] [dict get $answer rated_device] \
        [dict get $answer rated_pair] [dict get $answer rated_sense] [dict get $answer breakdown] \
        [dict get $answer over_breakdown] [dict get $answer vsb_min] \
        [lmap key {vds_forward vds_reverse vgs_peaks vgd_peaks vgb_peaks vsb_peaks vsb_troughs} {llength [dict get $answer $key]}] \
        [expr {[dict get $answer rated_max] == [lindex [dict get $answer vds_reverse] 0]}]
} -result {0 {} 1.8 1 1 Vds reverse 11.9 1 -0.6 {8 8 8 8 8 8 8} 1}

test solve-11.12 {the largest Vgb and Vsb are found whichever device carries them} -body {
    set chain [lvt_chain -20 1e6 n 4]
    lmap levels {{0.6 1.2 1.8 2.4} {2.4 1.8 1.2 0.6}} {
        set voltages [copump::model::voltages $chain 0.5 $levels]
        list [format %.4f [dict get $voltages vgb_peak]] [dict get $voltages vgb_device] \
            [format %.4f [dict get $voltages vsb_peak]] [dict get $voltages vsb_device]
    }
} -result {{2.3000 4 2.4000 4} {2.9000 2 2.9000 1}}

test solve-11.13 {a source just past the junction breakdown is flagged and one just below it is not} -body {
    set chain [lvt_chain -20 1e6 n 2]
    lmap levels {{11.8 11.9001} {11.8 11.8999}} {
        dict get [copump::model::voltages $chain 0.0 $levels] over_breakdown
    }
} -result {1 0}

test solve-11.14 {the sweep's warning names the point furthest over the rating, in either order} -body {
    lmap powers {{-10 0} {0 -10}} {
        lassign [run_copump_apart sweep {*}$point -pav $powers] code text errors
        list $code [string match {copump sweep: 2 of 2 points over rating, the highest at -pav 0: *} $errors]
    }
} -result {{0 1} {0 1}}

test solve-12.1 {-cancel gives the series c1 that cancels the reactance behind the coil} -body {
    set answer [solve_json {*}$point -pav -15 -l1 140e-9 -cancel -q 50]
    set section [dict get $answer section]
    set fixed [solve_json {*}$point -pav -15 -l1 140e-9 -c1 [dict get $section c1] -q 50]
    set detuned [solve_json {*}$point -pav -15 -l1 140e-9 -c1 [expr {1.05 * [dict get $section c1]}] -q 50]
    list [expr {[relative [dict get $fixed vo] [dict get $answer vo]] < 1e-6}] \
        [expr {[dict get $fixed section reflection] < [dict get $detuned section reflection]}]
} -result {1 1}

test solve-12.2 {-cancel needs -l1 and refuses -c1} -body {
    lassign [run_copump solve {*}$point -pav -15 -cancel] one text_one
    lassign [run_copump solve {*}$point -pav -15 -l1 140e-9 -c1 1e-13 -cancel] two text_two
    list $one $text_one $two $text_two
} -result {2 {copump solve: -cancel: give -l1 and no -c1} 2 {copump solve: -cancel: give -l1 and no -c1}}

cleanupTests
