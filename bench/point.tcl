set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench]
package require copump::engine
package require json

set spec {
    {name -design kind choice choices {sens pce} default sens help "row of design/match.tcl, the schematic chain's sections: its chain, match, load and drive"}
    {name -pav kind string help "available powers in dBm, a list; default the row's"}
    {name -c1 kind number unit F help "start c1 instead of the row's"}
    {name -tune kind flag help "tune c1 at the row's l1 from the start c1"}
    {name -corner kind string help "corner of the limits and of the seeding parameters; default SIGNOFF_CORNER or tt"}
    {name -params kind file help "parameter file that seeds the chain, instead of the corner's"}
    {name -sample kind flag help "a mismatch sample: seeds from the typical corner's parameters and no recheck"}
    {name -netlist kind string help "chain netlist files; default SIGNOFF_NETLIST or the schematic in cells/"}
    {name -cell kind string default copump_n8 help "chain cell in the netlist"}
    {name -dir kind file help "run folder; default SIGNOFF_DIR or build/point"}
    {name -seed kind integer default 1 min 1 max 1000000 help "seed option of the deck outside signoff"}
    {name -limits kind file help "limits file outside signoff; default signoff/rectifier.limits.toml"}
    {name -steps kind integer default 8 min 1 max 8 help "quasi-newton steps of a settle"}
    {name -recheck kind choice choices {yes no} default yes help "recheck the first settled point"}
    {name -recheck-steps kind integer default 8 min 1 max 8 help "quasi-newton steps of the recheck's second seed"}
    {name -long-periods kind integer min 1 max 100000 help "RF periods of the long check; default 20 us"}
    {name -record-periods kind integer min 10 max 1000 help "RF periods measured in each transient; default 50"}
    {name -iterations kind integer min 1 max 1000 help "newton iterations of each of the tool's sets; default the tool's"}
}

# the tool's answer behind the same l-section, or the reason it has none
proc tool_answer {root design source pav rl l1 c1 conditions extra} {
    set command [list [info nameofexecutable] [file join $root bin copump] solve -device [dict get $design device] \
        {*}$source -pav $pav -rl $rl -n [dict get $design n] -w [dict get $design w] \
        -l [dict get $design l] -l1 $l1 -c1 $c1 -q [dict get $conditions coil_q] \
        -f [dict get $conditions f_rf] -rs [dict get $conditions rs_ohm] {*}$extra -json]
    if {[catch {exec {*}$command 2>@1} output]} {
        return [list 0 [lindex [split [string trim $output] \n] 0]]
    }
    return [list 1 [json::json2dict $output]]
}

proc main {root spec argv} {
    global env
    set options [copump::options::parse $spec $argv]
    set design [copump::engine::design_row [dict get $options design]]
    set corner [expr {[dict exists $options corner] ? [dict get $options corner]
        : [info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "tt"}]
    set limits [expr {[dict exists $options limits] ? [dict get $options limits] : ""}]
    if {[dict exists $options netlist]} {
        set netlist [dict get $options netlist]
    } elseif {[info exists env(SIGNOFF_NETLIST)]} {
        set netlist [list $env(SIGNOFF_NETLIST)]
    } else {
        set netlist [list [file join $root cells copump_half.spice] [file join $root cells copump_n8.spice]]
    }
    set dir [expr {[dict exists $options dir] ? [dict get $options dir]
        : [info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build point]}]
    set powers [expr {[dict exists $options pav] ? [dict get $options pav] : [dict get $design pav_dbm]}]
    set entry {name -pav kind number min -40 max 10 unit dBm}
    set powers [lmap power $powers {copump::options::value $entry $power}]
    if {[llength $powers] == 0} {
        copump::options::usage "-pav: no power given"
    }

    set handle [copump::engine::start -dir $dir -netlist $netlist -cell [dict get $options cell] \
        -nodes [copump::engine::chain_nodes [dict get $design n]] -device [dict get $design device] \
        -corner $corner -seed [dict get $options seed] -limits $limits]
    set conditions [copump::engine::get $handle conditions]
    puts [join [copump::engine::lines $conditions] \n]
    if {[dict exists $options record-periods]} {
        set copump::engine::record_periods [dict get $options record-periods]
    }
    set extra {}
    if {[dict exists $options iterations]} {
        set extra [list -iterations [dict get $options iterations]]
    }

    # a mismatch sample seeds from the typical corner, because its one point is held by the settled row
    if {[dict exists $options params]} {
        set source [list -params [dict get $options params]]
    } elseif {[dict get $options sample]} {
        set source {-corner tt}
    } else {
        set source [list -corner $corner]
    }
    set l1 [dict get $design l1]
    set c1 [expr {[dict exists $options c1] ? [dict get $options c1] : [dict get $design c1]}]
    set rl [dict get $design rl]
    set settled_min 1
    set checked ""
    set index 0
    foreach pav $powers {
        incr index
        set prefix p${index}_
        puts [format "%spav_dbm = %g dBm" $prefix $pav]
        lassign [tool_answer $root $design $source $pav $rl $l1 $c1 $conditions $extra] answered tool
        if {!$answered} {
            puts "${prefix}settled = 0"
            puts stderr "point $index: the tool gives no answer: $tool"
            set settled_min 0
            continue
        }
        puts [format "%stool_vo = %.6g V" $prefix [dict get $tool vo]]
        puts [format "%stool_cin = %.6g F" $prefix [dict get $tool cin]]
        puts [format "%stool_rated_max = %.6g V" $prefix [dict get $tool rated_max]]
        set point [dict create pav [expr {1e-3 * 10 ** ($pav / 10.0)}] rl $rl l1 $l1 c1 $c1 \
            rin [dict get $tool rin] cin [dict get $tool cin]]
        if {[dict get $options tune]} {
            set figures [copump::engine::tune $handle $point [dict get $tool nodes]]
        } else {
            set figures [copump::engine::settle $handle $point [dict get $tool nodes] [dict get $options steps]]
            dict set figures c1 $c1
        }
        set figures [copump::engine::rating $handle $figures]
        puts [join [copump::engine::lines $figures $prefix] \n]
        if {![dict get $figures settled]} {
            puts stderr "point $index: [dict get $figures reason]"
            set settled_min 0
        } elseif {$checked eq ""} {
            set checked [list [dict replace $point c1 [dict get $figures c1]] $figures]
        }
    }
    puts "settled_min = $settled_min"

    if {[dict get $options sample]} {
        puts "no recheck: a mismatch sample"
    } elseif {[dict get $options recheck] eq "yes"} {
        if {$checked eq ""} {
            puts "no recheck: no point of this run settled"
        } else {
            if {[dict exists $options long-periods]} {
                set copump::engine::long_time [expr {[dict get $options long-periods] / [dict get $conditions f_rf]}]
            }
            lassign $checked point figures
            set result [copump::engine::recheck $handle $point $figures [dict get $options recheck-steps]]
            foreach key {recheck_vo_pct recheck_rin_pct drift_pct} {
                puts [format "%s = %.4g %%" $key [dict get $result $key]]
            }
        }
    }
    set times [copump::engine::get $handle times]
    puts stderr [format "time: load %.1f s, jacobian %.1f s, settling %.1f s, measurement %.1f s, recheck %.1f s, %d transients" \
        {*}[lmap key {load jacobian settle measure recheck} {dict get $times $key}] [copump::engine::get $handle transients]]
    copump::engine::stop $handle
}

set status [catch {main $root $spec $argv} message details]
if {$status} {
    set code [lrange [dict get $details -errorcode] 0 1]
    if {$code eq {COPUMP HELP}} {
        set rows [lmap option $spec {
            list [dict get $option name] [expr {[dict exists $option default] ? [dict get $option default] : ""}] \
                [dict get $option help]
        }]
        puts "usage: tclsh bench/point.tcl OPTIONS\n\n[copump::report::table {option default meaning} $rows]"
        exit 0
    }
    puts stderr "point: $message"
    if {$code ni {{COPUMP FAIL} {COPUMP USAGE}}} {
        puts stderr [dict get $details -errorinfo]
    }
    exit 1
}
