lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require copump

# devices as the leaf draws them, in fingers of 2.5 um
set devices {
    nfet_01v8_lvt {w 10e-6 l 0.15e-6 fingers 4}
    nfet_03v3_nvt {w 10e-6 l 0.5e-6 fingers 4}
}

proc finish {channel} {
    global started
    lassign [dict get $started $channel] name start
    set output [read $channel]
    if {[catch {close $channel}]} {
        error "$name: [string trim $output]"
    }
    puts "$name done [expr {([clock milliseconds] - $start) / 1000.0}] s after it started"
    dict unset started $channel
}

lassign $argv folder limits
file mkdir $folder
set started [dict create]
set status [catch {
    set runs {}
    foreach corner [copump::limits::corners $limits] {
        dict for {device size} $devices {
            set name [dict get $corner name]
            lappend runs ${device}_$name [list tclsh bin/copump characterise -device $device \
                -process [dict get $corner process] -temp [format %g [dict get $corner temp]] \
                -w [dict get $size w] -l [dict get $size l] -fingers [dict get $size fingers] \
                -dir build/characterise/${device}_$name -out [file join $folder ${device}_$name.tcl]]
        }
    }
    # one worker a run, each in its own folder with one ngspice thread
    set limit [copump::workers]
    foreach {name command} $runs {
        if {[dict size $started] >= $limit} {
            finish [lindex [dict keys $started] 0]
        }
        set channel [open |[concat $command 2>@1] r]
        dict set started $channel [list $name [clock milliseconds]]
    }
    foreach channel [dict keys $started] {
        finish $channel
    }
} message]
if {$status} {
    puts stderr $message
    exit 1
}
