set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench]
package require copump::engine
package require json

namespace eval copump::held_check {
    variable root $::root
    variable spec {
        {name -dir kind file default build/held_check help "run folder"}
        {name -netlist kind file default build/signoff/rectifier/netlists/copump_n8.spice help "extracted chain that signoff's pex wrote"}
        {name -cell kind string default copump_n8 help "chain cell in the netlist"}
        {name -n kind integer default 8 min 2 max 24 help "devices of the chain"}
        {name -w kind number default 10e-6 unit m help "device width"}
        {name -corner kind string default tt help "corner of the tool's parameter file and of the limits"}
        {name -pav kind string help "available powers in dBm, a list; default the choice's sensitivity and 2 dB steps above it"}
    }
}

# the candidate's held sensitivity section and its sensitivity from copump choose
proc copump::held_check::choice {n w corner} {
    variable root
    set output [exec [info nameofexecutable] [file join $root bin copump] choose -device nfet_01v8_lvt \
        -n $n -w $w -record]
    set line [lsearch -inline [split $output \n] {choose-record *}]
    if {$line eq ""} {
        copump::fail "choose printed no record"
    }
    set record [lindex $line 1]
    if {[dict get $record refused] ne ""} {
        copump::fail "choose refused the candidate: [dict get $record refused]"
    }
    return [list [dict get $record sections sens] [dict get $record corners $corner sens_pin_dbm]]
}

proc copump::held_check::main {argv} {
    variable root
    variable spec
    set options [copump::options::parse $spec $argv]
    set netlist [file normalize [dict get $options netlist]]
    if {![file readable $netlist]} {
        copump::fail "no extracted chain $netlist; run signoff's pex first"
    }
    set n [dict get $options n]
    set w [dict get $options w]
    set corner [dict get $options corner]
    lassign [choice $n $w $corner] section pin
    lassign $section l1 c1
    set powers [expr {[dict exists $options pav] ? [dict get $options pav] : [list $pin [expr {$pin + 2}] [expr {$pin + 4}]]}]
    set limits [file join $root signoff rectifier.limits.toml]
    set q [copump::limits::condition coil_q $corner $limits]
    set rl [copump::limits::condition sens_rl $corner $limits]
    set handle [copump::engine::start -dir [dict get $options dir] -netlist [list $netlist] -cell [dict get $options cell] \
        -nodes [copump::engine::chain_nodes $n] -device nfet_01v8_lvt -corner $corner -limits $limits]
    puts [format "section: L1 %.5g nH, C1 %.5g fF, Q %g, RL %g ohm; the tool's sensitivity at %s: %.3f dBm" \
        [expr {$l1 * 1e9}] [expr {$c1 * 1e15}] $q $rl $corner $pin]
    puts "| available power (dBm) | tool Vo (V) | engine Vo (V) | tool against engine (%) | settled |"
    puts "|---|---|---|---|---|"
    foreach pav $powers {
        set tool [json::json2dict [exec [info nameofexecutable] [file join $root bin copump] solve -device nfet_01v8_lvt \
            -corner $corner -pav $pav -rl $rl -n $n -w $w -l 0.15e-6 -l1 $l1 -c1 $c1 -q $q \
            -leaf [file join $root design leaf_parasitics.tcl] -json]]
        set point [dict create pav [expr {1e-3 * 10 ** ($pav / 10.0)}] rl $rl l1 $l1 c1 $c1 \
            rin [dict get $tool rin] cin [dict get $tool cin]]
        set figures [copump::engine::settle $handle $point [dict get $tool nodes] 16]
        puts [format "| %.2f | %.4f | %.4f | %+.1f | %d |" $pav [dict get $tool vo] [dict get $figures vo] \
            [expr {100 * ([dict get $tool vo] / [dict get $figures vo] - 1)}] [dict get $figures settled]]
    }
    copump::engine::stop $handle
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set status [catch {copump::held_check::main $argv} message details]
    if {$status} {
        puts stderr "held-check: $message"
        if {[lrange [dict get $details -errorcode] 0 1] ni {{COPUMP FAIL} {COPUMP USAGE}}} {
            puts stderr [dict get $details -errorinfo]
        }
        exit 1
    }
}
