set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool]
package require copump

lassign $argv path
set status [catch {
    set in [open $path]
    set table [dict create]
    foreach line [split [read $in] \n] {
        if {[string trim $line] ne "" && ![string match #* $line]} {
            dict set table {*}$line
        }
    }
    close $in

    set rows {}
    foreach name {sens pce} {
        set row [dict get $table $name]
        lappend rows [list $name [dict get $row pav_dbm] [format %g [expr {[dict get $row rl] / 1e3}]] \
            [format %.4g [expr {[dict get $row l1] * 1e9}]] [format %.4g [expr {[dict get $row c1] * 1e15}]] \
            [format %.3f [dict get $row vo]] [format %.1f [expr {[dict get $row pce] * 100}]]]
    }
    puts "the tool's answer for the schematic chain at tt behind the optimum L-section of $path"
    puts [copump::report::table {point {Pav dBm} {RL kohm} {L1 nH} {C1 fF} {Vo V} {PCE %}} $rows]
} message]
if {$status} {
    puts stderr "$path: $message"
    exit 1
}
