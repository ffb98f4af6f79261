set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench]
package require copump::engine
package require json

# the schematic chain behind the sens match, from 0 V against the engine's settled point
set corners {tt ss_cold ff_hot}
set duration 50e-6

set failures {}
set status [catch {
    set design [copump::engine::design_row sens]
    set netlist [list [file join $root cells copump_half.spice] [file join $root cells copump_n8.spice]]
    foreach corner $corners {
        set handle [copump::engine::start -dir [file join $root build cold_start $corner] -netlist $netlist \
            -nodes [copump::engine::chain_nodes [dict get $design n]] -device [dict get $design device] -corner $corner]
        set conditions [copump::engine::get $handle conditions]
        set pav [dict get $design pav_dbm]
        set output [exec [info nameofexecutable] [file join $root bin copump] solve -device [dict get $design device] \
            -corner $corner -pav $pav -rl [dict get $design rl] -n [dict get $design n] -w [dict get $design w] \
            -l [dict get $design l] -l1 [dict get $design l1] -c1 [dict get $design c1] \
            -q [dict get $conditions coil_q] -f [dict get $conditions f_rf] -rs [dict get $conditions rs_ohm] -json]
        set tool [json::json2dict $output]
        set point [dict create pav [expr {1e-3 * 10 ** ($pav / 10.0)}] rl [dict get $design rl] \
            l1 [dict get $design l1] c1 [dict get $design c1] rin [dict get $tool rin] cin [dict get $tool cin]]
        set begin [clock milliseconds]
        set settled [copump::engine::settle $handle $point [dict get $tool nodes]]
        set middle [clock milliseconds]
        set cold [copump::engine::cold $handle $point $duration]
        set end [clock milliseconds]
        set difference [expr {100 * abs([dict get $cold vo] - [dict get $settled vo]) / [dict get $settled vo]}]
        puts [format "%s: settled %d in %d steps, Vo %.5f V (%.1f s); from 0 V after %g us, Vo %.5f V (%.1f s); difference %.3f%%; Q %g, f %g Hz, Rs %g ohm, %g dBm into %g ohm, L1 %.4g nH, C1 %.4g fF" \
            $corner [dict get $settled settled] [dict get $settled steps] [dict get $settled vo] \
            [expr {($middle - $begin) / 1000.0}] [expr {$duration * 1e6}] [dict get $cold vo] \
            [expr {($end - $middle) / 1000.0}] $difference [dict get $conditions coil_q] [dict get $conditions f_rf] \
            [dict get $conditions rs_ohm] $pav [dict get $design rl] [expr {[dict get $design l1] * 1e9}] \
            [expr {[dict get $design c1] * 1e15}]]
        puts "cold_start_${corner}_pct = [format %.4g $difference]"
        puts [format "cold_drift_%s_v = %.3g" $corner [lindex [dict get $cold drifts] end]]
        if {![dict get $settled settled] || $difference > 0.5} {
            lappend failures $corner
        }
        copump::engine::stop $handle
    }
} message details]
if {$status} {
    puts stderr "cold start: $message"
    exit 1
}
if {[llength $failures]} {
    puts stderr "cold start: not settled or more than 0.5% from the settled Vo at [join $failures {, }]"
    exit 1
}
