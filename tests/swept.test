package require tcltest 2
namespace import tcltest::*

namespace eval swept_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join $root build tests swept]
    variable bench [file join $root bench match.tcl]
}
file delete -force $swept_test::scratch
file mkdir $swept_test::scratch
source $swept_test::bench

# the bench in a child with the signoff variables cleared; returns {status stdout stderr}
proc swept_test::run {name args} {
    variable bench
    variable scratch
    global env
    set saved [array get env SIGNOFF_*]
    foreach key [array names env SIGNOFF_*] {
        unset env($key)
    }
    set errors [file join $scratch $name.stderr]
    set status [catch {exec [info nameofexecutable] $bench -dir [file join $scratch $name] {*}$args \
        < /dev/null 2> $errors} output]
    array set env $saved
    set in [open $errors]
    set stderr [string trim [read $in]]
    close $in
    return [list $status $output $stderr]
}

proc swept_test::fixed {name args} {
    variable cases
    return [run $name -netlist [file join $cases rc_fixed.spice] -cell rc_fixed \
        -header [file join $cases plain_header.spice] -fixed "18e3 180e-15" {*}$args]
}

# samples of y = peak - curvature (x - vertex)^2 at seven coils over +-20% of a centre
proc swept_test::samples {vertex center {noise {}}} {
    set points {}
    foreach x [copump::swept::coils $center] wiggle [expr {$noise eq "" ? [lrepeat 7 0.0] : $noise}] {
        lappend points [list $x [expr {2e-5 - 1e-5 * (($x - $vertex) / $center) ** 2 + $wiggle}]]
    }
    return $points
}

# fit
test swept-1.1 {the vertex of exact parabola samples is recovered} -body {
    set fitted [copump::swept::fit [swept_test::samples 88.4e-9 85e-9]]
    list [expr {abs([dict get $fitted vertex] / 88.4e-9 - 1) < 1e-9}] [expr {[dict get $fitted residual] < 1e-9}]
} -result {1 1}

test swept-1.2 {a vertex just outside the span is refused} -body {
    copump::swept::fit [swept_test::samples 102.1e-9 85e-9]
} -returnCodes error -match glob -result {the vertex at * lies outside the points*}

test swept-1.3 {a vertex just inside the span is kept} -body {
    set fitted [copump::swept::fit [swept_test::samples 101.9e-9 85e-9]]
    expr {abs([dict get $fitted vertex] / 101.9e-9 - 1) < 1e-9}
} -result 1

test swept-1.4 {a noisy fit over its residual bound is refused} -body {
    copump::swept::fit [swept_test::samples 85e-9 85e-9 {3e-7 -3e-7 3e-7 -3e-7 3e-7 -3e-7 3e-7}]
} -returnCodes error -match glob -result {the fit's residual is * of its curvature term, over the bound of 0.1}

test swept-1.5 {the bound holds just past and just inside a noisy fit's residual} -body {
    set points [swept_test::samples 85e-9 85e-9 {2e-7 -1e-7 0 1e-7 -2e-7 1e-7 0}]
    set residual [dict get [copump::swept::fit $points 1.0] residual]
    list [catch {copump::swept::fit $points [expr {0.99 * $residual}]}] \
        [catch {copump::swept::fit $points [expr {1.01 * $residual}]}]
} -result {1 0}

test swept-1.6 {a parabola that opens upward has no peak} -body {
    copump::swept::fit {{1 3} {2 2} {3 1.5} {4 2} {5 3}}
} -returnCodes error -match glob -result {the parabola opens upward*}

test swept-1.7 {too few points, a garbled value and a zero span fail} -body {
    list [catch {copump::swept::fit {{1 1} {2 2} {3 1}}} one] $one \
        [catch {copump::swept::fit {{1 1} {2 x} {3 1} {4 0}}} two] $two \
        [catch {copump::swept::fit {{1 1} {1 2} {1 1} {1 0}}} three] $three
} -result {1 {3 points, at least 4 are needed for a parabola and its residual} 1 {point value 'x' is not a finite number} 1 {the points span no range of x}}

# largest
test swept-2.1 {the larger of two unequal powers is picked in both orders} -body {
    list [copump::swept::largest {{80e-9 1.2e-5} {90e-9 1.3e-5}}] [copump::swept::largest {{90e-9 1.3e-5} {80e-9 1.2e-5}}]
} -result {{90e-9 1.3e-5} {90e-9 1.3e-5}}

test swept-2.2 {no points or a garbled power fail} -body {
    list [catch {copump::swept::largest {}} one] $one [catch {copump::swept::largest {{1 nan}}} two] $two
} -result {1 {no points to take the largest from} 1 {point value 'nan' is not a number}}

# worker records
test swept-3.1 {a worker's record is read by name} -body {
    dict get [copump::swept::parse "l1 = 8e-08\nsettled = 1 \np_rf = 1.3e-05 W\nnoise line" {l1 settled p_rf}] p_rf
} -result 1.3e-05

test swept-3.1.1 {a worker's reason is kept whole} -body {
    dict get [copump::swept::parse "l1 = 8e-08\nsettled = 0\nreason = not settled in 8 steps" {l1 settled}] reason
} -result {not settled in 8 steps}

test swept-3.2 {a garbled worker record fails} -body {
    list [catch {copump::swept::parse "l1 = 8e-08\nsettled = 1" {l1 settled p_rf}} one] $one \
        [catch {copump::swept::parse "l1 = 8e-08\nsettled = x1" {l1 settled}} two] $two \
        [catch {copump::swept::parse "l1 = 8e-08\nl1 = 9e-08" {l1}} three] $three
} -result {1 {the record has no p_rf} 1 {the record's settled 'x1' is not a number} 1 {the record gives l1 twice}}

test swept-3.2.1 {the points table holds a first pass that ended the run} -body {
    set one [dict create l1 8e-08 c1 2e-13 c1_start 2e-13 settled 0 reason {not settled in 8 steps}]
    set two [dict create l1 9e-08 c1 1.9e-13 c1_start 2e-13 settled 1 p_rf 1.5e-05 vo 0.25]
    lrange [split [copump::swept::points_table [list [dict create results [list $two $one]]]] \n] 2 end
} -result {{| a | 90.000 | 200.00 | 190.00 | 1 | 15 | 0.2500 |  |} {| a | 80.000 | 200.00 | 200.00 | 0 | - | - | not settled in 8 steps |}}

test swept-3.3 {trial coils span the row's share either side of the centre} -body {
    lmap coil [copump::swept::coils 100e-9] {format %.4g [expr {$coil * 1e9}]}
} -result {80 86.67 93.33 100 106.7 113.3 120}

# bench
test swept-4.1 {the fixed load's figures do not depend on the number of workers} -body {
    lassign [swept_test::fixed one -workers 1] code one
    lassign [swept_test::fixed three -workers 3] code three
    list $code [expr {$one eq $three}] [regexp {swept_l1 = \S+} $one]
} -result {0 1 1}

test swept-4.2 {limits without the coil q fail naming it} -body {
    lassign [swept_test::fixed no_q -limits [file join $swept_test::cases limits_no_q.toml]] code stdout stderr
    list $code [string match "*corner tt has no coil_q*" $stderr]
} -result {1 1}

test swept-4.3 {a missing netlist fails naming it} -body {
    lassign [swept_test::run no_netlist -netlist [file join $swept_test::cases no_such_chain.spice]] code stdout stderr
    list $code [string match "match: netlist */no_such_chain.spice cannot be read" $stderr]
} -result {1 1}

test swept-4.4 {a garbled record from ngspice fails the bench with the worker's message} -setup {
    set saved $env(PATH)
    set env(PATH) [file join $swept_test::cases garbled_ngspice]:$saved
} -body {
    lassign [swept_test::fixed garbled -workers 2] code stdout stderr
    list $code [string match "match: trial coil * H: match: record.txt line 3: '1.0e+00garbled' is not a number*" \
        [regsub -all {: \S*record.txt} $stderr {: record.txt}]]
} -cleanup {
    set env(PATH) $saved
} -result {1 1}

test swept-4.5 {a fixed load that is not two positive numbers is refused} -body {
    lassign [swept_test::run bad_fixed -netlist [file join $swept_test::cases rc_fixed.spice] -cell rc_fixed \
        -header [file join $swept_test::cases plain_header.spice] -fixed "18e3"] code stdout stderr
    list $code $stderr
} -result {1 {match: -fixed '18e3': give RIN and CIN}}

test swept-4.6 {a first pass whose vertex falls outside ends without figures, prints why and tables its points} -body {
    lassign [swept_test::fixed outside -center 55e-9] code stdout stderr
    set in [open [file join $swept_test::scratch outside points.md]]
    set rows [llength [lsearch -all [split [read $in] \n] {| a |*}]]
    close $in
    list $code [regexp {center = 5.5e-08 H} $stdout] [regexp {no l_error_pct or c_ratio: pass a: the vertex at \S+ lies outside} $stdout] \
        [regexp {l_error_pct = } $stdout] [regexp {settled_min = 1} $stdout] $rows
} -result {0 1 1 0 1 7}

cleanupTests
