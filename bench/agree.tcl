lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] bench]
package require copump::engine
package require json

namespace eval copump::agree {
    variable root $copump::engine::root
    variable script [file normalize [info script]]
    variable powers {-20 -17.5 -15 -12.5 -10 -7.5 -5}
    variable loads {3e5 1e6}
    variable spec {
        {name -pav kind string help "available powers in dBm, a list; default -20 to -5 dBm in 2.5 dB steps"}
        {name -rl kind string help "loads in ohm, a list; default 300 kohm and 1 Mohm"}
        {name -params kind file help "parameter file for the tool, instead of characterising on the header"}
        {name -dir kind file help "run folder; default SIGNOFF_DIR"}
        {name -recheck kind choice choices {yes no} default yes help "recheck the first settled point"}
        {name -device kind string help "kit device of the chain; default the design row's"}
        {name -n kind integer min 2 max 24 help "devices in the chain, even; default the design row's"}
        {name -w kind number unit m help "whole device width; default the design row's"}
        {name -l kind number unit m help "channel length; default the design row's"}
        {name -cell kind string default copump_n8 help "chain cell in the netlist"}
        {name -netlist kind string help "chain netlist files, a list; default SIGNOFF_NETLIST"}
        {name -parasitics kind choice choices {yes no} default yes help "give the netlist to the tool as its extracted capacitors"}
        {name -record-periods kind integer min 10 max 1000 help "RF periods measured in each transient; default 50"}
        {name -iterations kind integer min 1 max 1000 help "newton iterations of each of the tool's sets; default the tool's"}
        {name -settle-steps kind integer min 1 max 100 help "seed corrections of each point before it counts as not settled; default 8"}
        {name -workers kind integer min 1 max 64 help "points run at once; default one a core"}
        {name -point kind string help "run the one point of -pav and -rl in this process and print its record, as a worker does"}
    }
    # kinds of the keys of a worker's record
    variable numbers {l1 c1_start c1 va_tool va_sim vo_tool vo_sim vo_low vo_high rin_tool rin_sim cin_tool cin_sim
        vds reverse_tool reverse_sim vgb vsb}
    variable words {regime over_tool over outside reverse}
    variable times {load jacobian settle measure}
    variable checks {check_l1 check_c1 check_vo check_rin}
}

proc copump::agree::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        copump::fail "$name is not set; the agree bench runs under signoff, or with it set in its environment"
    }
    return $env($name)
}

# the largest of one error over the points, with the point that holds it
proc copump::agree::worst {rows key} {
    if {[llength $rows] == 0} {
        copump::fail "no points to take the largest $key from"
    }
    set largest ""
    set where ""
    foreach row $rows {
        set value [dict get $row $key]
        if {![string is double -strict $value] || $value != $value} {
            copump::fail "point [dict get $row name]: $key '$value' is not a number"
        }
        if {$largest eq "" || $value > $largest} {
            set largest $value
            set where [dict get $row name]
        }
    }
    return [list $largest $where]
}

# percent error of the tool against ngspice; no answer from the tool is 100%
proc copump::agree::error_pct {tool simulated} {
    if {$tool eq "" || $simulated eq "" || !($simulated > 0)} {
        return 100.0
    }
    return [expr {100.0 * abs($tool - $simulated) / $simulated}]
}

# the tool's answers to a list of commands, in their order, from at most one worker a core
proc copump::agree::tools {commands} {
    variable root
    set jobs [copump::pool [lmap command $commands {
        list [info nameofexecutable] [file join $root bin copump] {*}$command -json 2>@1
    }] [copump::workers]]
    return [lmap job $jobs {
        if {[dict get $job status]} {
            set first [lindex [split [string trim [dict get $job output]] \n] 0]
            list 0 [expr {$first eq "" ? [dict get $job ending] : $first}]
        } else {
            list 1 [json::json2dict [dict get $job output]]
        }
    }]
}

proc copump::agree::tool {command} {
    return [lindex [tools [list $command]] 0]
}

proc copump::agree::characterise {design dir} {
    variable root
    global env
    set header [environment SIGNOFF_HEADER]
    set committed [copump::params::read [file join $root device params [dict get $design device]_tt.tcl]]
    set out [file join $dir params.tcl]
    set command [list characterise -device [dict get $design device] -process [environment SIGNOFF_PROCESS] \
        -temp [environment SIGNOFF_TEMP] -header $header -w [dict get $design w] -l [dict get $design l] \
        -fingers [dict get $committed fingers] -out $out -dir [file join $dir characterise]]
    if {[catch {exec [info nameofexecutable] [file join $root bin copump] {*}$command 2>@1} output]} {
        copump::fail "characterise on $header failed: [string trim $output]"
    }
    return $out
}

proc copump::agree::format_value {value format} {
    if {$value eq ""} {
        return -
    }
    return [format $format $value]
}

proc copump::agree::table {rows} {
    set lines [list \
        "| point | RL (kohm) | Pav (dBm) | L1 (nH) | C1 start (fF) | C1 tuned (fF) | settled | regime | Va tool (V) | Va sim (V) | Vo tool (V) | Vo sim (V) | Vo error (%) | Vo low set (V) | Vo high set (V) | Rin tool (kohm) | Rin sim (kohm) | Cin tool (fF) | Cin sim (fF) | largest Vds (V) | reverse Vds tool (V) | reverse Vds sim (V) | largest Vgb (V) | largest Vsb (V) | over rating tool | over rating sim | Vsb outside fit | reverse outside table | note |" \
        "|[string repeat ---| 29]"]
    foreach row $rows {
        dict with row {
            lappend lines [format "| %s | %g | %g | %s | %s | %s | %s | %s | %s | %s | %s | %s | %.2f | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" \
                $name [expr {$rl / 1e3}] $pav [format_value $l1 %.2f] [format_value $c1_start %.1f] \
                [format_value $c1 %.1f] $settled $regime [format_value $va_tool %.4f] [format_value $va_sim %.4f] \
                [format_value $vo_tool %.4f] [format_value $vo_sim %.4f] $vo_error_pct \
                [format_value $vo_low %.4f] [format_value $vo_high %.4f] \
                [format_value $rin_tool %.2f] [format_value $rin_sim %.2f] [format_value $cin_tool %.1f] \
                [format_value $cin_sim %.1f] [format_value $vds %.3f] [format_value $reverse_tool %.3f] \
                [format_value $reverse_sim %.3f] [format_value $vgb %.3f] [format_value $vsb %.3f] \
                $over_tool $over $outside $reverse $note]
        }
    }
    return [join $lines \n]
}

proc copump::agree::scaled {value scale} {
    return [expr {$value eq "" ? "" : $value * $scale}]
}

proc copump::agree::blank {name rl pav} {
    return [dict create name $name rl $rl pav $pav l1 "" c1_start "" c1 "" settled 0 regime - \
        va_tool "" va_sim "" vo_tool "" vo_sim "" vo_low "" vo_high "" rin_tool "" rin_sim "" cin_tool "" cin_sim "" \
        vds "" reverse_tool "" reverse_sim "" vgb "" vsb "" over_tool - over - outside - reverse - note ""]
}

# one point with an engine of its own: the tool's match, the tuned c1, the rating and the tool's solve
# behind the tuned section; returns the row with the engine's times and, when the engine settled, what the
# recheck starts from
proc copump::agree::measure {options design chain corner netlist name pav rl} {
    variable times
    set row [blank $name $rl $pav]
    dict set row engine_settled 0
    foreach key $times {
        dict set row time_$key 0.0
    }
    dict set row transients 0
    lassign [tool [list match {*}$chain -pav $pav -rl $rl]] answered match
    if {!$answered} {
        dict set row note "no match from the tool: $match"
        return $row
    }
    set l1 [dict get $match l1]
    set start [dict get $match c1]
    dict set row l1 [expr {$l1 * 1e9}]
    dict set row c1_start [expr {$start * 1e15}]
    set point [dict create pav [expr {1e-3 * 10 ** ($pav / 10.0)}] rl $rl l1 $l1 c1 $start \
        rin [dict get $match rin] cin [dict get $match cin]]
    set handle [copump::engine::start -dir [dict get $options dir] -netlist $netlist -cell [dict get $options cell] \
        -nodes [copump::engine::chain_nodes [dict get $design n]] -device [dict get $design device] -corner $corner]
    set figures [copump::engine::rating $handle [copump::engine::tune $handle $point [dict get $match nodes]]]
    foreach key $times {
        dict set row time_$key [dict get [copump::engine::get $handle times] $key]
    }
    dict set row transients [copump::engine::get $handle transients]
    copump::engine::stop $handle

    set c1 [dict get $figures c1]
    dict set row c1 [expr {$c1 * 1e15}]
    dict set row settled [dict get $figures settled]
    foreach {key figure scale} {va_sim va 1 vo_sim vo 1 rin_sim rin 1e-3 cin_sim cin 1e15 vds vds_max 1 reverse_sim vds_reverse_max 1 vgb vgb_max 1 vsb vsb_max 1} {
        dict set row $key [expr {[dict get $figures $figure] * $scale}]
    }
    dict set row over [dict get $figures over_rating]
    if {![dict get $figures settled]} {
        dict set row note [dict get $figures reason]
    } else {
        dict set row engine_settled 1
        dict set row check_l1 $l1
        dict set row check_c1 $c1
        dict set row check_vo [dict get $figures vo]
        dict set row check_rin [dict get $figures rin]
        dict set row check_admittance [dict get $figures admittance]
        dict set row check_seeds [dict get $figures seeds]
    }
    lassign [tool [list solve {*}$chain -pav $pav -rl $rl -l1 $l1 -c1 $c1]] answered solved
    if {!$answered} {
        dict set row settled 0
        dict set row note [string trim "[dict get $row note]; no answer from the tool: $solved" "; "]
    } else {
        foreach {key figure scale} {va_tool va 1 vo_tool vo 1 rin_tool rin 1e-3 cin_tool cin 1e15} {
            dict set row $key [expr {[dict get $solved $figure] * $scale}]
        }
        dict set row regime "[dict get $solved regime][expr {[dict get $solved boundary] ? "*" : ""}]"
        # both sets, for the regime rule's evidence
        foreach set {low high} {
            if {[dict exists $solved $set vo]} {
                dict set row vo_$set [dict get $solved $set vo]
            }
        }
        dict set row reverse_tool [tcl::mathfunc::max {*}[dict get $solved vds_reverse]]
        dict set row over_tool [dict get $solved over_rating]
        dict set row outside [dict get $solved vsb_outside]
        dict set row reverse [dict get $solved reverse_outside]
    }
    return $row
}

# a record as name = value lines; numbers keep every digit, an empty figure is a dash
proc copump::agree::record_lines {record} {
    variable numbers
    return [lmap {key value} $record {
        if {$key in $numbers && $value eq ""} {
            set value -
        }
        string cat $key " = " [string map {\n " / "} $value]
    }]
}

proc copump::agree::number {value} {
    return [expr {[string is double -strict $value] && $value == $value}]
}

# a worker's record read back for its point, a name, load and power; a missing, doubled, unknown or
# garbled key refuses the whole record
proc copump::agree::parse {text point nodes} {
    variable numbers
    variable words
    variable times
    variable checks
    set record [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = ?(.*)$} $line -> key value]} {
            copump::fail "unparsed line '$line'"
        }
        if {[dict exists $record $key]} {
            copump::fail "the record gives $key twice"
        }
        dict set record $key $value
    }
    set known [list name rl pav settled note engine_settled transients {*}$numbers {*}$words {*}[lmap key $times {string cat time_ $key}]]
    foreach key $known {
        if {![dict exists $record $key]} {
            copump::fail "the record has no $key"
        }
    }
    lassign $point name rl pav
    if {[dict get $record name] ne $name} {
        copump::fail "the record is of point '[dict get $record name]', not $name"
    }
    foreach key {rl pav} {
        set value [dict get $record $key]
        if {![number $value] || $value != [set $key]} {
            copump::fail "the record's $key '$value' is not the point's [set $key]"
        }
    }
    foreach key {settled engine_settled} {
        if {[dict get $record $key] ni {0 1}} {
            copump::fail "the record's $key '[dict get $record $key]' is not 0 or 1"
        }
    }
    foreach key $numbers {
        set value [dict get $record $key]
        if {$value eq "-"} {
            dict set record $key ""
        } elseif {![number $value]} {
            copump::fail "the record's $key '$value' is not a number"
        }
    }
    foreach key $words {
        if {![regexp {^\S+$} [dict get $record $key]]} {
            copump::fail "the record's $key '[dict get $record $key]' is not one word"
        }
    }
    foreach key [lmap key $times {string cat time_ $key}] {
        if {![number [dict get $record $key]] || [dict get $record $key] < 0} {
            copump::fail "the record's $key '[dict get $record $key]' is not a time"
        }
    }
    if {![string is integer -strict [dict get $record transients]] || [dict get $record transients] < 0} {
        copump::fail "the record's transients '[dict get $record transients]' is not a count"
    }

    # what the recheck starts from, when the engine settled
    if {[dict get $record engine_settled]} {
        lappend known {*}$checks check_admittance check_seeds
        foreach key $checks {
            if {![dict exists $record $key] || ![number [dict get $record $key]]} {
                copump::fail "the record has no number $key"
            }
        }
        foreach {key count} [list check_admittance 2 check_seeds [expr {[llength $nodes] + 1}]] {
            if {![dict exists $record $key] || [catch {llength [dict get $record $key]} length] || $length != $count
                    || ![tcl::mathfunc::min 1 {*}[lmap value [dict get $record $key] {number $value}]]} {
                copump::fail "the record has no $key of $count numbers"
            }
        }
    }
    foreach key [dict keys $record] {
        if {$key ni $known} {
            copump::fail "the record gives an unknown key $key"
        }
    }
    return $record
}

# why a worker failed: the bench's own message, else the last line it wrote, else how it ended
proc copump::agree::reason {job errors} {
    set lines {}
    if {[file readable $errors]} {
        set in [open $errors]
        set lines [lmap line [split [read $in] \n] {expr {[string trim $line] eq "" ? [continue] : [string trim $line]}}]
        close $in
    }
    set found [lsearch -inline -glob $lines "agree: *"]
    if {$found ne ""} {
        return [string range $found 7 end]
    }
    if {[llength $lines]} {
        return [lindex $lines end]
    }
    return [dict get $job ending]
}

# the record of a point's worker, or the reason the worker failed
proc copump::agree::outcome {job errors point nodes} {
    if {[dict get $job status]} {
        return [list 0 [reason $job $errors]]
    }
    if {[catch {parse [dict get $job output] $point $nodes} record]} {
        return [list 0 "garbled record: $record"]
    }
    return [list 1 $record]
}

proc copump::agree::main {argv} {
    variable script
    variable powers
    variable loads
    variable spec
    variable times
    global env
    set begin [clock milliseconds]
    set options [copump::options::parse $spec $argv]
    set corner [expr {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) ne "" ? $env(SIGNOFF_CORNER) : "tt"}]
    if {[dict exists $options netlist]} {
        set netlist [dict get $options netlist]
        if {[catch {llength $netlist}]} {
            copump::options::usage "-netlist $netlist: not a list of files"
        }
        foreach file $netlist {
            if {![file readable $file]} {
                copump::fail "-netlist $file cannot be read"
            }
        }
    } else {
        set netlist [environment SIGNOFF_NETLIST]
        if {![file readable $netlist]} {
            copump::fail "SIGNOFF_NETLIST $netlist cannot be read"
        }
        set netlist [list $netlist]
    }
    set netlist [lmap file $netlist {file normalize $file}]
    # the tool's -parasitics reads one flat netlist, so a chain split over several files runs with -parasitics no
    set parasitics {}
    if {[dict get $options parasitics] eq "yes"} {
        if {[llength $netlist] != 1} {
            copump::options::usage "-parasitics yes: the tool takes one flat netlist, not [llength $netlist] files; give -parasitics no"
        }
        set parasitics [list -parasitics [lindex $netlist 0]]
    }
    set dir [expr {[dict exists $options dir] ? [dict get $options dir] : [environment SIGNOFF_DIR]}]
    set dir [file normalize $dir]
    dict set options dir $dir
    file mkdir $dir
    set entry {name -pav kind number min -40 max 10 unit dBm}
    set pav_list [lmap value [expr {[dict exists $options pav] ? [dict get $options pav] : $powers}] {
        copump::options::value $entry $value
    }]
    set entry {name -rl kind number min 1 unit ohm}
    set rl_list [lmap value [expr {[dict exists $options rl] ? [dict get $options rl] : $loads}] {
        copump::options::value $entry $value
    }]

    # chain of the design row unless given
    set design [copump::engine::design_row sens]
    foreach key {device n w l} {
        if {[dict exists $options $key]} {
            dict set design $key [dict get $options $key]
        }
    }
    set device [copump::device::lookup [dict get $design device]]
    if {[dict get $design n] % 2 != 0} {
        copump::options::usage "-n [dict get $design n]: must be even"
    }
    copump::options::range -w [dict get $design w] [copump::device::get $device wmin] [copump::device::get $device wmax] m
    copump::options::range -l [dict get $design l] [copump::device::get $device lmin] [copump::device::get $device lmax] m
    set nodes [copump::engine::chain_nodes [dict get $design n]]
    if {[dict exists $options point] && !([dict exists $options params] && [llength $pav_list] == 1 && [llength $rl_list] == 1)} {
        copump::options::usage "-point [dict get $options point]: give -params, one -pav and one -rl"
    }

    set params [expr {[dict exists $options params] ? [file normalize [dict get $options params]] : [characterise $design $dir]}]
    set conditions [copump::engine::conditions $corner]
    if {[dict exists $options record-periods]} {
        set copump::engine::record_periods [dict get $options record-periods]
    }
    if {[dict exists $options settle-steps]} {
        set copump::engine::step_limit [dict get $options settle-steps]
    }
    set chain [list -device [dict get $design device] -params $params -n [dict get $design n] \
        -w [dict get $design w] -l [dict get $design l] -q [dict get $conditions coil_q] \
        -f [dict get $conditions f_rf] -rs [dict get $conditions rs_ohm] {*}$parasitics]
    if {[dict exists $options iterations]} {
        lappend chain -iterations [dict get $options iterations]
    }

    # a worker prints its one point's record and nothing else
    if {[dict exists $options point]} {
        set row [measure $options $design $chain $corner $netlist [dict get $options point] \
            [lindex $pav_list 0] [lindex $rl_list 0]]
        puts [join [record_lines $row] \n]
        return
    }

    dict for {key value} $conditions {
        puts [format "%s = %g" $key $value]
    }

    # every point in a worker of its own, so that no point starts from another's jacobian
    set arguments [list -params $params -device [dict get $design device] -n [dict get $design n] \
        -w [dict get $design w] -l [dict get $design l] -cell [dict get $options cell] -netlist $netlist \
        -parasitics [dict get $options parasitics]]
    foreach key {record-periods settle-steps iterations} {
        if {[dict exists $options $key]} {
            lappend arguments -$key [dict get $options $key]
        }
    }
    set points {}
    set commands {}
    foreach rl $rl_list {
        foreach pav $pav_list {
            set name p[expr {[llength $points] + 1}]
            set folder [file join $dir $name]
            file mkdir $folder
            set errors [file join $folder worker.stderr]
            lappend points [list $name $rl $pav $errors]
            lappend commands [list [info nameofexecutable] $script {*}$arguments -dir $folder -point $name \
                -pav $pav -rl $rl 2> $errors]
        }
    }
    set workers [expr {[dict exists $options workers] ? [dict get $options workers] : [copump::workers]}]
    set jobs [copump::pool $commands $workers]

    set rows {}
    set records {}
    set failed {}
    set spent [dict create recheck 0.0 transients 0]
    foreach key $times {
        dict set spent $key 0.0
    }
    set serial 0.0
    foreach point $points job $jobs {
        lassign $point name rl pav errors
        set serial [expr {$serial + [dict get $job seconds]}]
        lassign [outcome $job $errors [list $name $rl $pav] $nodes] answered record
        if {!$answered} {
            set row [blank $name $rl $pav]
            dict set row note "the worker failed: $record"
            puts stderr "point $name: the worker failed: $record"
            lappend failed $name
            set record {}
        } else {
            set row [dict merge $record [dict create name $name rl $rl pav $pav]]
            foreach key $times {
                dict set spent $key [expr {[dict get $spent $key] + [dict get $record time_$key]}]
            }
            dict incr spent transients [dict get $record transients]
        }
        foreach key {vo va rin} {
            dict set row ${key}_error_pct [error_pct [dict get $row ${key}_tool] [dict get $row ${key}_sim]]
        }
        lappend rows $row
        lappend records $record
        puts [format "%s_vo_error_pct = %.4g" $name [dict get $row vo_error_pct]]
        puts [format "%s_settled = %d" $name [dict get $row settled]]
    }

    foreach key {vo va rin} {
        lassign [worst $rows ${key}_error_pct] largest where
        puts [format "%s_error_pct = %.4g" $key $largest]
        puts stderr "largest $key error at $where"
    }
    set settled_min [tcl::mathfunc::min {*}[lmap row $rows {dict get $row settled}]]
    puts "settled_min = $settled_min"
    set out [open [file join $dir points.md] w]
    puts $out [table $rows]
    close $out

    # the first point whose engine settled, again in an engine of the bench's own; the long run only at tt
    if {[dict get $options recheck] eq "yes"} {
        set checked [lsearch -inline -exact -index 1 [lmap record $records point $points {
            list $point [expr {$record ne "" && [dict get $record engine_settled]}] $record
        }] 1]
        if {$checked eq ""} {
            puts "no recheck: no point of this run settled"
        } else {
            lassign $checked point - record
            lassign $point - rl pav
            set handle [copump::engine::start -dir $dir -netlist $netlist -cell [dict get $options cell] \
                -nodes $nodes -device [dict get $design device] -corner $corner]
            set state [dict create pav [expr {1e-3 * 10 ** ($pav / 10.0)}] rl $rl l1 [dict get $record check_l1] \
                c1 [dict get $record check_c1] admittance [dict get $record check_admittance]]
            set figures [dict create admittance [dict get $record check_admittance] seeds [dict get $record check_seeds] \
                vo [dict get $record check_vo] rin [dict get $record check_rin]]
            set result [copump::engine::recheck $handle $state $figures "" [expr {$corner eq "tt"}]]
            foreach key {recheck_vo_pct recheck_rin_pct drift_pct} {
                if {[dict exists $result $key]} {
                    puts [format "%s = %.4g" $key [dict get $result $key]]
                }
            }
            foreach key [list {*}$times recheck] {
                dict set spent $key [expr {[dict get $spent $key] + [dict get [copump::engine::get $handle times] $key]}]
            }
            dict incr spent transients [copump::engine::get $handle transients]
            copump::engine::stop $handle
        }
    }
    puts stderr [format "time: load %.1f s, jacobian %.1f s, settling %.1f s, measurement %.1f s, recheck %.1f s, %d transients; %.1f s wall, %.1f s in point workers, %d workers" \
        {*}[lmap key {load jacobian settle measure recheck transients} {dict get $spent $key}] \
        [expr {([clock milliseconds] - $begin) / 1000.0}] $serial $workers]
    if {[llength $failed]} {
        copump::fail "failed point workers: [join $failed {, }]"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set status [catch {copump::agree::main $argv} message details]
    if {$status} {
        puts stderr "agree: $message"
        if {[lrange [dict get $details -errorcode] 0 1] ni {{COPUMP FAIL} {COPUMP USAGE}}} {
            puts stderr [dict get $details -errorinfo]
        }
        exit 1
    }
}
