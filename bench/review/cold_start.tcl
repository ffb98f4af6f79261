#!/usr/bin/env tclsh
# usage: tclsh cold_start.tcl case    (a, b or c)

set here [file normalize [file dirname [info script]]]
set work /tmp/copump_review
file mkdir $work
set ::env(OMP_NUM_THREADS) 1

# match and drive for each case, seeds are node means of chain_ideal.sp
set high ".param seeded=1 s1=0.4853 s2=0.8220 s3=1.2076 s4=1.5123 s5=1.8495 s6=2.1362 s7=2.4447 so=2.7265"
set low ".param seeded=1 s1=0.2195 s2=0.3279 s3=0.4968 s4=0.5846 s5=0.7241 s6=0.7977 s7=0.9168 so=0.9836"
set cases [dict create \
    a [list params ".param vsource=0.126191 l1=147.504n rloss=16.960 c1=164.48f" seeds $high] \
    b [list params ".param vsource=0.126191 l1=126.903n rloss=14.592 c1=203.17f" seeds $high] \
    c [list params ".param vsource=0.068003 l1=147.504n rloss=16.960 c1=164.48f" seeds $low]]

set case [lindex $argv 0]
if {![dict exists $cases $case]} {
    puts stderr "unknown case '$case', expected one of [dict keys $cases]"
    exit 1
}
set params [dict get $cases $case params]
set seeds [dict get $cases $case seeds]

set channel [open [file join $here chain_matched.sp]]
set deck [read $channel]
close $channel
regsub -line {^\.param vsource=.*$} $deck $params deck
regsub -line {^\.param seeded=.*$} $deck $seeds deck
regsub -line {^\.include chain\.inc$} $deck ".include [file join $here chain.inc]" deck

set path [file join $work cold_start_$case.sp]
set channel [open $path w]
puts -nonewline $channel $deck
close $channel

# run from this folder so that .spiceinit sets ngbehavior=hsa
cd $here
set begin [clock milliseconds]
set status [catch {exec ngspice -b $path > [file join $work cold_start_$case.log] 2>@1}]
set seconds [expr {([clock milliseconds] - $begin)/1000.0}]

set channel [open [file join $work cold_start_$case.log]]
set log [read $channel]
close $channel
if {$status || [regexp -line {^Error} $log]} {
    puts stderr "ngspice failed, see [file join $work cold_start_$case.log]"
    exit 1
}

puts "case $case, run time [format %.0f $seconds] s for both starts"
foreach line [split $log \n] {
    if {[regexp {^(seeded|t_end|vo_\w+|drawn|into_\w+|va_rf) = (\S+)$} $line -> name value]} {
        puts [format "%-8s %s" $name $value]
    }
}
