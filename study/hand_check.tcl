set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench]
package require copump::engine
source [file join $root tests section.tcl]

# 50 kohm parallel 40 fF behind L1 = 120 nH at -20 dBm, against the closed form of the same section
set r 50e3
set c 40e-15
set l1 120e-9
set pav 1e-5

set status [catch {
    set handle [copump::engine::start -dir [file join $root build hand_check] \
        -netlist [file join $root tests cases rc_load.spice] -cell rc_load \
        -header [file join $root tests cases plain_header.spice]]
    set conditions [copump::engine::get $handle conditions]
    lassign [lmap key {coil_q rs_ohm f_rf} {dict get $conditions $key}] q rs f
    set cancel [dict get [section::closed_form $r $c $l1 1.0 $q $rs $pav $f] cancel]
    puts [format "Q %g, f %g Hz, Rs %g ohm, L1 %g nH, Pav %g uW" $q $f $rs [expr {$l1 * 1e9}] [expr {$pav * 1e6}]]
    puts "| C1 (fF) | figure | engine | closed form | difference |"
    puts "|---|---|---|---|---|"
    foreach c1 [list $cancel 0.2e-12] {
        set hand [section::closed_form $r $c $l1 $c1 $q $rs $pav $f]
        set figures [copump::engine::settle $handle [dict create pav $pav rl 1e6 l1 $l1 c1 $c1] {0.0}]
        foreach {key unit scale} {p_rf uW 1e6 p_coil uW 1e6 rin kohm 1e-3 cin fF 1e15 reflection {} 1} {
            set engine [dict get $figures $key]
            set expected [dict get $hand $key]
            if {$key eq "reflection"} {
                set difference [format %+.4f [expr {$engine - $expected}]]
            } else {
                set difference [format %+.2f%% [expr {100 * ($engine - $expected) / $expected}]]
            }
            puts [format "| %.2f | %s | %.5g | %.5g | %s |" [expr {$c1 * 1e15}] [string trim "$key $unit"] \
                [expr {$engine * $scale}] [expr {$expected * $scale}] $difference]
        }
    }
    copump::engine::stop $handle
} message]
if {$status} {
    puts stderr "hand check: $message"
    exit 1
}
