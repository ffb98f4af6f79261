lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] bench]
package require copump::engine
package require json

namespace eval copump::swept {
    variable root $copump::engine::root
    variable script [file normalize [info script]]
    # the match rows' point: the paper's q sweep power, into the sensitivity row's load
    variable pav_dbm -15
    # trial coils over this share of l1 either side, and a fit whose residual passes a tenth of its
    # curvature term is refused
    variable span 0.2
    variable count 7
    variable bound 0.1
    variable spec {
        {name -dir kind file help "run folder; default SIGNOFF_DIR"}
        {name -netlist kind file help "extracted chain netlist; default SIGNOFF_NETLIST"}
        {name -cell kind string default copump_n8 help "chain cell in the netlist"}
        {name -header kind file help "model header of the decks; default SIGNOFF_HEADER"}
        {name -corner kind string help "corner of the conditions and of the tool's parameter file; default SIGNOFF_CORNER or tt"}
        {name -params kind file help "parameter file for the tool, instead of the corner's committed one"}
        {name -limits kind file help "limits file outside signoff; default signoff/rectifier.limits.toml"}
        {name -pav kind number min -40 max 10 unit dBm help "available power; default -15 dBm"}
        {name -rl kind number unit ohm help "load; default sens_rl of the limits"}
        {name -q kind number help "coil Q instead of coil_q of the limits, for the q sweep"}
        {name -parasitics kind choice choices {yes no} default yes help "give the netlist to the tool as its extracted capacitors"}
        {name -fixed kind string help "RIN CIN of a fixed load that stands in for the rectifier; the tool is not run"}
        {name -workers kind integer min 1 max 64 help "trial coils run at once; default one a core"}
        {name -record-periods kind integer min 10 max 1000 help "RF periods measured in each transient; default 50"}
        {name -settle-steps kind integer min 1 max 100 help "seed corrections of each point before it counts as not settled; default 8"}
        {name -center kind number min 1e-12 max 1e-3 unit H help "centre of the first pass instead of the tool's l1, for a study whose first vertex fell outside"}
        {name -trial kind number unit H help "run one tuned point at this l1 and print its figures, as a worker does"}
    }
}

proc copump::swept::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        copump::fail "$name is not set; the match bench runs under signoff, or with it set in its environment"
    }
    return $env($name)
}

# least squares parabola through {x y} pairs; returns the vertex, the fit's residual over its
# curvature term, and the coefficients, or fails with the reason the vertex cannot be used
proc copump::swept::fit {points {bound 0.1}} {
    if {[llength $points] < 4} {
        copump::fail "[llength $points] points, at least 4 are needed for a parabola and its residual"
    }
    foreach point $points {
        if {[llength $point] != 2} {
            copump::fail "point '$point' is not an x and a y"
        }
        foreach value $point {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                copump::fail "point value '$value' is not a finite number"
            }
        }
    }
    set xs [lmap point $points {lindex $point 0}]
    set ys [lmap point $points {lindex $point 1}]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {!($high > $low)} {
        copump::fail "the points span no range of x"
    }

    # centred and scaled, so that the normal equations keep their digits
    set middle [expr {($low + $high) / 2.0}]
    set half [expr {($high - $low) / 2.0}]
    set scale [tcl::mathfunc::max {*}[lmap y $ys {expr {abs($y)}}]]
    if {$scale == 0} {
        copump::fail "every y is zero"
    }
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    foreach x $xs y $ys {
        set u [expr {($x - $middle) / $half}]
        set v [expr {$y / $scale}]
        for {set k 0} {$k < 5} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + $u ** $k}]
        }
        for {set k 0} {$k < 3} {incr k} {
            lset moments $k [expr {[lindex $moments $k] + $v * $u ** $k}]
        }
    }
    set normal {}
    for {set row 0} {$row < 3} {incr row} {
        lappend normal [lrange $sums $row [expr {$row + 2}]]
    }
    if {[catch {math::linearalgebra::solvePGauss $normal $moments} coefficients]} {
        copump::fail "the points give no parabola"
    }
    lassign $coefficients a b c
    if {!($c < 0)} {
        copump::fail [format "the parabola opens upward or is flat (curvature %.3g), so it has no peak" $c]
    }
    set vertex [expr {-$b / (2.0 * $c)}]
    set squares 0.0
    foreach x $xs y $ys {
        set u [expr {($x - $middle) / $half}]
        set squares [expr {$squares + ($y / $scale - ($a + $b * $u + $c * $u * $u)) ** 2}]
    }
    # the curvature term is the fall of the parabola over half the span
    set residual [expr {sqrt($squares / [llength $xs]) / abs($c)}]
    set x [expr {$middle + $vertex * $half}]
    if {$vertex < -1.0 || $vertex > 1.0} {
        copump::fail [format "the vertex at %.6g lies outside the points, %.6g to %.6g" $x $low $high]
    }
    if {$residual > $bound} {
        copump::fail [format "the fit's residual is %.3g of its curvature term, over the bound of %g" $residual $bound]
    }
    return [dict create vertex $x residual $residual peak [expr {$scale * ($a - $b * $b / (4.0 * $c))}]]
}

# the point with the largest y; the first of equal ones
proc copump::swept::largest {points} {
    if {[llength $points] == 0} {
        copump::fail "no points to take the largest from"
    }
    set best ""
    foreach point $points {
        set y [lindex $point 1]
        if {![string is double -strict $y] || $y != $y} {
            copump::fail "point value '$y' is not a number"
        }
        if {$best eq "" || $y > [lindex $best 1]} {
            set best $point
        }
    }
    return $best
}

# the series c1 that cancels the reactance of a fixed rin and cin behind the coil l1 with its series loss
proc copump::swept::cancel {rin cin l1 q omega} {
    set r1 [expr {$omega * $l1 / $q}]
    set coil [expr {$r1 * $r1 + $omega * $omega * $l1 * $l1}]
    set g [expr {1.0 / $rin + $r1 / $coil}]
    set b [expr {$omega * $cin - $omega * $l1 / $coil}]
    set reactance [expr {-$b / ($g * $g + $b * $b)}]
    if {$reactance <= 0} {
        copump::fail [format "the shunt at %.4g H is not inductive, so no series c1 cancels it" $l1]
    }
    return [expr {1.0 / ($omega * $reactance)}]
}

# trial coils over the span about a centre
proc copump::swept::coils {center} {
    variable span
    variable count
    set half [expr {($count - 1) / 2}]
    set coils {}
    for {set k -$half} {$k <= $half} {incr k} {
        lappend coils [expr {$center * (1.0 + $span * $k / double($half))}]
    }
    return $coils
}

# name = value lines of a worker; every key asked for must be there once, as a number
proc copump::swept::parse {text keys} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (.+)$} [string trim $line] -> key value]} {
            continue
        }
        # a figure's unit is dropped, a reason is kept whole
        if {$key ne "reason"} {
            regexp {^\S+} $value value
        }
        if {[dict exists $values $key]} {
            copump::fail "the record gives $key twice"
        }
        dict set values $key $value
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            copump::fail "the record has no $key"
        }
        set value [dict get $values $key]
        if {![string is double -strict $value] || $value != $value} {
            copump::fail "the record's $key '$value' is not a number"
        }
    }
    return $values
}

# the trial coils side by side, each in a worker process with its own folder; a worker that fails
# ends the bench, and a point that did not settle is returned with its reason
proc copump::swept::run_trials {coils arguments dir workers tag} {
    variable script
    set commands {}
    set index 0
    foreach coil $coils {
        set folder [file join $dir $tag[incr index]]
        file mkdir $folder
        lappend commands [list [info nameofexecutable] $script {*}$arguments -dir $folder -trial [format %.9g $coil] 2>@1]
    }
    set results {}
    set serial 0.0
    foreach coil $coils job [copump::pool $commands $workers] {
        set output [dict get $job output]
        set serial [expr {$serial + [dict get $job seconds]}]
        if {[dict get $job status]} {
            set lines [lmap line [split [string trim $output] \n] {
                expr {[string match "match:*" $line] ? $line : [continue]}
            }]
            if {[llength $lines] == 0} {
                set lines [list [dict get $job ending]]
            }
            copump::fail "trial coil [format %.5g $coil] H: [join $lines {; }]"
        }
        set values [parse $output {settled l1 c1 c1_start}]
        if {[dict get $values settled]} {
            parse $output {p_rf vo coil_q}
        }
        if {[dict exists $values coil_q] && abs([dict get $values coil_q] / [dict get $arguments -q] - 1.0) > 1e-6} {
            copump::fail [format "trial coil %.5g H: the engine ran at coil q %s, not %s" $coil \
                [dict get $values coil_q] [dict get $arguments -q]]
        }
        lappend results $values
    }
    return [list $results $serial]
}

# one pass: the trial coils about a centre, the settled points and their fit
proc copump::swept::pass {center arguments dir workers tag} {
    variable bound
    lassign [run_trials [coils $center] $arguments $dir $workers $tag] results serial
    set points {}
    set reason ""
    foreach values $results {
        if {![dict get $values settled]} {
            set why [expr {[dict exists $values reason] ? [dict get $values reason] : "not settled"}]
            set reason [format "the point at %.4g nH did not settle (%s)" [expr {[dict get $values l1] * 1e9}] $why]
            break
        }
        lappend points [list [dict get $values l1] [dict get $values p_rf]]
    }
    set result [dict create results $results serial $serial]
    if {$reason ne ""} {
        return [dict merge $result [dict create reason $reason]]
    }
    dict set result best [largest $points]
    if {[catch {fit $points $bound} fitted]} {
        return [dict merge $result [dict create reason $fitted]]
    }
    return [dict merge $result $fitted]
}

# the trial points of the passes made, as a table
proc copump::swept::points_table {passes} {
    set lines [list "| pass | L1 (nH) | C1 start (fF) | C1 tuned (fF) | settled | P rectifier (uW) | Vo (V) | note |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach result $passes tag [lrange {a b} 0 [llength $passes]-1] {
        foreach values [dict get $result results] {
            set power -
            set vo -
            set note ""
            if {[dict exists $values p_rf]} {
                set power [format %.5g [expr {[dict get $values p_rf] * 1e6}]]
            }
            if {[dict exists $values vo]} {
                set vo [format %.4f [dict get $values vo]]
            }
            if {[dict exists $values reason]} {
                set note [dict get $values reason]
            }
            lappend lines [format "| %s | %.3f | %.2f | %.2f | %s | %s | %s | %s |" $tag \
                [expr {[dict get $values l1] * 1e9}] [expr {[dict get $values c1_start] * 1e15}] \
                [expr {[dict get $values c1] * 1e15}] [dict get $values settled] $power $vo $note]
        }
    }
    return [join $lines \n]
}

proc copump::swept::seed_netlist {options} {
    if {[dict exists $options netlist]} {
        return [dict get $options netlist]
    }
    return [environment SIGNOFF_NETLIST]
}

# a copump command on the bench's chain, conditions and parameters, with its json answer
proc copump::swept::tool_command {subcommand options design conditions netlist pav_dbm rl args} {
    variable root
    set source [expr {[dict exists $options params] ? [list -params [dict get $options params]]
        : [list -corner [dict get $options corner]]}]
    set parasitics [expr {[dict get $options parasitics] eq "yes" ? [list -parasitics $netlist] : {}}]
    return [list [info nameofexecutable] [file join $root bin copump] $subcommand -device [dict get $design device] \
        {*}$source -pav $pav_dbm -rl $rl -n [dict get $design n] -w [dict get $design w] -l [dict get $design l] \
        -f [dict get $conditions f_rf] -rs [dict get $conditions rs_ohm] {*}$parasitics {*}$args -json]
}

# the figures of one tuned point at a trial coil, as name = value lines
proc copump::swept::trial {options design conditions rl pav_dbm netlist} {
    variable root
    set l1 [dict get $options trial]
    set q [dict get $conditions coil_q]
    set omega [expr {2 * acos(-1.0) * [dict get $conditions f_rf]}]
    set pav [expr {1e-3 * 10 ** ($pav_dbm / 10.0)}]
    if {[dict exists $options fixed]} {
        lassign [dict get $options fixed] rin cin
        set start [cancel $rin $cin $l1 $q $omega]
        set nodes {}
        set seeds {0.0}
    } else {
        set command [tool_command solve $options $design $conditions $netlist $pav_dbm $rl -l1 $l1 -cancel -q $q]
        if {[catch {exec {*}$command 2>@1} output]} {
            puts "l1 = $l1\nc1 = 0\nc1_start = 0\nsettled = 0"
            puts "reason = no answer from the tool: [lindex [split [string trim $output] \n] 0]"
            return
        }
        set tool [json::json2dict $output]
        set start [dict get $tool section c1]
        set rin [dict get $tool rin]
        set cin [dict get $tool cin]
        set nodes [copump::engine::chain_nodes [dict get $design n]]
        set seeds [dict get $tool nodes]
    }
    set handle [copump::engine::start -dir [dict get $options dir] -netlist [list $netlist] \
        -cell [dict get $options cell] -nodes $nodes -device [dict get $design device] \
        -corner [dict get $options corner] -limits [dict get $options limits] -q $q]
    set point [dict create pav $pav rl $rl l1 $l1 c1 $start rin $rin cin $cin]
    set figures [copump::engine::tune $handle $point $seeds]
    puts "l1 = $l1"
    puts "coil_q = [dict get [copump::engine::get $handle conditions] coil_q]"
    puts [join [copump::engine::lines $figures] \n]
    if {![dict get $figures settled]} {
        puts "reason = [dict get $figures reason]"
    }
    set times [copump::engine::get $handle times]
    puts stderr [format "time: load %.1f s, jacobian %.1f s, settling %.1f s, measurement %.1f s, %d transients" \
        {*}[lmap key {load jacobian settle measure} {dict get $times $key}] [copump::engine::get $handle transients]]
    copump::engine::stop $handle
}

proc copump::swept::main {argv} {
    variable root
    variable spec
    variable pav_dbm
    global env
    set begin [clock milliseconds]
    set options [copump::options::parse $spec $argv]
    if {![dict exists $options corner]} {
        dict set options corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "tt"}]
    }
    if {![dict exists $options limits]} {
        dict set options limits ""
    }
    if {![dict exists $options dir]} {
        dict set options dir [environment SIGNOFF_DIR]
    }
    if {[dict exists $options header]} {
        set env(SIGNOFF_HEADER) [file normalize [dict get $options header]]
    }
    set netlist [file normalize [seed_netlist $options]]
    if {![file readable $netlist]} {
        copump::fail "netlist $netlist cannot be read"
    }
    if {[dict exists $options fixed]} {
        set fixed [dict get $options fixed]
        if {[catch {llength $fixed} length] || $length != 2} {
            copump::options::usage "-fixed '$fixed': give RIN and CIN"
        }
        set entry {name -fixed kind number unit ohm}
        foreach value $fixed {
            if {!([copump::options::value $entry $value] > 0)} {
                copump::options::usage "-fixed '$fixed': both must be above zero"
            }
        }
    }

    # conditions of the row
    set design [copump::engine::design_row sens]
    set conditions [copump::engine::conditions [dict get $options corner] [dict get $options limits]]
    if {[dict exists $options q]} {
        if {!([dict get $options q] > 0)} {
            copump::options::usage "-q [dict get $options q]: must be above zero"
        }
        dict set conditions coil_q [dict get $options q]
    }
    set rl [expr {[dict exists $options rl] ? [dict get $options rl]
        : [copump::limits::condition sens_rl [dict get $options corner] [dict get $options limits]]}]
    set pav [expr {[dict exists $options pav] ? [dict get $options pav] : $pav_dbm}]
    if {[dict exists $options record-periods]} {
        set copump::engine::record_periods [dict get $options record-periods]
    }
    if {[dict exists $options settle-steps]} {
        set copump::engine::step_limit [dict get $options settle-steps]
    }

    if {[dict exists $options trial]} {
        trial $options $design $conditions $rl $pav $netlist
        return
    }

    set dir [file normalize [dict get $options dir]]
    file mkdir $dir
    foreach key {coil_q f_rf rs_ohm} {
        puts [format "%s = %g" $key [dict get $conditions $key]]
    }
    puts [format "pav_dbm = %g dBm\nrl_ohm = %g ohm" $pav $rl]

    # the tool's optimum and matched answers, or the fixed load's best coil
    set q [dict get $conditions coil_q]
    set omega [expr {2 * acos(-1.0) * [dict get $conditions f_rf]}]
    set rs [dict get $conditions rs_ohm]
    if {[dict exists $options fixed]} {
        lassign [dict get $options fixed] rin cin
        set tool_l1 [copump::match::best_coil $rin $cin $q $rs $omega]
        set tool_c1 [cancel $rin $cin $tool_l1 $q $omega]
        set matched_l1 ""
        set tool_vo ""
    } else {
        set command [tool_command match $options $design $conditions $netlist $pav $rl -q $q]
        if {[catch {exec {*}$command 2>@1} output]} {
            puts "no l_error_pct or c_ratio: the tool gives no optimum: [lindex [split [string trim $output] \n] 0]"
            puts "settled_min = 0"
            return
        }
        set tool [json::json2dict $output]
        set tool_l1 [dict get $tool l1]
        set tool_c1 [dict get $tool c1]
        set matched_l1 [dict get $tool matched l1]
        set tool_vo [dict get $tool vo]
    }
    puts [format "tool_l1 = %.6g H\ntool_c1 = %.6g F" $tool_l1 $tool_c1]
    if {$matched_l1 ne ""} {
        puts [format "tool_vo = %.6g V\nmatched_l1 = %.6g H\nmatched_c1 = %.6g F" $tool_vo $matched_l1 \
            [dict get $tool matched c1]]
    }

    # two passes of trial coils, the second about the first vertex, then the vertex itself
    set workers [expr {[dict exists $options workers] ? [dict get $options workers] : [copump::workers]}]
    set arguments {}
    foreach key {netlist cell corner params limits pav rl q parasitics fixed record-periods settle-steps} {
        if {$key eq "netlist"} {
            lappend arguments -netlist $netlist
        } elseif {$key eq "pav"} {
            lappend arguments -pav $pav
        } elseif {$key eq "rl"} {
            lappend arguments -rl $rl
        } elseif {$key eq "q"} {
            lappend arguments -q $q
        } elseif {[dict exists $options $key] && [dict get $options $key] ne ""} {
            lappend arguments -$key [dict get $options $key]
        }
    }
    set serial 0.0
    set settled 1
    set passes {}
    set reason ""
    set center $tool_l1
    if {[dict exists $options center]} {
        set center [dict get $options center]
        puts [format "center = %.6g H" $center]
    }
    foreach tag {a b} {
        set result [pass $center $arguments $dir $workers $tag]
        lappend passes $result
        set serial [expr {$serial + [dict get $result serial]}]
        foreach values [dict get $result results] {
            set settled [expr {min($settled, [dict get $values settled])}]
        }
        if {[dict exists $result reason]} {
            set reason "pass $tag: [dict get $result reason]"
            break
        }
        set center [dict get $result vertex]
        puts [format "vertex_%s = %.6g H" $tag $center]
    }
    set swept_c1 ""
    if {$reason eq ""} {
        lassign [run_trials [list $center] $arguments $dir 1 v] results time
        set serial [expr {$serial + $time}]
        set vertex [lindex $results 0]
        if {![dict get $vertex settled]} {
            set settled 0
            set reason "the point at the vertex did not settle"
        } else {
            set swept_c1 [dict get $vertex c1]
        }
    }

    # figures
    if {$reason ne ""} {
        puts "no l_error_pct or c_ratio: $reason"
    } else {
        set fitted [lindex $passes end]
        puts [format "swept_l1 = %.6g H\nswept_c1 = %.6g F" $center $swept_c1]
        puts [format "swept_p_rf = %.6g W\nswept_vo = %.6g V" [dict get $vertex p_rf] [dict get $vertex vo]]
        puts [format "l_error_pct = %.4g %%" [expr {100 * abs($tool_l1 - $center) / $center}]]
        puts [format "c_ratio = %.4g" [expr {$tool_c1 / $swept_c1}]]
        if {$matched_l1 ne ""} {
            puts [format "matched_l_error_pct = %.4g %%" [expr {100 * abs($matched_l1 - $center) / $center}]]
        }
        puts [format "fit_residual = %.3g" [dict get $fitted residual]]
        set best [dict get $fitted best]
        puts [format "best_trial_l1 = %.6g H" [lindex $best 0]]
    }
    puts "settled_min = $settled"

    set out [open [file join $dir points.md] w]
    puts $out [points_table $passes]
    close $out
    puts stderr [format "time: %.1f s wall, %.1f s in trial workers, %d workers" \
        [expr {([clock milliseconds] - $begin) / 1000.0}] $serial $workers]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set status [catch {copump::swept::main $argv} message details]
    if {$status} {
        puts stderr "match: $message"
        if {[lrange [dict get $details -errorcode] 0 1] ni {{COPUMP FAIL} {COPUMP USAGE}}} {
            puts stderr [dict get $details -errorinfo]
        }
        exit 1
    }
}
