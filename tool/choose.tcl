namespace eval copump::choose {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable spec {
        {name -device kind string required 1 help "kit device, full or short name"}
        {name -n kind string help "chain lengths to try, even, 2 to 24; default 2 4 6 8 10 12"}
        {name -w kind string help "device widths to try in m, whole fingers of 2.5 um; default 2.5 to 40 um"}
        {name -leaf kind file help "per-leaf parasitic table, default design/leaf_parasitics.tcl"}
        {name -limits kind file help "locked limits, default signoff/rectifier.limits.toml"}
        {name -iterations kind integer default 50 min 1 max 1000 help "newton iterations for each set"}
        {name -workers kind integer min 1 max 64 help "candidates solved at once, each in a process of its own; default one a core"}
        {name -record kind flag help "solve the one candidate of -n and -w and print its record, as a worker does"}
        {name -json kind flag help "print JSON"}
    }
    variable lengths {2 4 6 8 10 12}
    variable finger 2.5e-6
    variable fingers_max 16
    # candidates within this many dB of the best score are ranked by area
    variable tie 0.1
    # a sensitivity crossing within this of its row's power is flagged when vo jumps there
    variable jump_window 1.0
    # a rise of vo over the last bisection step of more than this share of the target is a jump
    variable jump_share 0.1
    variable search_step 1.0
    variable resolution 0.01
    variable pav_low -40.0
    variable pav_high 10.0
    # the tiler's floorplan: two rows of leaves 25 um wide beside the storage capacitor, 76 um high;
    # the leaf's device is 2.2 um wide at four fingers and 8.0 um at sixteen, so the leaf outline holds
    variable floor_base 70.12e-6
    variable floor_leaf 12.5e-6
    variable floor_height 76e-6
}

proc copump::choose::usage {message} {
    error $message {} {COPUMP USAGE}
}

# candidates {n w} of the grid, checked against the device and the leaf
proc copump::choose::grid {options device} {
    variable lengths
    variable finger
    variable fingers_max
    set ns [expr {[dict exists $options n] ? [dict get $options n] : $lengths}]
    if {[dict exists $options w]} {
        set ws [dict get $options w]
    } else {
        set ws {}
        for {set count 1} {$count <= $fingers_max} {incr count} {
            lappend ws [expr {$count * $finger}]
        }
    }
    if {[catch {llength $ns}] || [catch {llength $ws}]} {
        usage "-n and -w take lists of numbers"
    }
    if {[llength $ns] == 0 || [llength $ws] == 0} {
        usage "the grid is empty: give at least one -n and one -w"
    }
    set entry {name -n kind integer min 2 max 24}
    set checked_n {}
    foreach n $ns {
        set n [copump::options::value $entry $n]
        if {$n % 2} {
            usage "-n $n: must be even"
        }
        lappend checked_n $n
    }
    set entry {name -w kind number unit m}
    set checked_w {}
    foreach w $ws {
        set w [copump::options::value $entry $w]
        set count [expr {round($w / $finger)}]
        if {$count < 1 || abs($w / $finger - $count) > 1e-6} {
            usage "-w [format %g $w]: not a whole number of the leaf's [format %g [expr {$finger * 1e6}]] um fingers"
        }
        if {$count > $fingers_max} {
            usage "-w [format %g $w]: more than the leaf's $fingers_max fingers"
        }
        copump::options::range -w $w [copump::device::get $device wmin] [copump::device::get $device wmax] m
        lappend checked_w [expr {$count * $finger}]
    }
    set candidates {}
    foreach n [lsort -integer -unique $checked_n] {
        foreach w [lsort -real -unique $checked_w] {
            lappend candidates [list $n $w]
        }
    }
    return $candidates
}

# bounding box of a chain of n leaves, from the tiler's floorplan
proc copump::choose::area {n} {
    variable floor_base
    variable floor_leaf
    variable floor_height
    return [expr {($floor_base + $floor_leaf * $n) * $floor_height}]
}

# the least power at which vo reaches the target: bracketing in steps from a start, then bisection.
# command is called with a power in dBm and returns vo, or "" where the tool has no answer, which
# counts as short of the target. returns a dict with pin_dbm, or a reason when there is none
proc copump::choose::search {command target start} {
    variable search_step
    variable resolution
    variable pav_low
    variable pav_high
    variable jump_share
    set calls 0
    set evaluate {{command target power} {
        set vo [{*}$command $power]
        list $vo [expr {$vo ne "" && $vo >= $target}]
    }}
    lassign [apply $evaluate $command $target $start] vo pass
    incr calls

    # steps away from the start until the target is crossed, down while it is reached
    set direction [expr {$pass ? -1.0 : 1.0}]
    set edge [list $start $vo]
    set start_pass $pass
    while 1 {
        set power [expr {[lindex $edge 0] + $direction * $search_step}]
        if {$power < $pav_low} {
            return [dict create reason [format "vo reaches %g V already at %g dBm" $target $pav_low] calls $calls]
        }
        if {$power > $pav_high} {
            return [dict create reason [format "vo stays under %g V up to %g dBm" $target $pav_high] calls $calls]
        }
        lassign [apply $evaluate $command $target $power] vo pass
        incr calls
        if {$pass == $start_pass} {
            set edge [list $power $vo]
            continue
        }
        if {$pass} {
            lassign $edge low low_vo
            set high $power
            set high_vo $vo
        } else {
            lassign $edge high high_vo
            set low $power
            set low_vo $vo
        }
        break
    }

    while {$high - $low > $resolution * (1 + 1e-9)} {
        set power [expr {($low + $high) / 2.0}]
        lassign [apply $evaluate $command $target $power] vo pass
        incr calls
        if {$pass} {
            set high $power
            set high_vo $vo
        } else {
            set low $power
            set low_vo $vo
        }
    }
    set below [expr {$low_vo eq "" ? 0.0 : $low_vo}]
    return [dict create pin_dbm $high vo_below $low_vo vo_above $high_vo \
        jump [expr {$high_vo - $below > $jump_share * $target}] calls $calls]
}

# the margins of a candidate, {row corner dB}, and its score: the smallest, with where it lies
proc copump::choose::score {margins} {
    if {[llength $margins] == 0} {
        copump::fail "no margins to score"
    }
    set worst ""
    foreach margin $margins {
        if {[llength $margin] != 3 || ![string is double -strict [lindex $margin 2]] || [lindex $margin 2] != [lindex $margin 2]} {
            copump::fail "margin '$margin' is not a row, a corner and a number"
        }
        if {$worst eq "" || [lindex $margin 2] < [lindex $worst 2]} {
            set worst $margin
        }
    }
    return $worst
}

# the winner among admitted candidates: within the tie of the best score, the smallest area, then
# the larger score; each candidate is a dict with score and area
proc copump::choose::pick {candidates} {
    variable tie
    if {[llength $candidates] == 0} {
        copump::fail "no candidate to pick from"
    }
    set best [tcl::mathfunc::max {*}[lmap candidate $candidates {dict get $candidate score}]]
    set near [lmap candidate $candidates {
        expr {[dict get $candidate score] >= $best - $tie ? $candidate : [continue]}
    }]
    set ranked [lsort -command [list apply {{a b} {
        set by_area [expr {[dict get $a area] < [dict get $b area] ? -1 : ([dict get $a area] > [dict get $b area] ? 1 : 0)}]
        if {$by_area != 0} {
            return $by_area
        }
        return [expr {[dict get $a score] > [dict get $b score] ? -1 : ([dict get $a score] < [dict get $b score] ? 1 : 0)}]
    }}] $near]
    return [lindex $ranked 0]
}

# options of solve or match for one candidate at one corner and row point
proc copump::choose::arguments {command options candidate corner pav rl conditions leaf extra} {
    lassign $candidate n w
    set device [dict get $options device]
    set argv [list -device $device -corner $corner -pav $pav -rl $rl -n $n -w $w \
        -l [copump::device::get [copump::device::lookup $device] lmin] \
        -f [dict get $conditions f_rf] -rs [dict get $conditions rs_ohm] -leaf $leaf \
        -iterations [dict get $options iterations] {*}$extra]
    set spec [expr {$command eq "match" ? $copump::match::spec : $copump::solve::spec}]
    return [copump::options::parse $spec $argv]
}

# the chain behind a held section at one corner and load, solved at any power; the answer before
# starts the next solve
proc copump::choose::held {options candidate corner pav rl section conditions leaf} {
    lassign $section l1 c1
    set parsed [arguments solve $options $candidate $corner $pav $rl $conditions $leaf \
        [list -l1 $l1 -c1 $c1 -q [dict get $conditions coil_q]]]
    set point [copump::solve::setup $parsed]
    set chain [dict get $point chain]
    dict set chain lean 1
    return [dict create chain $chain iterations [dict get $options iterations] first {}]
}

proc copump::choose::solve_at {state_name pav} {
    upvar 1 $state_name state
    set pin [expr {1e-3 * 10 ** ($pav / 10.0)}]
    set chain [dict get $state chain]
    dict set chain pin $pin
    dict set chain network pav $pin
    set result [copump::model::solve $chain [dict get $state iterations] [dict get $state first]]
    if {![dict get $result answer]} {
        return $result
    }
    dict set state first [copump::model::first_of $result]
    return $result
}

# vo of the held chain of the running search, or "" where the tool has no answer
proc copump::choose::vo_at {pav} {
    variable searched
    set result [solve_at searched $pav]
    return [expr {[dict get $result answer] ? [dict get $result vo] : ""}]
}

# one candidate: both rows' matches at tt, then each corner behind them
proc copump::choose::candidate {options candidate corners conditions leaf limits} {
    set sens_pav [dict get $limits sensitivity]
    set sens_rl [dict get $conditions sens_rl]
    set target [dict get $conditions sens_vo]
    set pce_pav [dict get $conditions pce_pav_dbm]
    set pce_rl [dict get $conditions pce_rl]
    lassign $candidate n w
    set record [dict create n $n w $w area [area $n] margins {} voltages {} refused "" flags {} corners {}]

    # matches at tt, held at every corner
    set sections {}
    foreach {row pav rl} [list sens $sens_pav $sens_rl pce $pce_pav $pce_rl] {
        set parsed [arguments match $options $candidate tt $pav $rl $conditions $leaf \
            [list -q [dict get $conditions coil_q]]]
        if {[catch {copump::match::answer [copump::match::setup $parsed] $parsed} answer]} {
            dict set record refused "no $row match at tt: $answer"
            return $record
        }
        dict set sections $row [list [dict get $answer optimum l1] [dict get $answer optimum c1]]
    }
    dict set record sections $sections

    set margins {}
    set voltages {}
    foreach corner $corners {
        # sensitivity behind the sens section
        set state [held $options $candidate $corner $sens_pav $sens_rl [dict get $sections sens] $conditions $leaf]
        set row_point [solve_at state $sens_pav]
        if {![dict get $row_point answer]} {
            dict set record refused "no answer at the sensitivity row's point at $corner: [dict get $row_point reason]"
            return $record
        }
        lappend voltages [list sens $corner [dict get $row_point voltages rated_max]]
        variable searched $state
        set found [search copump::choose::vo_at $target $sens_pav]
        if {![dict exists $found pin_dbm]} {
            dict set record refused "no sensitivity at $corner: [dict get $found reason]"
            return $record
        }
        set pin [dict get $found pin_dbm]
        lappend margins [list sens $corner [expr {$sens_pav - $pin}]]
        dict set record corners $corner sens_pin_dbm $pin
        dict set record corners $corner sens_solves [dict get $found calls]
        if {[dict get $found jump] && abs($pin - $sens_pav) <= $copump::choose::jump_window} {
            dict lappend record flags [format "vo jumps from %.3g to %.3g V at %.2f dBm at %s" \
                [expr {[dict get $found vo_below] eq "" ? 0.0 : [dict get $found vo_below]}] \
                [dict get $found vo_above] $pin $corner]
        }

        # efficiency behind the pce section
        set state [held $options $candidate $corner $pce_pav $pce_rl [dict get $sections pce] $conditions $leaf]
        set result [solve_at state $pce_pav]
        if {![dict get $result answer]} {
            dict set record refused "no answer at the efficiency row's point at $corner: [dict get $result reason]"
            return $record
        }
        set pce [expr {[dict get $result pout] / (1e-3 * 10 ** ($pce_pav / 10.0))}]
        if {!($pce > 0)} {
            dict set record refused "no output power at the efficiency row's point at $corner"
            return $record
        }
        lappend margins [list pce $corner [expr {10 * log10($pce / ([dict get $limits pce_m10] / 100.0))}]]
        dict set record corners $corner pce_pct [expr {100 * $pce}]
        lappend voltages [list pce $corner [dict get $result voltages rated_max]]
    }
    dict set record margins $margins
    dict set record voltages $voltages
    set worst [score $margins]
    dict set record score [lindex $worst 2]
    dict set record limiting [lrange $worst 0 1]
    dict set record largest [tcl::mathfunc::max {*}[lmap entry $voltages {lindex $entry 2}]]
    dict set record refused [refusal $voltages [copump::device::get [copump::device::lookup [dict get $options device]] rating]]
    return $record
}

# why a candidate is refused for its device voltages {row corner largest ...}, or ""
proc copump::choose::refusal {voltages rating} {
    set over {}
    set largest ""
    foreach entry $voltages {
        lassign $entry row corner value
        if {![string is double -strict $value] || $value != $value} {
            copump::fail "device voltage '$value' of $row at $corner is not a number"
        }
        if {$value > $rating} {
            lappend over "$row at $corner"
            if {$largest eq "" || $value > $largest} {
                set largest $value
            }
        }
    }
    if {[llength $over] == 0} {
        return ""
    }
    return [format "over the %g V rating at %s, up to %.5g V" $rating [join $over {, }] $largest]
}

# every candidate in a process of its own, so that no answer depends on the one before it or on the
# number of workers
proc copump::choose::workers {options candidates leaf limits_path} {
    variable root
    set count [expr {[dict exists $options workers] ? [dict get $options workers] : [copump::workers]}]
    set commands [lmap candidate $candidates {
        lassign $candidate n w
        list [info nameofexecutable] [file join $root bin copump] choose -device [dict get $options device] \
            -n $n -w $w -leaf $leaf -limits $limits_path -iterations [dict get $options iterations] -record 2>@1
    }]
    set records {}
    foreach candidate $candidates job [copump::pool $commands $count] {
        lassign $candidate n w
        set line [lsearch -inline [split [dict get $job output] \n] {choose-record *}]
        if {[dict get $job status] || $line eq "" || [catch {lindex $line 1} record] || [catch {dict size $record}]} {
            set lines [split [string trim [dict get $job output]] \n]
            copump::fail [format "candidate N %d, W %g um: its worker ended (%s): %s" $n [expr {$w * 1e6}] \
                [expr {[dict get $job ending] eq "" ? "no record" : [dict get $job ending]}] [lindex $lines end]]
        }
        lappend records $record
    }
    return $records
}

proc copump::choose::answer {options} {
    variable root
    set device [copump::device::lookup [dict get $options device]]
    set candidates [grid $options $device]
    set limits_path [expr {[dict exists $options limits] ? [dict get $options limits] : [copump::limits::default_path]}]
    set leaf [expr {[dict exists $options leaf] ? [dict get $options leaf] : [file join $root design leaf_parasitics.tcl]}]
    copump::parasitics::read_leaf $leaf
    set conditions [dict create]
    foreach key {coil_q f_rf rs_ohm sens_vo sens_rl pce_pav_dbm pce_rl} {
        dict set conditions $key [copump::limits::condition $key tt $limits_path]
    }
    set limits [dict create sensitivity [copump::limits::spec $limits_path sensitivity max] \
        pce_m10 [copump::limits::spec $limits_path pce_m10 min]]
    set corners [lmap entry [copump::limits::corners $limits_path] {dict get $entry name}]
    if {"tt" ni $corners} {
        copump::fail "limits file $limits_path has no corner tt, at which the matches are sized"
    }
    if {[dict get $options record]} {
        if {[llength $candidates] != 1} {
            usage "-record: give one -n and one -w"
        }
        return [dict create record [candidate $options [lindex $candidates 0] $corners $conditions $leaf $limits]]
    }
    set records [workers $options $candidates $leaf $limits_path]
    set admitted [lmap record $records {expr {[dict get $record refused] eq "" ? $record : [continue]}}]
    if {[llength $admitted] == 0} {
        copump::fail "every candidate was refused: [join [lmap record $records {
            format "N %d, W %g um: %s" [dict get $record n] [expr {[dict get $record w] * 1e6}] [dict get $record refused]
        }] {; }]"
    }
    return [dict create device [copump::device::short $device] records $records chosen [pick $admitted] \
        conditions $conditions limits $limits corners $corners]
}

proc copump::choose::report {result} {
    set ranked [lsort -real -decreasing -command [list apply {{a b} {
        expr {[dict get $a score] < [dict get $b score] ? -1 : ([dict get $a score] > [dict get $b score] ? 1 : 0)}
    }}] [lmap record [dict get $result records] {expr {[dict get $record refused] eq "" ? $record : [continue]}}]]
    set corners [dict get $result corners]
    set chosen [dict get $result chosen]
    set lines [list [format "chosen: N %d, W %g um, score %.2f dB, limited by %s at %s, %.0f um2" \
        [dict get $chosen n] [expr {[dict get $chosen w] * 1e6}] [dict get $chosen score] \
        {*}[dict get $chosen limiting] [expr {[dict get $chosen area] * 1e12}]] ""]
    set header [list "  N" "W um" "score dB" "limit"]
    foreach corner $corners {
        lappend header "sens $corner" "pce $corner"
    }
    lappend header "Vmax V" "area um2"
    lappend lines [join $header "  "]
    foreach record [lrange $ranked 0 9] {
        set row [list [format %3d [dict get $record n]] [format %4g [expr {[dict get $record w] * 1e6}]] \
            [format %8.2f [dict get $record score]] [join [dict get $record limiting] /]]
        foreach corner $corners {
            foreach kind {sens pce} {
                set margin [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 [dict get $record margins] $kind] $corner] 2]
                lappend row [format %8.2f $margin]
            }
        }
        lappend row [format %6.3f [dict get $record largest]] [format %8.0f [expr {[dict get $record area] * 1e12}]]
        lappend lines [join $row "  "]
        foreach flag [dict get $record flags] {
            lappend lines "     flag: $flag"
        }
    }
    set refused [lmap record [dict get $result records] {expr {[dict get $record refused] ne "" ? $record : [continue]}}]
    if {[llength $refused]} {
        lappend lines "" "refused:"
        foreach record $refused {
            lappend lines [format "  N %d, W %g um: %s" [dict get $record n] [expr {[dict get $record w] * 1e6}] \
                [dict get $record refused]]
        }
    }
    return [join $lines \n]
}

proc copump::choose::run {options} {
    set result [answer $options]
    if {[dict exists $result record]} {
        puts [list choose-record [dict get $result record]]
        return
    }
    if {[dict get $options json]} {
        set records [lmap record [dict get $result records] {
            set object [dict create n [dict get $record n] w [dict get $record w] area [dict get $record area] \
                refused [dict get $record refused]]
            set type {n number w number area number refused string}
            if {[dict get $record refused] eq ""} {
                dict set object score [dict get $record score]
                dict set object limiting [join [dict get $record limiting] " "]
                dict set object largest_voltage [dict get $record largest]
                dict set object flags [join [dict get $record flags] "; "]
                lappend type score number limiting string largest_voltage number flags string
                foreach margin [dict get $record margins] {
                    lassign $margin row corner value
                    dict set object margin_${row}_$corner $value
                    lappend type margin_${row}_$corner number
                }
            }
            copump::report::json $object [list object $type]
        }]
        set chosen [dict get $result chosen]
        puts [format "{\"device\": \"%s\", \"chosen\": {\"n\": %d, \"w\": %.9g, \"score\": %.9g}, \"candidates\": \[%s\]}" \
            [dict get $result device] [dict get $chosen n] [dict get $chosen w] [dict get $chosen score] [join $records ", "]]
    } else {
        puts [report $result]
    }
}

copump::register choose "N and W of the chain: every candidate's matches at tt, its margins at every corner, the best admitted" \
    $copump::choose::spec copump::choose::run
