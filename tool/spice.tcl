namespace eval copump::spice {
    variable error_pattern {(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|could not find a valid modelname|unknown subckt|no such command|unable to open|undefined parameter|too (few|many) parameters}
}

# the kit's model section for a process, as a .lib line
proc copump::spice::kit_models {process} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        copump::fail "PDK_ROOT is not set, so the kit's models cannot be found"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        copump::fail "no kit model library at $library"
    }
    return ".lib $library $process"
}

# start-up file for one thread and the kit's reading of nf, unless signoff has given one
proc copump::spice::init_dir {folder} {
    global env
    if {[info exists env(SPICE_USERINIT_DIR)] && [file exists [file join $env(SPICE_USERINIT_DIR) .spiceinit]]} {
        return $env(SPICE_USERINIT_DIR)
    }
    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $out
    return $folder
}

# runs one deck in batch in its own folder; returns the log text
proc copump::spice::run {deck} {
    global env
    variable error_pattern
    set folder [file dirname $deck]
    set saved [expr {[info exists env(SPICE_USERINIT_DIR)] ? $env(SPICE_USERINIT_DIR) : ""}]
    set env(SPICE_USERINIT_DIR) [file normalize [init_dir $folder]]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $deck] 2>@1} log options]
    cd $here
    if {$saved eq ""} {
        unset env(SPICE_USERINIT_DIR)
    } else {
        set env(SPICE_USERINIT_DIR) $saved
    }
    set logfile [file rootname $deck].log
    set out [open $logfile w]
    puts -nonewline $out $log
    close $out

    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            POSIX {
                copump::fail "ngspice did not start: [lindex $code end]"
            }
            CHILDSTATUS {
                copump::fail "ngspice exited with status [lindex $code 2]; see $logfile"
            }
            CHILDKILLED {
                copump::fail "ngspice was killed by [lindex $code 2]; see $logfile"
            }
            default {
                copump::fail "ngspice failed: [lindex [split $log \n] end]; see $logfile"
            }
        }
    }
    foreach line [split $log \n] {
        if {[regexp $error_pattern $line]} {
            copump::fail "ngspice: [string trim $line]; see $logfile"
        }
    }
    return $log
}

# the lines of a netlist with its + continuations joined to the line before
proc copump::spice::joined {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# reads a wrdata file written with wr_singlescale and wr_vecnames; rows start with the sweep
proc copump::spice::read_table {path names} {
    if {![file exists $path]} {
        copump::fail "ngspice wrote no [file tail $path]"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in

    set rows {}
    set number {^[-+]?[0-9]\.[0-9]+e[-+][0-9]+$}
    set count 0
    foreach line $lines {
        incr count
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        # appendwrite repeats the heading before every block
        if {[regexp {^[a-z]} [lindex $words 0]]} {
            if {[lrange $words 1 end] ne $names} {
                copump::fail "[file tail $path] line $count: columns '[lrange $words 1 end]', expected '$names'"
            }
            continue
        }
        if {[llength $words] != [llength $names] + 1} {
            copump::fail "[file tail $path] line $count: [llength $words] fields, expected [expr {[llength $names] + 1}]"
        }
        foreach word $words {
            if {![regexp $number $word]} {
                copump::fail "[file tail $path] line $count: '$word' is not a number"
            }
        }
        lappend rows [lmap word $words {expr {double($word)}}]
    }
    if {[llength $rows] == 0} {
        copump::fail "[file tail $path] holds no rows"
    }
    return $rows
}
