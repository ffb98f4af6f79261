package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests copump.tcl]
lappend auto_path [file join $root tool]
package require copump

namespace eval law_test {
    variable root $::root
    variable scratch [file join $root build tests law]
    variable runs [dict create]
    variable levels {-0.4 3}

    # synthetic device: nfet_01v8_lvt W/L at 27 C, rated 1.8 V
    variable vt 0.0258649
    variable vfit 1.2
    variable ratio [expr {10e-6 / 0.15e-6}]
    variable context [dict create rating 1.8 breakdown 11.9 vt $vt ratio $ratio current [expr {1e-7 * $ratio}]]
    variable weak [dict create n 1.6]
    variable row {0 0.69 1.42 1e-5 10.0 -0.9}
}

# wrdata appends, so rows left from an earlier run would be read twice
file delete -force $law_test::scratch
file mkdir $law_test::scratch

proc law_test::params {corner} {
    variable root
    return [copump::params::read [file join $root device params nfet_01v8_lvt_$corner.tcl]]
}

proc law_test::write {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# error code and message
proc law_test::failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    return [list [dict get $options -errorcode] $message]
}

proc law_test::apart {a b} {
    if {$a == 0.0 && $b == 0.0} {
        return 0.0
    }
    return [expr {abs($a - $b) / max(abs($a), abs($b))}]
}

# kit against law

# weak, moderate and strong inversion about the level's fitted vt0: uf is -3.7 to -5, 0 and +6 to +8,
# so q is near its exponential, at ln 2 and near u/2; the strong point is vt0 + 0.25 V, not + 0.3 V,
# which for ss_cold at 3 V would lie at 1.23 V, past the fit window's top of 1.2 V
proc law_test::points {params vs} {
    set vt0 [lindex [lsearch -inline -exact -real -index 0 [dict get $params diode] $vs] 1]
    return [dict create weak [expr {$vt0 - 0.15}] moderate $vt0 strong [expr {$vt0 + 0.25}]]
}

# drain current of the kit device at every point of one corner, in one deck; returns the
# parameters and a dict of {v vs id} by level and inversion
proc law_test::kit {corner} {
    global env
    variable runs
    variable scratch
    variable levels
    if {[dict exists $runs $corner]} {
        return [dict get $runs $corner]
    }
    set params [params $corner]
    set device [copump::device::lookup [dict get $params device]]
    set fingers [dict get $params fingers]
    set finger [expr {[dict get $params w] / $fingers * 1e6}]
    set extension [expr {[dict get $params e] * 1e6}]
    set area [expr {$finger * $extension}]
    set perimeter [expr {2 * ($finger + $extension)}]
    set geometry [format "w=%.6g l=%.6g as=%.6g ad=%.6g ps=%.6g pd=%.6g" \
        $finger [expr {[dict get $params l] * 1e6}] $area $area $perimeter $perimeter]

    # deck
    set lines [list "* diode-connected $device at fixed source levels and forward voltages" \
        ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] [dict get $params process]" \
        ".temp [format %g [dict get $params temp]]" \
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15" \
        "vsource s 0 0" "vforward g s 0" "vmeter g d 0"]
    for {set index 1} {$index <= $fingers} {incr index} {
        lappend lines "x$index d d s 0 $device $geometry"
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "set appendwrite"
    set labels {}
    foreach vs $levels {
        lappend lines "alter vsource dc = $vs"
        dict for {inversion v} [points $params $vs] {
            set v [format %.6f $v]
            lappend lines "dc vforward $v $v 0.01" "let vs_point = v(s)" "let id = i(vmeter)" \
                "wrdata points.txt vs_point id"
            lappend labels "$vs $inversion"
        }
    }
    lappend lines .endc .end
    set deck [write [file join $scratch kit_$corner points.sp] [join $lines \n]\n]
    copump::spice::run $deck

    # the drain, not the source, is measured: at -0.4 V the source junction is forward biased,
    # while the drain sits above the body at both levels and its junction leaks a few fA
    set rows [copump::spice::read_table [file join $scratch kit_$corner points.txt] {vs_point id}]
    if {[llength $rows] != [llength $labels]} {
        error "ngspice wrote [llength $rows] points, expected [llength $labels]"
    }
    set measured [dict create]
    foreach row $rows label $labels {
        dict set measured $label $row
    }
    dict set runs $corner [list $params $measured]
    return [dict get $runs $corner]
}

# points where the law misses the kit by more than 10%, with kit and law currents
proc law_test::misses {corner} {
    lassign [kit $corner] params measured
    set law [copump::law::from_params $params [dict get $params w] [dict get $params l]]
    set result {}
    dict for {label row} $measured {
        lassign $row v vs id
        set i [lindex [copump::law::current $law $v $vs] 0]
        if {!(abs($i / $id - 1.0) <= 0.10)} {
            lappend result $label [format %.4g $id] [format %.4g $i]
        }
    }
    return $result
}

# the square law of the rated fit as the high-power set used it before the diode-connected law,
# its threshold moved by the body effect at the source level; zero below that threshold
proc law_test::square {params v vs} {
    dict with params {}
    set threshold [expr {$vth_sat_rated + [copump::law::interpolate $vth_vsb $vs] - $vth}]
    if {$v <= $threshold} {
        return 0.0
    }
    return [expr {$mu_cox_rated * $w / $l / 2.0 * ($v - $threshold) ** 2 * (1.0 + $lambda_sat_rated * $v)}]
}

test law-1.1 {nfet_01v8_lvt tt law meets the kit within 10% in weak, moderate and strong inversion} -body {
    law_test::misses tt
} -result {}

test law-1.2 {nfet_01v8_lvt ss_cold law meets the kit within 10% in weak, moderate and strong inversion} -body {
    law_test::misses ss_cold
} -result {}

# the weak point lies 56 to 142 mV above the square law's start, where it gave 4.0 to 5.2 times
# the kit's current; its moderate point at -0.4 V still passes within 10% at tt
test law-1.3 {the rated square law gives over 3 times the kit's current at the weak point and fails the 10% check at each level} -body {
    lmap corner {tt ss_cold} {
        lassign [law_test::kit $corner] params measured
        set result [list $corner]
        foreach vs $law_test::levels {
            set outside 0
            foreach inversion {weak moderate strong} {
                lassign [dict get $measured "$vs $inversion"] v level id
                if {abs([law_test::square $params $v $vs] / $id - 1.0) > 0.10} {
                    incr outside
                }
            }
            lassign [dict get $measured "$vs weak"] v level id
            lappend result [expr {[law_test::square $params $v $vs] / $id > 3.0}] [expr {$outside > 0}]
        }
        set result
    }
} -result {{tt 1 1 1 1} {ss_cold 1 1 1 1}}

# continuity

proc law_test::tt_law {} {
    set params [params tt]
    return [copump::law::from_params $params [dict get $params w] [dict get $params l]]
}

# places where current and di/dv from v - h and v + h, or from vs - h and vs + h, differ by over 1%;
# a point marked current is held to its current alone
proc law_test::jumps {law points} {
    set result {}
    foreach point $points {
        lassign $point v vs along only
        set h 1e-9
        if {$along eq "v"} {
            lassign [copump::law::current $law [expr {$v - $h}] $vs] below slope_below
            lassign [copump::law::current $law [expr {$v + $h}] $vs] above slope_above
        } else {
            lassign [copump::law::current $law $v [expr {$vs - $h}]] below slope_below
            lassign [copump::law::current $law $v [expr {$vs + $h}]] above slope_above
        }
        if {[apart $below $above] > 0.01 || ($only ne "current" && [apart $slope_below $slope_above] > 0.01)} {
            lappend result [list $v $vs $along]
        }
    }
    return $result
}

# forward voltage at uf or at ur of a row; the ekv term changes formula at u = -60 and +60
proc law_test::at_uf {row uf} {
    variable vt
    lassign $row vs vt0 n
    return [expr {$vt0 + $uf * $n * $vt}]
}

proc law_test::at_ur {row ur} {
    variable vt
    lassign $row vs vt0 n
    return [expr {($vt0 / ($n * $vt) + $ur) / (1.0 / ($n * $vt) - 1.0 / $vt)}]
}

proc law_test::inversion_points {law} {
    set points {}
    foreach vs {-0.4 0 3} {
        set row [lsearch -inline -exact -real -index 0 [dict get $law rows] $vs]
        foreach uf {-4 0 4 60} {
            lappend points [list [at_uf $row $uf] $vs v]
        }
        lappend points [list [at_ur $row -60] $vs v]
    }
    return $points
}

test law-2.1 {current and di/dv meet from either side at every row's source level} -body {
    set law [law_test::tt_law]
    set points {}
    foreach row [dict get $law rows] {
        foreach v {0.3 0.7 1.1} {
            lappend points [list $v [lindex $row 0] vs]
        }
    }
    list [llength $points] [law_test::jumps $law $points]
} -result {60 {}}

test law-2.2 {current and di/dv meet from either side across weak, moderate and strong inversion} -body {
    set law [law_test::tt_law]
    law_test::jumps $law [law_test::inversion_points $law]
} -result {}

test law-2.3 {di/dv and di/dvs of the law meet their finite differences within 1%} -body {
    set law [law_test::tt_law]
    set h 1e-6
    set misses {}
    foreach point [law_test::inversion_points $law] {
        lassign $point v vs
        set slope [lindex [copump::law::current $law $v $vs] 1]
        set difference [expr {([lindex [copump::law::current $law [expr {$v + $h}] $vs] 0]
            - [lindex [copump::law::current $law [expr {$v - $h}] $vs] 0]) / (2 * $h)}]
        if {[law_test::apart $slope $difference] > 0.01} {
            lappend misses [list v $v $vs]
        }
    }
    foreach vs {-0.5 0.125 2.25 7.5} {
        foreach v {0.3 0.7 1.1} {
            set slope [lindex [copump::law::current $law $v $vs] 2]
            set difference [expr {([lindex [copump::law::current $law $v [expr {$vs + $h}]] 0]
                - [lindex [copump::law::current $law $v [expr {$vs - $h}]] 0]) / (2 * $h)}]
            if {[law_test::apart $slope $difference] > 0.01} {
                lappend misses [list vs $v $vs]
            }
        }
    }
    set misses
} -result {}

test law-2.4 {the current falls to zero as v goes to 0, linearly from above and along the reverse grid's first segment from below} -body {
    set law [law_test::tt_law]
    set result {}
    foreach vs {-0.4 0 3} {
        set conductances [lmap v {1e-4 1e-6 1e-8} {
            expr {[lindex [copump::law::current $law $v $vs] 0] / $v}
        }]
        lassign $conductances first second third
        lappend result [expr {$first > 0 && [law_test::apart $first $second] < 0.01 && [law_test::apart $second $third] < 0.01}]
        set reverse [lmap v {-1e-4 -1e-6 -1e-8} {lindex [copump::law::current $law $v $vs] 0}]
        lassign $reverse first second third
        lappend result [expr {$first < 0 && $second / $first < 1e-1 && $third / $second < 1e-1}]
    }
    lappend result [copump::law::current $law 0.0 0.0] [expr {[lindex [copump::law::current $law -0.1 3.0] 0] < 0}]
} -result {1 1 1 1 1 1 {0.0 0.0 0.0} 1}

# bad parameter files, written at run time from the committed tt file with its diode block changed

proc law_test::variant {name rows {key diode} {file nfet_01v8_lvt_tt}} {
    variable root
    variable scratch
    set in [open [file join $root device params $file.tcl]]
    set text [read $in]
    close $in
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        if {[string match "$key *" $line]} {
            if {$rows eq "missing"} {
                continue
            }
            set line [list $key $rows]
        }
        lappend lines $line
    }
    return [write [file join $scratch params $name.tcl] [join $lines \n]\n]
}

proc law_test::committed_rows {} {
    return [dict get [params tt] diode]
}

proc law_test::zero_index {rows} {
    return [lsearch -exact -real -index 0 $rows 0.0]
}

proc law_test::garbled_files {} {
    set rows [committed_rows]
    set zero [zero_index $rows]
    set next [expr {$zero + 1}]
    set seven $rows
    lset seven $next [lrange [lindex $rows $next] 0 6]
    set word $rows
    lset word $next 4 nan
    set falling [lreplace $rows $next [expr {$next + 1}] [lindex $rows [expr {$next + 1}]] [lindex $rows $next]]
    return [list \
        [variant same $rows] \
        [variant missing missing] \
        [variant seven $seven] \
        [variant word $word] \
        [variant falling $falling] \
        [variant no_zero [lreplace $rows $zero $zero]]]
}

test law-3.1 {a diode block missing or garbled is refused by the reader naming the block} -body {
    set folder [file join $law_test::scratch params]
    string map [list $folder/ {}] [lmap path [law_test::garbled_files] {
        law_test::failure {lindex [copump::params::read $path] 0}
    }]
} -match glob -result {{accepted device} {{COPUMP FAIL} {parameter file missing.tcl: no diode block}} {{COPUMP FAIL} {parameter file seven.tcl: diode block row '0.25 *' is not 8 numbers}} {{COPUMP FAIL} {parameter file word.tcl: diode block row '0.25 * nan *' holds 'nan', not a finite number}} {{COPUMP FAIL} {parameter file falling.tcl: diode block source levels do not rise at '0.25 *'}} {{COPUMP FAIL} {parameter file no_zero.tcl: diode block holds no row with the source at 0 V}}}

test law-3.2 {copump solve refuses a diode block missing or garbled naming the block} -body {
    set folder [file join $law_test::scratch params]
    string map [list $folder/ {}] [lmap path [lrange [law_test::garbled_files] 1 end] {
        run_copump solve -device nfet_01v8_lvt -params $path -pav -10 -rl 1e6 -n 8 -w 10e-6 -l 0.15e-6
    }]
} -match glob -result {{1 {copump solve: -params: parameter file missing.tcl: no diode block}} {1 {copump solve: -params: parameter file seven.tcl: diode block row '0.25 *' is not 8 numbers}} {1 {copump solve: -params: parameter file word.tcl: diode block row '0.25 * nan *' holds 'nan', not a finite number}} {1 {copump solve: -params: parameter file falling.tcl: diode block source levels do not rise at '0.25 *'}} {1 {copump solve: -params: parameter file no_zero.tcl: diode block holds no row with the source at 0 V}}}

test law-3.3 {the diode block is accepted at each limit of the reader and refused just past it} -body {
    set rows [law_test::committed_rows]
    set zero [law_test::zero_index $rows]
    set below [lindex $rows [expr {$zero - 1}]]
    set row [lindex $rows $zero]
    set above [lindex $rows [expr {$zero + 1}]]
    set cases [list \
        two_rows [list $below $row] \
        one_row [list $row] \
        nine [lreplace $rows $zero $zero [concat $row 0.1]] \
        theta_zero [lreplace $rows $zero $zero [lreplace $row 4 4 0]] \
        theta_below [lreplace $rows $zero $zero [lreplace $row 4 4 -1e-9]] \
        n_small [lreplace $rows $zero $zero [lreplace $row 2 2 1e-9]] \
        n_zero [lreplace $rows $zero $zero [lreplace $row 2 2 0]] \
        is_small [lreplace $rows $zero $zero [lreplace $row 3 3 1e-30]] \
        is_zero [lreplace $rows $zero $zero [lreplace $row 3 3 0]] \
        level_equal [lreplace $rows [expr {$zero + 1}] [expr {$zero + 1}] [lreplace $above 0 0 0]] \
        zero_written_plain [lreplace $rows $zero $zero [lreplace $row 0 0 0.0]]]
    set folder [file join $law_test::scratch params]
    string map [list $folder/ {}] [lmap {name value} $cases {
        set path [law_test::variant $name $value]
        set result [law_test::failure {llength [dict get [copump::params::read $path] diode]}]
        if {[lindex $result 0] eq "accepted"} {
            list $name [lindex $result 1]
        } else {
            list $name [regsub -all {'[^']*'} [lindex $result 1] {'...'}]
        }
    }]
} -result {{two_rows 2} {one_row {parameter file one_row.tcl: diode block holds fewer than two rows}} {nine {parameter file nine.tcl: diode block row '...' is not 8 numbers}} {theta_zero 20} {theta_below {parameter file theta_below.tcl: diode block row '...' needs n and is above zero and theta not below}} {n_small 20} {n_zero {parameter file n_zero.tcl: diode block row '...' needs n and is above zero and theta not below}} {is_small 20} {is_zero {parameter file is_zero.tcl: diode block row '...' needs n and is above zero and theta not below}} {level_equal {parameter file level_equal.tcl: diode block source levels do not rise at '...'}} {zero_written_plain 20}}

test law-3.4 {a parameter file without diode_vfit or the diode residual is refused} -body {
    set in [open [file join $law_test::root device params nfet_01v8_lvt_tt.tcl]]
    set text [read $in]
    close $in
    set folder [file join $law_test::scratch params]
    law_test::write [file join $folder no_vfit.tcl] [regsub -line {^diode_vfit .*\n} $text {}]
    law_test::write [file join $folder no_residual.tcl] [regsub -line {( diode) [^ ]+( body)} $text {\2}]
    string map [list $folder/ {}] [lmap name {no_vfit no_residual} {
        law_test::failure {copump::params::read [file join $folder $name.tcl]}
    }]
} -result {{{COPUMP FAIL} {parameter file no_vfit.tcl: no diode_vfit}} {{COPUMP FAIL} {parameter file no_residual.tcl: no residual of diode}}}

# fit of one level

# points {v i} of a row from 10 mV to the top of the window in 5 mV steps, at or above the
# fit's current floor, with ln i moved up and down by wiggle in turn
proc law_test::synthetic {row {wiggle 0.0}} {
    variable vt
    variable vfit
    variable ratio
    set floor [expr {1e-7 * $ratio * 1e-4}]
    set points {}
    set sign 1.0
    for {set step 2} {$step <= 240} {incr step} {
        set v [expr {$step * 0.005}]
        set ln_i [lindex [copump::law::level $row $v $vt $vfit $ratio] 0]
        if {exp($ln_i) >= $floor} {
            lappend points [list $v [expr {exp($ln_i + $sign * $wiggle)}]]
            set sign [expr {-$sign}]
        }
    }
    return $points
}

proc law_test::fit {points start {what test}} {
    variable vt
    variable vfit
    variable ratio
    return [copump::law::fit_level $points $start $vt $vfit $ratio $what]
}

# largest relative current error of a fitted row over points
proc law_test::worst {row points} {
    variable vt
    variable vfit
    variable ratio
    set worst 0.0
    foreach point $points {
        lassign $point v i
        set fitted [expr {exp([lindex [copump::law::level $row $v $vt $vfit $ratio] 0])}]
        set worst [expr {max($worst, abs($fitted / $i - 1.0))}]
    }
    return $worst
}

test law-4.1 {fit_level recovers the current of a known row within 0.5% from a distant start} -body {
    set cases [list \
        $law_test::row {0 0.62 1.6 2e-5 5.0 -0.3} \
        {3 0.874 1.514 7.6e-5 13.4 -2.31} {3 0.69 1.42 1e-5 10.0 -0.9}]
    lmap {row start} $cases {
        set points [law_test::synthetic $row]
        set fitted [law_test::fit $points $start]
        list [lindex $fitted 0] [expr {[law_test::worst $fitted $points] < 0.005}]
    }
} -result {{0 1} {3 1}}

test law-4.2 {fit_level refuses 7 points and fits 8} -body {
    set points [law_test::synthetic $law_test::row]
    set eight [lmap index {0 25 50 75 100 125 150 175} {lindex $points $index}]
    set fitted [law_test::fit $eight $law_test::row]
    list [law_test::failure {law_test::fit [lrange $eight 0 6] $law_test::row}] \
        [expr {[law_test::worst $fitted $eight] < 0.005}]
} -result {{{COPUMP FAIL} {test fit did not converge: 7 points, at least 8 needed}} 1}

test law-4.3 {fit_level takes an rms error of ln i just under 0.5 and refuses one just over} -body {
    lmap wiggle {0.49 0.51} {
        set result [law_test::failure {law_test::fit [law_test::synthetic $law_test::row $wiggle] $law_test::row}]
        if {[lindex $result 0] eq "accepted"} {
            format %.2f [lindex $result 1 6]
        } else {
            lindex $result 1
        }
    }
} -result {0.49 {test fit did not converge: rms error of ln i 0.51}}

# a diode sweep {v vs i} of one row a level, 0 to the rating in 5 mV steps, in doubles as
# read_table gives them; overrides {vs v i} set single currents
proc law_test::sweep {rows {overrides {}} {wiggles {}}} {
    variable vt
    variable vfit
    variable ratio
    set result {}
    foreach row $rows {
        set vs [expr {double([lindex $row 0])}]
        set wiggle 0.0
        dict for {level value} $wiggles {
            if {$level == $vs} {
                set wiggle $value
            }
        }
        set sign 1.0
        for {set step 0} {$step <= 360} {incr step} {
            set v [expr {$step * 0.005}]
            set i 0.0
            if {$step > 0} {
                set i [expr {exp([lindex [copump::law::level $row $v $vt $vfit $ratio] 0] + $sign * $wiggle)}]
                set sign [expr {-$sign}]
            }
            foreach override $overrides {
                lassign $override level at current
                if {$level == $vs && abs($at - $v) < 1e-9} {
                    set i $current
                }
            }
            lappend result [list $v $vs $i]
        }
    }
    return $result
}

proc law_test::fit_sweep {rows} {
    variable context
    variable weak
    return [copump::characterise::fit_diode [dict create diode $rows] $context 0.585 $weak]
}

test law-4.4 {the diode fit names the level that it cannot fit, above and below 0 V} -body {
    set rows [list [lreplace $law_test::row 0 0 -0.2] $law_test::row [lreplace $law_test::row 0 0 0.25]]
    lmap level {0.25 -0.2} {
        law_test::failure {law_test::fit_sweep [law_test::sweep $rows {} [list $level 0.6]]}
    }
} -match glob -result {{{COPUMP FAIL} {diode-connected at 0.25 V fit did not converge: rms error of ln i 0.*}} {{COPUMP FAIL} {diode-connected at -0.2 V fit did not converge: rms error of ln i 0.*}}}

test law-4.5 {fit_level holds n at 1 and at 10 when the points lie past them} -body {
    lmap {n start} {0.9 1.5 12.0 8.0} {
        set row [lreplace $law_test::row 2 2 $n]
        format %.6g [lindex [law_test::fit [law_test::synthetic $row] [lreplace $law_test::row 2 2 $start]] 2]
    }
} -result {1 10}

# a start that already fits its points takes no step, so only the start's own clamp holds it
test law-4.6 {fit_level holds a start of n just past either bound at the bound} -body {
    lmap n {0.99 10.01} {
        set row [lreplace $law_test::row 2 2 $n]
        format %.6g [lindex [law_test::fit [law_test::synthetic $row] $row] 2]
    }
} -result {1 10}

# a poisoned current just past an end of the window leaves the fit as it was; at the end it
# moves it
test law-4.7 {the diode fit window keeps its ends and drops a point just past each} -body {
    set low [lreplace $law_test::row 1 1 0.2]
    set clean [dict get [law_test::fit_sweep [law_test::sweep [list $low]]] diode]
    set result {}
    foreach {past end} {0.005 0.01 1.205 1.2} {
        foreach v [list $past $end] {
            set i [expr {exp([lindex [copump::law::level $low $v $law_test::vt $law_test::vfit $law_test::ratio] 0] + 2.0)}]
            set fitted [dict get [law_test::fit_sweep [law_test::sweep [list $low] [list [list 0 $v $i]]]] diode]
            lappend result [expr {$fitted eq $clean}]
        }
    }

    # at 11 V the top is 0.6 V below breakdown
    set high [list $law_test::row [lreplace $law_test::row 0 0 11]]
    set clean [dict get [law_test::fit_sweep [law_test::sweep $high]] diode]
    foreach v {0.605 0.6} {
        set i [expr {exp([lindex [copump::law::level [lindex $high 1] $v $law_test::vt $law_test::vfit $law_test::ratio] 0] + 2.0)}]
        set fitted [dict get [law_test::fit_sweep [law_test::sweep $high [list [list 11 $v $i]]]] diode]
        lappend result [expr {$fitted eq $clean}]
    }

    # at 0.19 V the row's current is 1.03 times the floor; just under the floor it is dropped
    # as if the point were not there
    set floor [expr {[dict get $law_test::context current] * 1e-4}]
    set gone [law_test::sweep [list $law_test::row] {{0 0.19 -1.0}}]
    set gone [lsearch -all -inline -not -exact -real -index 2 $gone -1.0]
    set without [dict get [law_test::fit_sweep $gone] diode]
    foreach i [list [expr {0.999 * $floor}] $floor] {
        set fitted [dict get [law_test::fit_sweep [law_test::sweep [list $law_test::row] [list [list 0 0.19 $i]]]] diode]
        lappend result [expr {$fitted eq $without}]
    }
    set result
} -result {1 0 1 0 1 0 1 0}

# read_table gives -0.0 for a written -0.00000000e+00
test law-4.8 {the diode fit takes a 0 V level read as -0.0} -body {
    set rows [list $law_test::row [lreplace $law_test::row 0 0 0.25]]
    set sweep [lmap point [law_test::sweep $rows] {
        lassign $point v vs i
        list $v [expr {$vs == 0.0 ? -0.0 : $vs}] $i
    }]
    set result [law_test::failure {law_test::fit_sweep $sweep}]
    if {[lindex $result 0] eq "accepted"} {
        llength [dict get [lindex $result 1] diode]
    } else {
        lindex $result 1
    }
} -result 2

# worst and largest

test law-5.1 {the diode residual is the largest level rms whichever level holds it} -body {
    set rows [list $law_test::row [lreplace $law_test::row 0 0 0.25]]
    lmap wiggles {{0 0.3 0.25 0.1} {0 0.1 0.25 0.3}} {
        set fitted [law_test::fit_sweep [law_test::sweep $rows {} $wiggles]]
        set largest [tcl::mathfunc::max {*}[lmap row [dict get $fitted diode] {lindex $row 6}]]
        list [format %.2f [dict get $fitted residual diode]] [expr {[dict get $fitted residual diode] == $largest}]
    }
} -result {{0.30 1} {0.30 1}}

# the start's current is matched at the window's top, found whatever the order of the rows
test law-5.2 {the diode fit gives the same currents within 0.5% with the sweep rows in either order} -body {
    set rows [list $law_test::row [lreplace $law_test::row 0 0 0.25]]
    set sweep [law_test::sweep $rows]
    set forward [dict get [law_test::fit_sweep $sweep] diode]
    set backward [dict get [law_test::fit_sweep [lreverse $sweep]] diode]
    lmap one $forward other $backward {
        set points [law_test::synthetic [lrange $one 0 5]]
        list [lindex $one 0] [expr {[law_test::worst $other [lmap point $points {
            lassign $point v
            list $v [expr {exp([lindex [copump::law::level $one $v $law_test::vt $law_test::vfit $law_test::ratio] 0])}]
        }]] < 0.005}]
    }
} -result {{0.0 1} {0.25 1}}

test law-5.3 {misfit gives the same rms and largest error with the points in either order} -body {
    set points [lrange [law_test::synthetic $law_test::row] 100 109]
    lset points 2 1 [expr {[lindex $points 2 1] * exp(-0.2)}]
    lset points 7 1 [expr {[lindex $points 7 1] * exp(0.3)}]
    set forward [copump::law::misfit $law_test::row $points $law_test::vt $law_test::vfit $law_test::ratio]
    set backward [copump::law::misfit $law_test::row [lreverse $points] $law_test::vt $law_test::vfit $law_test::ratio]
    list [format %.4f [lindex $forward 1]] [expr {abs([lindex $forward 0] - [lindex $backward 0]) < 1e-15}] \
        [expr {[lindex $forward 1] == [lindex $backward 1]}]
} -result {0.3000 1 1}

# native law

proc law_test::nvt {corner} {
    variable root
    return [copump::params::read [file join $root device params nfet_03v3_nvt_$corner.tcl]]
}

proc law_test::law_of {params} {
    return [copump::law::from_params $params [dict get $params w] [dict get $params l]]
}

# currents of the kit device of a parameter file at points {vs v}, v positive forward and negative
# in reverse, and its small-signal conductance at v = 0 with the source at 0 V, in one deck
proc law_test::device_currents {params points name} {
    global env
    variable scratch
    set device [copump::device::lookup [dict get $params device]]
    set fingers [dict get $params fingers]
    set finger [expr {[dict get $params w] / $fingers * 1e6}]
    set extension [expr {[dict get $params e] * 1e6}]
    set area [expr {$finger * $extension}]
    set perimeter [expr {2 * ($finger + $extension)}]
    set geometry [format "w=%.6g l=%.6g as=%.6g ad=%.6g ps=%.6g pd=%.6g" \
        $finger [expr {[dict get $params l] * 1e6}] $area $area $perimeter $perimeter]
    set lines [list "* diode-connected $device at source levels, forward and reverse" \
        ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] [dict get $params process]" \
        ".temp [format %g [dict get $params temp]]" \
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15" \
        "vsource s 0 0" "vforward g s dc 0 ac 1" "vmeter g d 0"]
    for {set index 1} {$index <= $fingers} {incr index} {
        lappend lines "x$index d d s 0 $device $geometry"
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "set appendwrite"
    foreach point $points {
        lassign $point vs v
        lappend lines "alter vsource dc = $vs" [format "dc vforward %.6f %.6f 0.01" $v $v] \
            "let vs_point = v(s)" "let id = i(vmeter)" "wrdata $name.txt vs_point id"
    }
    lappend lines "alter vsource dc = 0" "alter vforward dc = 0" "ac lin 1 1k 1k" \
        "let g = real(i(vmeter))" "wrdata ${name}_ac.txt g" .endc .end
    set deck [write [file join $scratch $name.sp] [join $lines \n]\n]
    copump::spice::run $deck
    set rows {}
    if {[llength $points]} {
        set rows [copump::spice::read_table [file join $scratch $name.txt] {vs_point id}]
    }
    if {[llength $rows] != [llength $points]} {
        error "ngspice wrote [llength $rows] points, expected [llength $points]"
    }
    set conductance [lindex [copump::spice::read_table [file join $scratch ${name}_ac.txt] {g}] 0 1]
    return [list [lmap row $rows {lindex $row 2}] $conductance]
}

test law-6.1 {nfet_03v3_nvt tt: zero current at v = 0, slope beta |vth| of the file within 1%, and ngspice's conductance there within 15%} -body {
    set params [law_test::nvt tt]
    set law [law_test::law_of $params]
    lassign [lsearch -inline -exact -real -index 0 [dict get $params triode] 0.0] vs vth beta
    set hand [expr {[dict get $params w] / [dict get $params l] * $beta * abs($vth)}]
    lassign [copump::law::current $law 0.0 0.0] i slope
    set difference [expr {([lindex [copump::law::current $law 1e-7 0.0] 0] - [lindex [copump::law::current $law -1e-7 0.0] 0]) / 2e-7}]
    lassign [law_test::device_currents $params {} nvt_zero] - conductance
    list $i [expr {[law_test::apart $slope $hand] < 0.01}] [expr {[law_test::apart $difference $hand] < 0.01}] \
        [expr {abs($conductance / $hand - 1.0) < 0.15}] [copump::law::native $law 0.0]
} -result {0.0 1 1 1 1}

test law-6.2 {nfet_03v3_nvt tt: the native law meets the kit within 10% at +-20 mV, +-0.2 V and +1 V, with the source at 0 and 1 V} -body {
    set params [law_test::nvt tt]
    set law [law_test::law_of $params]
    set points {}
    foreach vs {0 1} {
        foreach v {0.02 -0.02 0.2 -0.2 1} {
            lappend points [list $vs $v]
        }
    }
    lassign [law_test::device_currents $params $points nvt_points] currents
    set misses {}
    foreach point $points id $currents {
        lassign $point vs v
        set i [lindex [copump::law::current $law $v $vs] 0]
        if {!(abs($i / $id - 1.0) <= 0.10)} {
            lappend misses [list $vs $v [format %.4g $id] [format %.4g $i]]
        }
    }
    list [llength $points] $misses
} -result {10 {}}

test law-6.3 {nfet_03v3_nvt ss_cold at a 2 V source level: threshold above zero, forward current never negative, reverse current the kit's off-device leakage} -body {
    set params [law_test::nvt ss_cold]
    set law [law_test::law_of $params]
    set forward [lmap v {1e-6 1e-4 1e-3 0.01 0.025 0.1 0.5 1 2} {
        expr {[lindex [copump::law::current $law $v 2.0] 0] > 0 ? [continue] : $v}
    }]
    lassign [law_test::device_currents $params {{2 -0.02} {2 -0.2} {2 0.2}} nvt_off] currents
    lassign $currents kit_low kit_high kit_on
    set low [lindex [copump::law::current $law -0.02 2.0] 0]
    set high [lindex [copump::law::current $law -0.2 2.0] 0]
    list [copump::law::native $law 2.0] $forward [expr {abs($low / $kit_low - 1.0) < 0.10}] \
        [expr {abs($high / $kit_high - 1.0) < 0.10}] [expr {-$kit_high < 0.01 * $kit_on}]
} -result {0 {} 1 1 1}

# the fade keeps the current continuous at the window's edges, but not di/dv
test law-6.4 {the native law is continuous at v = 0, at the window's edges and across its rows, and its slopes meet their differences} -body {
    set params [law_test::nvt tt]
    set law [law_test::law_of $params]
    set window [dict get $params triode_window]
    set misses {}
    foreach vs {-0.5 0 0.125 1 2.25} {
        set h 1e-9
        set below [expr {[lindex [copump::law::current $law -$h $vs] 0] / -$h}]
        set above [expr {[lindex [copump::law::current $law $h $vs] 0] / $h}]
        set slope [lindex [copump::law::current $law 0.0 $vs] 1]
        if {[law_test::apart $below $above] > 0.01 || [law_test::apart $slope $above] > 0.01} {
            lappend misses [list zero $vs]
        }
    }
    set points {}
    foreach row [dict get $params triode] {
        set vs [lindex $row 0]
        foreach v [list $window -$window] {
            lappend points [list $v $vs v current]
        }
        foreach v {0.01 -0.01 0.05 -0.05} {
            lappend points [list $v $vs vs]
        }
    }
    set misses [concat $misses [law_test::jumps $law $points]]
    set h 1e-6
    foreach vs {0.125 1.25} {
        foreach v {-0.3 -0.04 -0.01 0.01 0.04 0.3} {
            lassign [copump::law::current $law $v $vs] i slope slope_vs
            set along_v [expr {([lindex [copump::law::current $law [expr {$v + $h}] $vs] 0] - [lindex [copump::law::current $law [expr {$v - $h}] $vs] 0]) / (2 * $h)}]
            set along_vs [expr {([lindex [copump::law::current $law $v [expr {$vs + $h}]] 0] - [lindex [copump::law::current $law $v [expr {$vs - $h}]] 0]) / (2 * $h)}]
            if {[law_test::apart $slope $along_v] > 0.01 || [law_test::apart $slope_vs $along_vs] > 0.01} {
                lappend misses [list slope $v $vs]
            }
        }
    }
    list [llength $points] $misses
} -result {66 {}}

test law-6.5 {the law changes form where the threshold crosses zero, and only there} -body {
    set result {}
    foreach corner {ss_cold tt ff_hot} {
        set law [law_test::law_of [law_test::nvt $corner]]
        lassign [dict get $law crossings] crossing
        lappend result $corner [format %.2f $crossing] [copump::law::native $law [expr {$crossing - 1e-6}]] \
            [copump::law::native $law [expr {$crossing + 1e-6}]] [llength [dict get $law crossings]]
    }
    set law [law_test::tt_law]
    lappend result lvt [dict get $law native_low] [dict get $law crossings] [copump::law::native $law -0.6]
} -result {ss_cold 0.68 1 0 1 tt 2.77 1 0 1 ff_hot 5.47 1 0 1 lvt 0 {} 0}

test law-6.6 {crossings finds rising, falling and double crossings, those of the straight ends, and the sign below them} -body {
    lmap table {{{0 -0.2} {1 0.2}} {{0 0.2} {1 -0.2}} {{0 0.1} {1 -0.1} {2 0.1}} {{0 0.1} {1 0.3}}
            {{0 -0.1} {1 -0.3}} {{0 0.0} {1 0.1}} {{0 -0.1} {1 -0.1}}} {
        lassign [copump::law::crossings $table] below levels
        list $below [lmap level $levels {format %.3f $level}]
    }
} -result {{1 0.500} {0 0.500} {0 {0.500 1.500}} {1 -0.500} {0 -0.500} {1 0.000} {1 {}}}

# points {v i} of a triode row {vs vth beta} about v = 0: the forward 5 mV grid and the reverse log grid
proc law_test::triode_points {row ratio {window 0.025}} {
    set points {}
    for {set step 1} {$step * 0.005 <= $window + 1e-9} {incr step} {
        set v [expr {$step * 0.005}]
        lappend points [list $v [lindex [copump::law::triode $row $v $ratio] 0]]
    }
    for {set index 0} {1e-3 * 10 ** ($index / 10.0) <= $window} {incr index} {
        set v [expr {-1e-3 * 10 ** ($index / 10.0)}]
        lappend points [list $v [lindex [copump::law::triode $row $v $ratio] 0]]
    }
    return $points
}

test law-6.7 {fit_triode recovers a known row, saturated points included, with the points in either order} -body {
    set ratio 20.0
    set result {}
    foreach row {{0 -0.117 3.38e-4} {2.5 -0.012 7.5e-5}} {
        set points [law_test::triode_points $row $ratio]
        set forward [copump::law::fit_triode $points [lindex $row 0] $ratio test]
        set backward [copump::law::fit_triode [lreverse $points] [lindex $row 0] $ratio test]
        lappend result [format %.4f [lindex $forward 1]] [format %.4g [lindex $forward 2]] \
            [expr {[lindex $forward 3] < 1e-9}] [expr {abs([lindex $forward 1] - [lindex $backward 1]) < 1e-12}]
    }
    set result
} -result {-0.1170 0.000338 1 1 -0.0120 7.5e-05 1 1}

test law-6.8 {fit_triode refuses a threshold at or above zero and a falling slope, and needs 3 points} -body {
    set ratio 20.0
    set above [lmap v {0.005 0.01 0.015 -0.001 -0.002} {list $v [expr {1e-3 * $v * $v - 1e-6 * $v}]}]
    set falling [lmap v {0.005 0.01 0.015 -0.001 -0.002} {list $v [expr {1e-4 * $v - 1e-3 * $v * $v}]}]
    set points [law_test::triode_points {0 -0.1 3e-4} $ratio]
    lmap case [list $above $falling [lrange $points 0 1] [lrange $points 0 2]] {
        set answer [law_test::failure {copump::law::fit_triode $case 0.0 $ratio "triode at 0 V"}]
        expr {[lindex $answer 0] eq "accepted" ? "accepted" : [lindex $answer 1]}
    }
} -result {{triode at 0 V fit did not converge: beta 0.002, slope at zero -1e-06} {triode at 0 V fit did not converge: beta -0.002, slope at zero 0.0001} {triode at 0 V fit did not converge: 2 points, at least 3 needed} accepted}

test law-6.9 {the triode and reverse tables are refused missing, garbled or just past each limit} -body {
    set params [law_test::nvt tt]
    set triode [dict get $params triode]
    set reverse [dict get $params reverse]
    set first [lindex $triode 0]
    set at_zero [lsearch -exact -real -index 0 $triode 0.0]
    set cases [list \
        triode_missing missing triode \
        triode_word [lreplace $triode 0 0 [lreplace $first 1 1 nan]] triode \
        triode_short [lreplace $triode 0 0 [lrange $first 0 2]] triode \
        vth_zero [lreplace $triode 0 0 [lreplace $first 1 1 0]] triode \
        vth_just_below [lreplace $triode 0 0 [lreplace $first 1 1 -1e-9]] triode \
        beta_zero [lreplace $triode 0 0 [lreplace $first 2 2 0]] triode \
        row_dropped [lreplace $triode $at_zero $at_zero] triode \
        reverse_missing missing reverse \
        reverse_zero [lreplace $reverse 0 0 [lreplace [lindex $reverse 0] 2 2 0]] reverse \
        reverse_falling [lreplace $reverse 0 1 [lindex $reverse 1] [lindex $reverse 0]] reverse \
        reverse_level [lsearch -all -inline -not -exact -real -index 0 $reverse 0.0] reverse \
        window_missing missing triode_window]
    set folder [file join $law_test::scratch params]
    string map [list $folder/ {}] [lmap {name value key} $cases {
        set path [law_test::variant $name $value $key nfet_03v3_nvt_tt]
        set answer [law_test::failure {llength [dict get [copump::params::read $path] triode]}]
        list $name [expr {[lindex $answer 0] eq "accepted" ? [lindex $answer 1] : [regsub -all {'[^']*'} [lindex $answer 1] {'...'}]}]
    }]
} -result {{triode_missing {parameter file triode_missing.tcl: no triode}} {triode_word {parameter file triode_word.tcl: triode row '...' holds '...', not a finite number}} {triode_short {parameter file triode_short.tcl: triode row '...' is not 4 numbers}} {vth_zero {parameter file vth_zero.tcl: triode row '...' needs a threshold below zero and beta above zero}} {vth_just_below 11} {beta_zero {parameter file beta_zero.tcl: triode row '...' needs a threshold below zero and beta above zero}} {row_dropped {parameter file row_dropped.tcl: the threshold at 0 V lies below zero, but the triode table has no row there}} {reverse_missing {parameter file reverse_missing.tcl: no reverse}} {reverse_zero {parameter file reverse_zero.tcl: reverse row '...' needs a voltage and a current above zero}} {reverse_falling {parameter file reverse_falling.tcl: reverse voltages do not rise at '...'}} {reverse_level {parameter file reverse_level.tcl: reverse table has no level at 0 V}} {window_missing {parameter file window_missing.tcl: no triode_window}}}

test law-6.10 {a triode row at a level whose threshold lies above zero is refused} -body {
    set params [law_test::tt_law]
    set folder [file join $law_test::scratch params]
    set path [law_test::variant lvt_triode {{0 -0.1 3e-4 0.01}} triode]
    string map [list $folder/ {}] [law_test::failure {copump::params::read $path}]
} -result {{COPUMP FAIL} {parameter file lvt_triode.tcl: the threshold at 0 V lies above zero, but the triode table holds a row there}}

# reverse branch at the sweep's top

# at 9 V of source the top is reverse_max, with the gate and drain 1.5 V above VSS; 7.5 V lies
# between the grid's points at 7.08 and 7.94 V, so the law interpolates there
test law-7.1 {nfet_01v8_lvt tt at 9 V of source: the law's reverse current at the sweep's top of 7.5 V meets the kit within 10%} -body {
    set params [law_test::params tt]
    set law [law_test::law_of $params]
    set vs 9.0
    set top [copump::characterise::reverse_top $vs [copump::device::get [dict get $params device] breakdown]]
    lassign [law_test::device_currents $params [list [list $vs -$top]] lvt_reverse_top] currents
    set id [lindex $currents 0]
    set i [lindex [copump::law::current $law -$top $vs] 0]
    list $top [expr {$top == $copump::characterise::reverse_max}] \
        [expr {abs($i / $id - 1.0) <= 0.10 ? {} : [list [format %.4g $id] [format %.4g $i]]}]
} -result {7.5 1 {}}

namespace delete law_test

cleanupTests
