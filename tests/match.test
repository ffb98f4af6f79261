package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests copump.tcl]
lappend auto_path [file join $root tool]
package require copump
package require json

set point {-device nfet_01v8_lvt -corner tt -rl 1e6 -n 8 -w 10e-6 -l 0.15e-6}

proc match_json {args} {
    lassign [run_copump match {*}$args -json] code output
    if {$code != 0} {
        error "copump match failed: $output"
    }
    return [json::json2dict $output]
}

proc relative {a b} {
    return [expr {abs($a - $b) / abs($b)}]
}

# the lossy matches run side by side, each in its own child, and their tests read them back
set scratch [file join $root build tests match]
file delete -force $scratch
file mkdir $scratch
proc match_start {name args} {
    global copump_command scratch
    child_start $name [file join $scratch $name.stderr] [info nameofexecutable] $copump_command match {*}$args -json
}

proc match_result {name} {
    lassign [child_finish $name] code output errors
    if {$code != 0} {
        error "copump match failed: $errors"
    }
    return [json::json2dict $output]
}

match_start lossy {*}$point -pav -15 -q 50
foreach q {10 100} {
    foreach dbm {-20 -14 -5} {
        match_start lossy_${q}_$dbm {*}$point -pav $dbm -q $q
    }
}
match_start trials {*}$point -pav -15 -q 50 -optimum trials
match_start printed {*}$point -pav -15 -q 50 -form single -printed
match_start derived {*}$point -pav -15 -q 50 -form single
# five iterations still settle the low-power set, and the failing high-power set costs less
match_start leaky -device nfet_01v8_lvt -params [file join $root tests cases leaky_reverse_params.tcl] \
    -rl 1e6 -n 8 -w 10e-6 -l 0.15e-6 -pav -20 -q 50 -iterations 5

# the lossy answer at -15 dBm into 1 MOhm with Q = 50, shared by several tests
set lossy [match_result lossy]

# lossless
test match-1.1 {the lossless match follows (22) to (24)} -body {
    set omega [expr {2 * acos(-1) * 915e6}]
    set answer [copump::match::lossless 5000.0 0.0 50.0 $omega]
    set q [expr {sqrt(99.0)}]
    list [expr {[relative [dict get $answer l1] [expr {5000.0 / ($omega * $q)}]] < 1e-12}] \
        [expr {[relative [dict get $answer c1] [expr {100.0 / ([dict get $answer l1] * $omega ** 2 * 99.0)}]] < 1e-12}]
} -result {1 1}

test match-1.2 {a lossless match of rin at or below rs is refused} -body {
    list [catch {copump::match::lossless 50.0 1e-15 50.0 5.7e9} message] $message
} -result {1 {Rin 50 ohm is not above Rs 50 ohm, so the L-section cannot match it}}

test match-1.3 {without -q the answer is the lossless match, with all the power in the rectifier} -body {
    set answer [match_json {*}$point -pav -15]
    list [dict exists $answer q] [dict exists $answer matched] [dict get $answer r1] \
        [expr {[relative [dict get $answer p_rect] [dict get $answer pav]] < 1e-12}] \
        [expr {[relative [dict get $answer rin] [expr {[dict get $answer va] ** 2 / (2 * [dict get $answer pav])}]] < 1e-6}]
} -result {0 0 0.0 1 1}

# lossy
test match-2.1 {the lossy answers carry their keys in SI units} -body {
    set answer $lossy
    set missing {}
    foreach key {rin cin l1 c1 r1 p_rect p_coil p_reflected pce q f rs} {
        if {![dict exists $answer $key]} {
            lappend missing $key
        }
    }
    foreach key {l1 c1 r1 p_rect p_coil pce} {
        if {![dict exists $answer matched $key]} {
            lappend missing matched.$key
        }
    }
    list $missing [dict get $answer q] [dict get $answer f] [dict get $answer rs]
} -result {{} 50.0 915000000.0 50.0}

test match-2.2 {the optimum lies above the matched coil and puts more power into the rectifier} -body {
    set answer $lossy
    set omega [expr {2 * acos(-1) * 915e6}]
    list [expr {[dict get $answer l1] > [dict get $answer matched l1]}] \
        [expr {[dict get $answer p_rect] >= [dict get $answer matched p_rect]}] \
        [expr {[relative [dict get $answer r1] [expr {$omega * [dict get $answer l1] / 50.0}]] < 1e-12}] \
        [expr {[relative [expr {[dict get $answer p_rect] + [dict get $answer p_coil] + [dict get $answer p_reflected]}] [dict get $answer pav]] < 1e-9}] \
        [expr {abs([dict get $answer matched p_reflected]) < 1e-6 * [dict get $answer pav]}]
} -result {1 1 1 1 1}

test match-2.3 {the iterated optimum equals the search over trial coils} -body {
    set trials [match_result trials]
    list [expr {[relative [dict get $lossy l1] [dict get $trials l1]] < 5e-3}] \
        [expr {[relative [dict get $lossy c1] [dict get $trials c1]] < 5e-3}] \
        [expr {[relative [dict get $lossy matched l1] [dict get $trials matched l1]] < 1e-9}]
} -result {1 1 1}

test match-2.4 {the best coil of a fixed rin and cin is the peak of the delivered share} -body {
    set omega [expr {2 * acos(-1) * 915e6}]
    set best [copump::match::best_coil 18e3 180e-15 50.0 50.0 $omega]
    set peak [copump::match::share 18e3 180e-15 50.0 50.0 $omega $best]
    list [expr {$peak > [copump::match::share 18e3 180e-15 50.0 50.0 $omega [expr {$best * 1.001}]]}] \
        [expr {$peak > [copump::match::share 18e3 180e-15 50.0 50.0 $omega [expr {$best * 0.999}]]}] \
        [copump::match::share 18e3 180e-15 50.0 50.0 $omega 1e-6]
} -result {1 1 0.0}

test match-2.5 {a best coil needs a positive rin and cin} -body {
    list [catch {copump::match::best_coil 18e3 0.0 50.0 50.0 5.7e9} message] $message
} -result {1 {optimum answer: Rin 18e3 ohm and Cin 0.0 F must both be above zero}}

test match-2.6 {an optimum that still moves after its count of solves fails, and one more solve settles it} -setup {
    set saved $copump::match::passes
} -body {
    set arguments [list match {*}$point -pav -15 -q 50 -json]
    set copump::match::passes 1
    set one [list [catch {copump::match::run [copump::options::parse $copump::match::spec [lrange $arguments 1 end]]} message] \
        [string match "optimum answer: L1 still moved by *% after 1 solves" $message]]
    set copump::match::passes 2
    set two [catch {copump::match::answer [copump::match::setup [copump::options::parse $copump::match::spec [lrange $arguments 1 end]]] \
        [copump::options::parse $copump::match::spec [lrange $arguments 1 end]]}]
    list {*}$one $two
} -cleanup {
    set copump::match::passes $saved
} -result {1 1 0}

set count 0
foreach q {10 100} {
    foreach dbm {-20 -14 -5} {
        incr count
        test match-3.$count "the lossy solve converges for both answers at $dbm dBm with Q = $q" -body {
            set answer [match_result lossy_${q}_$dbm]
            list [expr {[dict get $answer l1] > 0}] [expr {[dict get $answer matched l1] > 0}] \
                [expr {[dict get $answer p_rect] >= [dict get $answer matched p_rect]}]
        } -result {1 1 1}
    }
}

test match-4.1 {solve behind the optimum's own l1 and c1 returns its va and vo} -body {
    set answer $lossy
    lassign [run_copump solve {*}$point -pav -15 -l1 [dict get $answer l1] -c1 [dict get $answer c1] -q 50 -json] code output
    set behind [json::json2dict $output]
    list $code [expr {[relative [dict get $behind va] [dict get $answer va]] < 1e-3}] \
        [expr {[relative [dict get $behind vo] [dict get $answer vo]] < 1e-3}] \
        [expr {[relative [dict get $behind section p_rect] [dict get $answer p_rect]] < 1e-3}] \
        [expr {abs([dict get $behind section reflection] - sqrt([dict get $answer p_reflected] / [dict get $answer pav])) < 1e-3}]
} -result {0 1 1 1 1}

test match-4.2 {a detuned c1 reflects more and delivers less} -body {
    set answer $lossy
    set detuned [expr {[dict get $answer c1] * 0.8}]
    lassign [run_copump solve {*}$point -pav -15 -l1 [dict get $answer l1] -c1 $detuned -q 50 -json] code output
    set behind [json::json2dict $output]
    list [expr {[dict get $behind section p_rect] < [dict get $answer p_rect]}] \
        [expr {[dict get $behind section reflection] > sqrt([dict get $answer p_reflected] / [dict get $answer pav])}]
} -result {1 1}

test match-4.3 {the printed (27) and (28) give a comparison matched answer} -body {
    set printed [match_result printed]
    set derived [match_result derived]
    expr {[dict get $printed matched l1] != [dict get $derived matched l1]}
} -result 1

test match-4.4 {a matched trial with q squared at or below zero is a rejected step} -body {
    set params [copump::params::read [file join $root device params nfet_01v8_lvt_tt.tcl]]
    set chain [copump::model::chain $params {n 8 w 10e-6 l 0.15e-6 rl 1e6 pin 3e-5 form single high derived}]
    set omega [expr {2 * acos(-1) * 915e6}]
    # 1 uH in parallel with about 20 kOhm leaves rp in parallel with rin near 50 ohm at q = 0.05
    list [catch {copump::match::residual $chain low 0.05 1e5 $omega 3e-5 [list [expr {log(1.1)}] [expr {log(3.5)}] [expr {log(1e-6)}]]} message options] \
        [dict get $options -errorcode]
} -result {1 {COPUMP DOMAIN}}

# bad input
set refusals {
    {-q 0} {-q 0: must be above zero}
    {-q -5} {-q -5: must be above zero}
    {-q nan} {-q nan: not a plain decimal number}
    {-q 0x32} {-q 0x32: not a plain decimal number}
    {-rs 0} {-rs 0: must be above zero}
    {-pav 010} {-pav 010: not a plain decimal number}
}
set count 0
foreach {change message} $refusals {
    incr count
    set arguments [dict merge [dict create {*}$point -pav -15] $change]
    test match-5.$count "match refuses $change" -body {
        run_copump_apart match {*}$arguments
    } -result [list 2 {} "copump match: $message"]
}

test match-5.10 {solve refuses half an l-section, and a coil q without one} -body {
    list [run_copump_apart solve {*}$point -pav -15 -l1 1e-7] [run_copump_apart solve {*}$point -pav -15 -q 50] \
        [run_copump_apart solve {*}$point -pav -15 -l1 1e-7 -c1 0 -q 50]
} -result {{2 {} {copump solve: -l1 and -c1: give both or neither}} {2 {} {copump solve: -q: a coil Q needs -l1 and -c1 here; copump match sizes the coil}} {2 {} {copump solve: -c1 0: must be above zero}}}

test match-5.11 {the conditions come from signoff before the limits file} -body {
    set env(SIGNOFF_RS_OHM) 75
    try {
        dict get [match_json {*}$point -pav -15] rs
    } finally {
        unset env(SIGNOFF_RS_OHM)
    }
} -result 75.0

test match-5.12 {a garbled condition from signoff fails} -body {
    set env(SIGNOFF_RS_OHM) 050
    try {
        run_copump_apart match {*}$point -pav -15
    } finally {
        unset env(SIGNOFF_RS_OHM)
    }
} -result {1 {} {copump match: SIGNOFF_RS_OHM '050' is not a plain decimal number}}

test match-4.5 {inside the band a matched high-power set that does not converge leaves the low-power answer} -body {
    set answer [match_result leaky]
    list [dict get $answer matched regime] [dict get $answer matched boundary]
} -result {low 1}

# limits
test match-6.1 {a limits file with a garbled or missing params line fails the reader} -body {
    set cases [file join $root tests cases]
    list [catch {copump::limits::condition coil_q tt [file join $cases limits_garbled_params.toml]} one] \
        [catch {copump::limits::condition coil_q tt [file join $cases limits_no_params.toml]} two] \
        [catch {copump::limits::condition coil_q tt [file join $cases limits_no_q.toml]} three] $three
} -match glob -result {1 1 1 {limits file *limits_no_q.toml: corner tt has no coil_q in its params}}

test match-6.2 {the sensitivity bar is read from the spec rows} -body {
    list [copump::limits::spec [file join $root signoff rectifier.limits.toml] sensitivity max] \
        [catch {copump::limits::spec [file join $root signoff rectifier.limits.toml] nokit max}]
} -result {-14.0 1}

# device voltages
test match-7.1 {a lossless answer over the rating is printed with its flag and one warning, and exits 0} -body {
    lassign [run_copump_apart match {*}$point -pav 0] code text errors
    list $code [regexp -line {^over 1.8 V rating +yes$} $text] [regexp -line {^rated at +reverse Vds, device 1$} $text] \
        [regexp -line {^rated peak +V +[0-9.]+$} $text] [regexp -line {^Vgb peak +V } $text] [regexp -line {^Vsb peak +V } $text] \
        [string match {copump match: lossless answer: reverse Vds of device 1 peaks at * V, over the 1.8 V rating of nfet_01v8_lvt} $errors]
} -result {0 1 1 1 1 1 1}

test match-7.2 {every answer inside the rating carries its voltages unflagged} -body {
    set answer $lossy
    list [dict get $answer rating] [dict get $answer over_rating] [dict get $answer matched over_rating] \
        [dict get $answer lossless over_rating] \
        [expr {max([dict get $answer rated_max], [dict get $answer matched rated_max], [dict get $answer lossless rated_max]) < 1.8}] \
        [expr {[dict get $answer vsb_peak] > [dict get $answer rated_max]}] [dict get $answer matched rated_sense]
} -result {1.8 0 0 0 1 1 reverse}

test match-7.3 {the json of an answer over the rating flags it and prints no warning} -body {
    lassign [run_copump_apart match {*}$point -pav 0 -json] code output errors
    set answer [json::json2dict $output]
    list $code $errors [dict get $answer over_rating] [dict get $answer lossless over_rating] \
        [dict get $answer lossless rated_pair] [expr {[dict get $answer rated_max] > [dict get $answer rating]}]
} -result {0 {} 1 1 Vds 1}

test match-7.4 {the warning names the answer furthest over the rating, in either order, and none inside it} -body {
    proc answer {peak} {
        dict create rated_max $peak over_rating [expr {$peak > 1.8}] rated_sense reverse rated_pair Vds rated_device 1
    }
    lmap peaks {{2.0 2.5 1.0} {2.5 2.0 1.0} {1.0 1.2 1.7}} {
        lassign $peaks lossless matched optimum
        set value [dict merge [answer $optimum] [dict create device nfet_01v8_lvt rating 1.8 q 50 \
            lossless [answer $lossless] matched [answer $matched]]]
        lindex [copump::match::rating_warning $value] 0
    }
} -result {matched lossless {}}

cleanupTests
