#!/usr/bin/env tclsh
# usage: tclsh match_design.tcl rin_ohm cin_farad pin_watt ?q? ?pav_dbm?

source [file join [file dirname [info script]] lsection.tcl]

lassign $argv rin cin pin q pav_dbm
if {$q eq ""} {set q 50}
if {$pav_dbm eq ""} {set pav_dbm -14}

set w [expr {2*$pi*915e6}]
set rs 50.0

set l1 [lossy_l1 $w $rs $rin $cin $q]
lassign [network $w $rs $rin $cin $l1 $q] rz xz c1 drawn share
set pav [expr {1e-3*10**($pav_dbm/10.0)}]
set needed [expr {$pin/($drawn*$share)}]

puts [format "lossless L1 = %.2f nH" [expr {[lossless_l1 $w $rs $rin $cin]*1e9}]]
puts [format "lossy L1 = %.3f nH  R = %.3f Ohm  C1 = %.2f fF  Rz = %.2f Ohm" \
    [expr {$l1*1e9}] [expr {$w*$l1/$q}] [expr {$c1*1e15}] $rz]
puts [format "share into Rin %.4f, Pav for Pin = %.2f uW is %.2f dBm" \
    $share [expr {$pin*1e6}] [dbm $needed]]
puts [format "source amplitude at %.1f dBm = %.6f V" $pav_dbm [expr {2*sqrt(2*$rs*$pav)}]]
