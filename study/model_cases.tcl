# prints the model tables of doc/model.md: tclsh study/model_cases.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool]
package require copump

proc point {params device dbm rl n length} {
    set chain [copump::model::chain $params [dict create n $n w 10e-6 l $length rl $rl \
        pin [expr {1e-3 * 10 ** ($dbm / 10.0)}] form stage high derived]]
    return [copump::model::solve $chain]
}

proc vo_of {set} {
    return [expr {[dict get $set converged] ? [format %.3f [dict get $set vo]] : "-"}]
}

set powers {}
for {set dbm -20} {$dbm <= -5} {incr dbm} {
    lappend powers $dbm
}

# paper's cases
foreach {device length} {nfet_01v8_lvt 0.15e-6 nfet_03v3_nvt 0.5e-6} {
    set params [copump::params::read [file join $root device params ${device}_tt.tcl]]
    puts "### $device, tt, L = [format %g [expr {$length * 1e6}]] um\n"
    puts "| N | RL (kOhm) | Pav (dBm) | Va (V) | Vo (V) | regime | Rin (kOhm) | Cin (fF) | PCE (%) |"
    puts "|---|---|---|---|---|---|---|---|---|"
    foreach n {4 8 12} {
        foreach rl {3e5 1e6} {
            foreach dbm $powers {
                set result [point $params $device $dbm $rl $n $length]
                if {![dict get $result answer]} {
                    puts "| $n | [format %g [expr {$rl / 1e3}]] | $dbm | | | no answer | | | |"
                    continue
                }
                set regime [dict get $result regime]
                if {[dict get $result boundary]} {
                    append regime " (boundary)"
                }
                puts [format "| %d | %g | %d | %.3f | %.3f | %s | %.3g | %.1f | %.1f |" $n [expr {$rl / 1e3}] $dbm \
                    [dict get $result va] [dict get $result vo] $regime [expr {[dict get $result rin] / 1e3}] \
                    [expr {[dict get $result cin] * 1e15}] [expr {100 * [dict get $result pout] / (1e-3 * 10 ** ($dbm / 10.0))}]]
            }
        }
    }
    puts ""
}

# the two sets side by side, N = 8, lvt
set params [copump::params::read [file join $root device params nfet_01v8_lvt_tt.tcl]]
puts "### The two sets, nfet_01v8_lvt, N = 8\n"
puts "| RL (kOhm) | Pav (dBm) | peak overdrive (mV) | band | low-power Vo (V) | high-power Vo (V) | difference (%) |"
puts "|---|---|---|---|---|---|---|"
set largest 0.0
set where ""
foreach rl {3e5 1e6} {
    foreach dbm $powers {
        set result [point $params nfet_01v8_lvt $dbm $rl 8 0.15e-6]
        set low [dict get $result low]
        set high [dict get $result high]
        set difference ""
        if {[dict get $low converged] && [dict get $high converged]} {
            set value [expr {100 * abs([dict get $high vo] - [dict get $low vo]) / [dict get $low vo]}]
            set difference [format %.1f $value]
            if {![dict get $result boundary] && $value > $largest} {
                set largest $value
                set where "[format %g [expr {$rl / 1e3}]] kOhm at $dbm dBm"
            }
        }
        puts [format "| %g | %d | %.1f | %s | %s | %s | %s |" [expr {$rl / 1e3}] $dbm \
            [expr {1e3 * [dict get $result overdrive]}] [expr {[dict get $result boundary] ? "inside" : "outside"}] \
            [vo_of $low] [vo_of $high] $difference]
    }
}
puts ""
puts "Largest difference outside the band: [format %.1f $largest]% ($where)."
