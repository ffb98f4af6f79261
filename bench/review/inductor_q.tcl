#!/usr/bin/env tclsh
# usage: tclsh inductor_q.tcl ?va_volt? ?pin_watt? ?cin_farad? ?l1_henry?

source [file join [file dirname [info script]] lsection.tcl]

lassign $argv va pin cin l1_fixed
if {$va eq ""} {set va 0.66}
if {$pin eq ""} {set pin 3.88e-6}
if {$cin eq ""} {set cin 0.15e-12}
if {$l1_fixed eq ""} {set l1_fixed 80e-9}

set w [expr {2*$pi*915e6}]
set rs 50.0
set rin [expr {$va*$va/(2*$pin)}]
set l1_lossless [lossless_l1 $w $rs $rin $cin]
set cin_fixed [expr {($rin/($w*$l1_fixed) - sqrt($rin/$rs - 1))/($w*$rin)}]

puts [format "Rin = %.1f kOhm at Va = %.3f V, Pin = %.2f uW" \
    [expr {$rin/1e3}] $va [expr {$pin*1e6}]]
puts [format "Cin = %.3f pF gives lossless L1 = %.1f nH (wL1 = %.0f Ohm)" \
    [expr {$cin*1e12}] [expr {$l1_lossless*1e9}] [expr {$w*$l1_lossless}]]
puts [format "L1 = %.1f nH (wL1 = %.0f Ohm) is the lossless match for Cin = %.3f pF" \
    [expr {$l1_fixed*1e9}] [expr {$w*$l1_fixed}] [expr {$cin_fixed*1e12}]]
puts ""

# perfect match assumed, so Pav = Pin (1 + Rin/Rp)
puts "available power for Pin, perfect match"
puts [format "%5s  %-28s  %-28s  %-28s" Q "L1 fixed" "L1 lossless" "L1 lossy match"]
foreach q {10 20 50 100} {
    set row [format "%5d" $q]
    foreach l1 [list $l1_fixed $l1_lossless [lossy_l1 $w $rs $rin $cin $q]] {
        set pav [expr {$pin*(1 + $rin/[parallel_loss $w $l1 $q])}]
        append row [format "  %6.1f nH %5.1f uW %5.1f dBm" \
            [expr {$l1*1e9}] [expr {$pav*1e6}] [dbm $pav]]
    }
    puts $row
}
puts ""

# exact network, C1 cancelling the reactance, best L1 for power into Rin
puts "available power for Pin, C1 retuned, best L1"
puts [format "%5s  %8s  %8s  %8s  %8s" Q "L1 nH" "drawn" "to Rin" "Pav dBm"]
foreach q {10 20 50 100} {
    set best {0 0 0}
    for {set i 1} {$i <= 20000} {incr i} {
        set l1 [expr {$i*0.05e-9}]
        lassign [network $w $rs $rin $cin $l1 $q] rz xz c1 drawn share
        if {$xz <= 0} break
        set fraction [expr {$drawn*$share}]
        if {$fraction > [lindex $best 2]} {set best [list $l1 $drawn $fraction]}
    }
    lassign $best l1 drawn fraction
    puts [format "%5d  %8.1f  %8.4f  %8.4f  %8.1f" $q [expr {$l1*1e9}] $drawn $fraction \
        [dbm [expr {$pin/$fraction}]]]
}
