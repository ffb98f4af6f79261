package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests copump.tcl]
lappend auto_path [file join $root tool]
package require copump

namespace eval choose_test {
    variable root $::root
}

# vo of a constructed chain against power in dBm
proc choose_test::smooth {pav} {
    return [expr {10 ** (($pav + 16.0) / 20.0)}]
}

proc choose_test::jumping {pav} {
    return [expr {$pav < -15.77 ? 0.066 : 1.154}]
}

proc choose_test::never {pav} {
    return [expr {$pav < 0 ? 0.2 : ""}]
}

proc choose_test::record {n score area} {
    return [dict create n $n w 10e-6 score $score area $area]
}

test choose-1.1 {the smallest of unequal margins is the score, in either order} -body {
    set margins {{sens tt 3.6} {pce ss_cold -0.07} {sens ff_hot 5.0}}
    list [copump::choose::score $margins] [copump::choose::score [lreverse $margins]]
} -result {{pce ss_cold -0.07} {pce ss_cold -0.07}}

test choose-1.2 {no margins or a garbled one fail} -body {
    list [catch {copump::choose::score {}} one] $one [catch {copump::choose::score {{sens tt x}}} two] $two
} -result {1 {no margins to score} 1 {margin 'sens tt x' is not a row, a corner and a number}}

test choose-1.3 {of two candidates the larger score wins, in either order} -body {
    set a [choose_test::record 8 1.0 2e-8]
    set b [choose_test::record 4 0.8 1e-8]
    list [dict get [copump::choose::pick [list $a $b]] n] [dict get [copump::choose::pick [list $b $a]] n]
} -result {8 8}

test choose-1.4 {within 0.1 dB the smaller area wins, in either order, and just past it the score} -body {
    set a [choose_test::record 8 1.0 2e-8]
    set near [choose_test::record 4 0.901 1e-8]
    set far [choose_test::record 4 0.899 1e-8]
    list [dict get [copump::choose::pick [list $a $near]] n] [dict get [copump::choose::pick [list $near $a]] n] \
        [dict get [copump::choose::pick [list $a $far]] n] [dict get [copump::choose::pick [list $far $a]] n]
} -result {4 4 8 8}

test choose-1.5 {a candidate just past the rating is refused and one just inside admitted} -body {
    list [copump::choose::refusal {{sens tt 1.7999} {pce ss_cold 1.2}} 1.8] \
        [copump::choose::refusal {{sens tt 1.2} {pce ss_cold 1.8001}} 1.8] \
        [catch {copump::choose::refusal {{sens tt nan}} 1.8} three] $three
} -result {{} {over the 1.8 V rating at pce at ss_cold, up to 1.8001 V} 1 {device voltage 'nan' of sens at tt is not a number}}

test choose-1.6 {the floorplan's area of copump_n8 is its signed-off bounding box} -body {
    format %.2f [expr {[copump::choose::area 8] * 1e12}]
} -result 12929.12

test choose-2.1 {the power of a smooth vo for 1.0 V is found within 0.01 dB, from above and from below} -body {
    set down [copump::choose::search choose_test::smooth 1.0 -14]
    set up [copump::choose::search choose_test::smooth 1.0 -20]
    list [expr {abs([dict get $down pin_dbm] + 16.0) <= 0.01}] [expr {abs([dict get $up pin_dbm] + 16.0) <= 0.01}] \
        [dict get $down jump] [dict get $up jump]
} -result {1 1 0 0}

test choose-2.2 {a vo that jumps over 1.0 V gives the power of the jump and flags it} -body {
    set found [copump::choose::search choose_test::jumping 1.0 -14]
    list [expr {abs([dict get $found pin_dbm] + 15.77) <= 0.01}] [dict get $found jump] [dict get $found vo_below] [dict get $found vo_above]
} -result {1 1 0.066 1.154}

test choose-2.3 {a vo that never reaches 1.0 V in the power range gives no power and says why} -body {
    set found [copump::choose::search choose_test::never 1.0 -14]
    list [dict exists $found pin_dbm] [dict get $found reason]
} -result {0 {vo stays under 1 V up to 10 dBm}}

test choose-3.1 {bad grids and devices are refused with a message} -body {
    lmap arguments {{-device nfet_01v8_lvt -n 3} {-device nfet_01v8_lvt -w 1e-6} {-device nokit -n 8 -w 10e-6}
            {-device nfet_01v8_lvt -n {} -w 10e-6} {-device nfet_01v8_lvt -n 8 -w 42.5e-6}} {
        lassign [run_copump_apart choose {*}$arguments] code stdout stderr
        list $code [string trim $stderr]
    }
} -match glob -result {{2 {copump choose: -n 3: must be even}} {2 {copump choose: -w 1e-06: not a whole number of the leaf's 2.5 um fingers}} {2 {copump choose: -device nokit: *}} {2 {copump choose: -n: empty value}} {2 {copump choose: -w 4.25e-05: more than the leaf's 16 fingers}}}

test choose-3.2 {a candidate without an answer is refused with its reason, and a grid of such ends with exit status 1} -body {
    lassign [run_copump_apart choose -device nfet_01v8_lvt -n 8 -w 10e-6 -iterations 1] code stdout stderr
    list $code [string match "copump choose: every candidate was refused: N 8, W 10 um: no sens match at tt: *" [string trim $stderr]]
} -result {1 1}

test choose-3.3 {the drawn chain is scored at every corner and chosen alone} -body {
    lassign [run_copump_apart choose -device nfet_01v8_lvt -n 8 -w 10e-6] code stdout stderr
    list $code [regexp {^chosen: N 8, W 10 um, score -?[0-9.]+ dB, limited by (sens|pce) at (tt|ss_cold|ff_hot), 12929 um2} $stdout]
} -result {0 1}

test choose-3.4 {the answer does not depend on the number of workers} -body {
    lassign [run_copump_apart choose -device nfet_01v8_lvt -n {4 8} -w 10e-6 -workers 1] code one
    lassign [run_copump_apart choose -device nfet_01v8_lvt -n {4 8} -w 10e-6 -workers 2] code2 two
    list $code $code2 [expr {$one eq $two}] [regexp {N 4, W 10 um: over the 1.8 V rating} $one]
} -result {0 0 1 1}

test choose-3.5 {-record takes one candidate} -body {
    lassign [run_copump_apart choose -device nfet_01v8_lvt -n {4 8} -w 10e-6 -record] code stdout stderr
    list $code [string trim $stderr]
} -result {2 {copump choose: -record: give one -n and one -w}}

proc choose_test::chain {pav lean} {
    set options [copump::options::parse $copump::solve::spec [list -device nfet_01v8_lvt -corner tt -pav $pav -rl 1e6 \
        -n 8 -w 10e-6 -l 0.15e-6]]
    set chain [dict get [copump::solve::setup $options] chain]
    dict set chain lean $lean
    return [copump::model::solve $chain 50]
}

test choose-4.1 {a lean solve below the band skips the high-power set and gives the same answer} -body {
    set full [choose_test::chain -40 0]
    set lean [choose_test::chain -40 1]
    list [dict get $full regime] [dict get $lean regime] [expr {[dict get $full vo] == [dict get $lean vo]}] \
        [dict get $full high converged] [dict get $lean high reason]
} -result {low low 1 1 {not solved below the band}}

test choose-4.2 {a lean solve inside or above the band still solves the high-power set} -body {
    set full [choose_test::chain -14 0]
    set lean [choose_test::chain -14 1]
    list [dict get $lean regime] [dict get $lean high converged] [expr {abs([dict get $lean vo] / [dict get $full vo] - 1) < 1e-9}]
} -result {high 1 1}

cleanupTests
