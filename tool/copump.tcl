package require Tcl 8.6
package require json::write

namespace eval copump {
    variable commands [dict create]
    # the chain, drive and source options that solve, sweep and match share
    variable chain_options {
        {name -device kind string required 1 help "kit device, full or short name"}
        {name -corner kind string help "corner of the committed parameter file device/params/DEVICE_CORNER.tcl"}
        {name -params kind file help "parameter file from copump characterise, instead of -corner"}
        {name -pav kind number required 1 min -40 max 10 unit dBm help "available power"}
        {name -rl kind number required 1 unit ohm help "load resistance, above zero"}
        {name -n kind integer required 1 min 2 max 24 help "devices in the chain, even"}
        {name -w kind number required 1 unit m help "whole device width"}
        {name -l kind number required 1 unit m help "channel length, as in the parameter file"}
        {name -f kind number min 1e6 max 100e9 unit Hz help "frequency, default f_rf of the locked limits"}
        {name -rs kind number unit ohm help "source resistance, default rs_ohm of the locked limits"}
        {name -parasitics kind file help "flat extracted netlist whose capacitors load the chain nodes and RF"}
        {name -leaf kind file help "per-leaf parasitic table (design/leaf_parasitics.tcl) for a chain that is not drawn, instead of -parasitics"}
        {name -form kind choice choices {stage single} default stage help "threshold per device from its source level, or one threshold"}
        {name -iterations kind integer default 50 min 1 max 1000 help "newton iterations for each set"}
    }
}
package provide copump 0.1

proc copump::register {name summary spec command} {
    variable commands
    if {![regexp {^[a-z][a-z0-9-]*$} $name] || $name eq "help"} {
        error "cannot register subcommand $name: not a usable name"
    }
    if {[dict exists $commands $name]} {
        error "cannot register subcommand $name: registered twice"
    }
    dict set commands $name [dict create summary $summary spec $spec command $command]
}

proc copump::fail {message} {
    error $message {} {COPUMP FAIL}
}

# worker processes a run may start side by side: the core count
proc copump::workers {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc copump::usage {} {
    variable commands
    set rows [list {help {lists the subcommands, or with a name prints its options}}]
    foreach name [lsort [dict keys $commands]] {
        lappend rows [list $name [dict get $commands $name summary]]
    }
    return [join [list \
        "usage: copump SUBCOMMAND OPTIONS" \
        "       copump SUBCOMMAND --help" \
        "" \
        [report::table {subcommand does} $rows]] \n]
}

proc copump::command_usage {name} {
    variable commands
    set entry [dict get $commands $name]
    set spec [dict get $entry spec]
    options::check $spec
    set rows {}
    foreach option $spec {
        set kind [dict get $option kind]
        set limits [options::limits $option]
        if {$kind eq "choice"} {
            set limits [join [dict get $option choices]]
        }
        set unit [expr {[dict exists $option unit] ? [dict get $option unit] : ""}]
        if {[dict exists $option required] && [dict get $option required]} {
            set default required
        } elseif {[dict exists $option default]} {
            set default [dict get $option default]
        } else {
            set default ""
        }
        lappend rows [list [dict get $option name] $kind $unit $limits $default \
            [dict get $option help]]
    }
    return [join [list \
        "usage: copump $name OPTIONS" \
        "" \
        [dict get $entry summary] \
        "" \
        [report::table {option value unit range default meaning} $rows]] \n]
}

proc copump::complain {name message} {
    puts stderr "copump $name: $message"
}

# returns the exit code for the help forms and unknown names, and 0 after a subcommand ran
proc copump::run {argv} {
    variable commands
    if {[llength $argv] == 0} {
        puts stderr [usage]
        return 2
    }
    set arguments [lassign $argv name]

    # help forms
    if {$name in {help -h --help}} {
        if {[llength $arguments] == 0 || $arguments eq "help"} {
            puts [usage]
            return 0
        }
        if {[llength $arguments] > 1} {
            complain help "expected at most one subcommand name"
            return 2
        }
        set name [lindex $arguments 0]
        if {[dict exists $commands $name]} {
            puts [command_usage $name]
            return 0
        }
    }
    if {![dict exists $commands $name]} {
        complain $name "unknown subcommand, expected one of [join [list help {*}[lsort [dict keys $commands]]]]"
        return 2
    }

    # subcommand
    set entry [dict get $commands $name]
    try {
        set options [options::parse [dict get $entry spec] $arguments]
    } trap {COPUMP HELP} {} {
        puts [command_usage $name]
        return 0
    }
    {*}[dict get $entry command] $options
    return 0
}

# returns the exit code: 0 done, 1 failed, 2 usage error
proc copump::main {argv} {
    set status [catch {run $argv} result details]
    if {$status == 0} {
        return $result
    }
    set name [lindex $argv 0]
    set code [expr {$status == 1 ? [lrange [dict get $details -errorcode] 0 1] : ""}]
    switch -- $code {
        {COPUMP USAGE} {
            complain $name $result
            return 2
        }
        {COPUMP FAIL} {
            complain $name $result
            return 1
        }
    }

    # a tcl error or a stray break is a bug, so it must not pass as success
    if {$status == 1} {
        complain $name "internal error: $result"
        puts stderr [dict get $details -errorinfo]
    } else {
        complain $name "internal error: return code $status"
    }
    return 1
}

# commands side by side, at most workers at once, each a list as open | takes it; returns one dict a command,
# in command order, with its status (0 or 1), output, seconds and, for a failure, how it ended
proc copump::pool {commands workers} {
    variable pool_jobs [dict create]
    variable pool_finished {}
    set results [lrepeat [llength $commands] {}]
    set next 0
    set count 0
    while {$count < [llength $commands]} {
        while {$next < [llength $commands] && [dict size $pool_jobs] < $workers} {
            set channel [open |[lindex $commands $next] r]
            fconfigure $channel -blocking 0
            dict set pool_jobs $channel [dict create index $next started [clock milliseconds] output ""]
            fileevent $channel readable [list copump::gather $channel]
            incr next
        }
        if {[llength $pool_finished] == 0} {
            vwait ::copump::pool_finished
        }
        foreach job $pool_finished {
            lset results [dict get $job index] [dict remove $job index started]
            incr count
        }
        set pool_finished {}
    }
    return $results
}

proc copump::gather {channel} {
    variable pool_jobs
    variable pool_finished
    dict with pool_jobs $channel {
        append output [read $channel]
    }
    if {![eof $channel]} {
        return
    }
    set job [dict get $pool_jobs $channel]
    dict unset pool_jobs $channel
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    set ending ""
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set ending "exit status [lindex $code 2]"}
            CHILDKILLED {set ending "killed by [lindex $code 2]"}
            default {set ending $message}
        }
    }
    lappend pool_finished [dict merge $job [dict create status $status ending $ending \
        seconds [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]]]
}

# the other tool files only define procs and register subcommands, so any order works
apply {{directory} {
    foreach path [lsort [glob -nocomplain -directory $directory *.tcl]] {
        if {[file tail $path] ni {pkgIndex.tcl copump.tcl}} {
            uplevel #0 [list source $path]
        }
    }
}} [file dirname [file normalize [info script]]]
