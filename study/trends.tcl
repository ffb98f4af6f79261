# prints the tables of doc/trends.md: tclsh study/trends.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool]
package require copump
package require json

set limits [file join $root signoff rectifier.limits.toml]
set coil_q [copump::limits::condition coil_q tt $limits]
set pav -15
set rl 1e6

# the paper's model values, lossless for N and W (Table I) and lossy for Q (Table II), 130 nm
set paper_n {2 {279 65} 4 {166 122} 8 {77 218}}
set paper_w {1 {243 119} 10 {166 122} 20 {124 124}}
set paper_q {10 {63 330} 20 {95 217} 50 {130 150} 100 {146 128}}

proc match {device length n width q} {
    set words [list -device $device -corner tt -pav $::pav -rl $::rl -n $n -w $width -l $length]
    if {$q ne ""} {
        lappend words -q $q
    }
    if {[catch {exec tclsh [file join $::root bin copump] match {*}$words -json 2>@1} output]} {
        return [dict create failed [lindex [split [string trim $output] \n] 0]]
    }
    return [json::json2dict $output]
}

proc pair {answer} {
    return [format "%.1f | %.0f" [expr {[dict get $answer l1] * 1e9}] [expr {[dict get $answer c1] * 1e15}]]
}

proc paper {table key} {
    if {![dict exists $table $key]} {
        return "| "
    }
    lassign [dict get $table $key] l1 c1
    return "$l1 | $c1"
}

proc row {label answer lossless paper} {
    if {[dict exists $answer failed]} {
        return "| $label | [dict get $answer failed] | | | | | | | | | |"
    }
    set vo [format %.3f [dict get $answer vo]]
    set pce [format %.1f [expr {100 * [dict get $answer pce]}]]
    return "| $label | [pair $lossless] | [pair [dict get $answer matched]] | [pair $answer] | $vo | $pce | $paper |"
}

set heading "lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |"
set rule "|---|---|---|---|---|---|---|---|---|---|---|"
foreach {device length} {nfet_01v8_lvt 0.15e-6 nfet_03v3_nvt 0.5e-6} {
    set micron [format %g [expr {$length * 1e6}]]
    puts "### $device against N, W = 10 um, L = $micron um, Q = [format %g $coil_q]\n"
    puts "| N | $heading"
    puts $rule
    foreach n {2 4 6 8 10 12} {
        set answer [match $device $length $n 10e-6 $coil_q]
        set lossless [expr {[dict exists $answer failed] ? {} : [dict get $answer lossless]}]
        puts [row $n $answer $lossless [paper $paper_n $n]]
    }
    puts ""
    puts "### $device against W, N = 4, L = $micron um, Q = [format %g $coil_q]\n"
    puts "| W (um) | $heading"
    puts $rule
    foreach width {1 2.5 5 10 20} {
        set answer [match $device $length 4 [expr {$width * 1e-6}] $coil_q]
        set lossless [expr {[dict exists $answer failed] ? {} : [dict get $answer lossless]}]
        puts [row $width $answer $lossless [paper $paper_w [format %g $width]]]
    }
    puts ""
    puts "### $device against Q, N = 4, W = 10 um, L = $micron um\n"
    puts "| Q | $heading"
    puts $rule
    foreach q {10 20 50 100} {
        set answer [match $device $length 4 10e-6 $q]
        set lossless [expr {[dict exists $answer failed] ? {} : [dict get $answer lossless]}]
        puts [row $q $answer $lossless [paper $paper_q $q]]
    }
    puts ""
}
