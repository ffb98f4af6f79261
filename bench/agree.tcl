lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] bench]
package require copump::engine
package require json

namespace eval copump::agree {
    variable root $copump::engine::root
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
    }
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


# the tool's answers to a list of commands, in their order, from at most one worker a core;
# the answers do not depend on the number of workers, because each command runs alone
proc copump::agree::tools {commands} {
    variable root
    set results [lrepeat [llength $commands] {}]
    set running [dict create]
    set next 0
    set limit [copump::workers]
    while {$next < [llength $commands] || [dict size $running] > 0} {
        while {$next < [llength $commands] && [dict size $running] < $limit} {
            set channel [open |[list [info nameofexecutable] [file join $root bin copump] \
                {*}[lindex $commands $next] -json 2>@1] r]
            dict set running $channel $next
            incr next
        }
        set channel [lindex [dict keys $running] 0]
        set output [read $channel]
        set index [dict get $running $channel]
        dict unset running $channel
        if {[catch {close $channel}]} {
            lset results $index [list 0 [lindex [split [string trim $output] \n] 0]]
        } else {
            lset results $index [list 1 [json::json2dict $output]]
        }
    }
    return $results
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

proc copump::agree::main {argv} {
    variable powers
    variable loads
    variable spec
    global env
    set options [copump::options::parse $spec $argv]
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
    # the tool's -parasitics reads one flat netlist, so a chain split over several files runs with -parasitics no
    set parasitics {}
    if {[dict get $options parasitics] eq "yes"} {
        if {[llength $netlist] != 1} {
            copump::options::usage "-parasitics yes: the tool takes one flat netlist, not [llength $netlist] files; give -parasitics no"
        }
        set parasitics [list -parasitics [lindex $netlist 0]]
    }
    set dir [expr {[dict exists $options dir] ? [dict get $options dir] : [environment SIGNOFF_DIR]}]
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

    set params [expr {[dict exists $options params] ? [dict get $options params] : [characterise $design $dir]}]
    set handle [copump::engine::start -dir $dir -netlist $netlist -cell [dict get $options cell] \
        -nodes [copump::engine::chain_nodes [dict get $design n]] -device [dict get $design device] -corner tt]
    set conditions [copump::engine::get $handle conditions]
    dict for {key value} $conditions {
        puts [format "%s = %g" $key $value]
    }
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

    # the matches need no simulation, so they are sized first, side by side
    set commands {}
    foreach rl $rl_list {
        foreach pav $pav_list {
            lappend commands [list match {*}$chain -pav $pav -rl $rl]
        }
    }
    set matches [tools $commands]

    set rows {}
    set checked ""
    foreach rl $rl_list {
        foreach pav $pav_list {
            set name p[expr {[llength $rows] + 1}]
            set row [dict create name $name rl $rl pav $pav l1 "" c1_start "" c1 "" settled 0 regime - \
                va_tool "" va_sim "" vo_tool "" vo_sim "" vo_low "" vo_high "" rin_tool "" rin_sim "" cin_tool "" cin_sim "" \
                vds "" reverse_tool "" reverse_sim "" vgb "" vsb "" over_tool - over - outside - reverse - note ""]
            lassign [lindex $matches [llength $rows]] answered match
            if {!$answered} {
                dict set row note "no match from the tool: $match"
            } else {
                set l1 [dict get $match l1]
                set start [dict get $match c1]
                dict set row l1 [expr {$l1 * 1e9}]
                dict set row c1_start [expr {$start * 1e15}]
                set point [dict create pav [expr {1e-3 * 10 ** ($pav / 10.0)}] rl $rl l1 $l1 c1 $start \
                    rin [dict get $match rin] cin [dict get $match cin]]
                set figures [copump::engine::rating $handle [copump::engine::tune $handle $point [dict get $match nodes]]]
                set c1 [dict get $figures c1]
                dict set row c1 [expr {$c1 * 1e15}]
                dict set row settled [dict get $figures settled]
                foreach {key figure scale} {va_sim va 1 vo_sim vo 1 rin_sim rin 1e-3 cin_sim cin 1e15 vds vds_max 1 reverse_sim vds_reverse_max 1 vgb vgb_max 1 vsb vsb_max 1} {
                    dict set row $key [expr {[dict get $figures $figure] * $scale}]
                }
                dict set row over [dict get $figures over_rating]
                if {![dict get $figures settled]} {
                    dict set row note [dict get $figures reason]
                } elseif {$checked eq ""} {
                    set checked [list [dict replace $point c1 $c1 admittance [dict get $figures admittance]] $figures]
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
            }
            foreach key {vo va rin} {
                dict set row ${key}_error_pct [error_pct [dict get $row ${key}_tool] [dict get $row ${key}_sim]]
            }
            lappend rows $row
            puts [format "%s_vo_error_pct = %.4g" $name [dict get $row vo_error_pct]]
            puts [format "%s_settled = %d" $name [dict get $row settled]]
        }
    }

    foreach key {vo va rin} {
        lassign [worst $rows ${key}_error_pct] largest where
        puts [format "%s_error_pct = %.4g" $key $largest]
        puts stderr "largest $key error at $where"
    }
    set settled_min [tcl::mathfunc::min {*}[lmap row $rows {dict get $row settled}]]
    puts "settled_min = $settled_min"

    if {[dict get $options recheck] eq "yes"} {
        if {$checked eq ""} {
            puts "no recheck: no point of this run settled"
        } else {
            lassign $checked point figures
            set result [copump::engine::recheck $handle $point $figures]
            foreach key {recheck_vo_pct recheck_rin_pct drift_pct} {
                puts [format "%s = %.4g" $key [dict get $result $key]]
            }
        }
    }
    set out [open [file join $dir points.md] w]
    puts $out [table $rows]
    close $out
    set times [copump::engine::get $handle times]
    puts stderr [format "time: load %.1f s, jacobian %.1f s, settling %.1f s, measurement %.1f s, recheck %.1f s, %d transients" \
        {*}[lmap key {load jacobian settle measure recheck} {dict get $times $key}] [copump::engine::get $handle transients]]
    copump::engine::stop $handle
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
