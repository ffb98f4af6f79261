lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require copump

# devices as the leaf draws them, in fingers of 2.5 um
set devices {
    nfet_01v8_lvt {w 10e-6 l 0.15e-6 fingers 4}
    nfet_03v3_nvt {w 10e-6 l 0.5e-6 fingers 4}
}

lassign $argv folder limits
set status [catch {
    foreach corner [copump::limits::corners $limits] {
        dict for {device size} $devices {
            set name [dict get $corner name]
            set start [clock milliseconds]
            exec tclsh bin/copump characterise -device $device -process [dict get $corner process] \
                -temp [format %g [dict get $corner temp]] -w [dict get $size w] -l [dict get $size l] \
                -fingers [dict get $size fingers] -dir build/characterise/${device}_$name \
                -out [file join $folder ${device}_$name.tcl] > /dev/null
            puts "${device}_$name [expr {([clock milliseconds] - $start) / 1000.0}] s"
        }
    }
} message]
if {$status} {
    puts stderr $message
    exit 1
}
