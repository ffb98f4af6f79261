#!/usr/bin/env tclsh
# usage: tclsh swept_optimum.tcl ?rin_ohm? ?cin_farad? ?q? ?low_nh? ?high_nh?

source [file join [file dirname [info script]] lsection.tcl]

lassign $argv rin cin q low high
if {$rin eq ""} {set rin 30e3}
if {$cin eq ""} {set cin 0.15e-12}
if {$q eq ""} {set q 50}
if {$low eq ""} {set low 60}
if {$high eq ""} {set high 130}

set w [expr {2*$pi*915e6}]
set rs 50.0

proc into_rin {l1} {
    global w rs rin cin q
    lassign [network $w $rs $rin $cin $l1 $q] rz xz c1 drawn share
    expr {$drawn*$share}
}

proc resistance {l1} {
    global w rs rin cin q
    lindex [network $w $rs $rin $cin $l1 $q] 0
}

# sweep
puts [format "%7s  %8s  %7s  %7s  %7s" "L1 nH" "Rz Ohm" "C1 fF" drawn "to Rin"]
for {set n $low} {$n <= $high} {incr n 5} {
    lassign [network $w $rs $rin $cin [expr {$n*1e-9}] $q] rz xz c1 drawn share
    puts [format "%7.1f  %8.2f  %7.1f  %7.4f  %7.4f" $n $rz [expr {$c1*1e15}] $drawn \
        [expr {$drawn*$share}]]
}
puts ""

# 50 Ohm match by bisection, Rz rises with L1 below resonance
set lo [expr {$low*1e-9}]
set hi [expr {$high*1e-9}]
for {set i 0} {$i < 100} {incr i} {
    set mid [expr {($lo + $hi)/2}]
    if {[resistance $mid] < $rs} {set lo $mid} else {set hi $mid}
}
set l1_match $mid

# largest power into Rin by golden section
set a [expr {$low*1e-9}]
set b [expr {$high*1e-9}]
set g [expr {(sqrt(5) - 1)/2}]
for {set i 0} {$i < 120} {incr i} {
    set c [expr {$b - $g*($b - $a)}]
    set d [expr {$a + $g*($b - $a)}]
    if {[into_rin $c] > [into_rin $d]} {set b $d} else {set a $c}
}
set l1_best [expr {($a + $b)/2}]

puts [format "lossless L1 %.2f nH, lossy match L1 %.2f nH" \
    [expr {[lossless_l1 $w $rs $rin $cin]*1e9}] [expr {[lossy_l1 $w $rs $rin $cin $q]*1e9}]]
foreach {label l1} [list "50 Ohm match" $l1_match "best into Rin" $l1_best] {
    lassign [network $w $rs $rin $cin $l1 $q] rz xz c1 drawn share
    puts [format "%-14s L1 = %6.2f nH  C1 = %6.1f fF  Rz = %6.2f Ohm  drawn %.4f  into Rin %.4f" \
        $label [expr {$l1*1e9}] [expr {$c1*1e15}] $rz $drawn [expr {$drawn*$share}]]
}
