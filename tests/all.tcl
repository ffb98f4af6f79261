package require tcltest 2
namespace import tcltest::*

set testdir [file dirname [file normalize [info script]]]

# one file, or a pattern given with -file, runs in this process
if {[lsearch -exact $argv -file] >= 0} {
    configure -testdir $testdir -singleproc 1
    configure {*}$argv
    set passed 0
    set failed 0
    proc tcltest::cleanupTestsHook {} {
        variable numTests
        set ::passed $numTests(Passed)
        set ::failed $numTests(Failed)
    }
    runAllTests
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# every file in a child of its own, at most one a core, the long suites first
set long {agree.test engine.test match.test junction.test solve.test characterise.test law.test parasitics.test}
set files [lsort [glob -tails -directory $testdir *.test]]
set order [concat [lmap name $long {expr {$name in $files ? $name : [continue]}}] \
    [lmap name $files {expr {$name in $long ? [continue] : $name}}]]
lappend auto_path [file join [file dirname $testdir] tool]
package require copump
set workers [copump::workers]

set running [dict create]
set texts [dict create]
set statuses [dict create]
set done 0

# each file is printed whole as it ends
proc collect {channel name} {
    global running texts statuses done
    dict append texts $name [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    dict set statuses $name [catch {close $channel}]
    dict unset running $channel
    puts [format "== %s, ended %d s after the start" $name [expr {([clock milliseconds] - $::started) / 1000}]]
    puts [string trimright [dict get $texts $name]]
    flush stdout
    incr done
}

set started [clock milliseconds]
set next 0
while {$done < [llength $order]} {
    while {$next < [llength $order] && [dict size $running] < $workers} {
        set name [lindex $order $next]
        set channel [open |[list [info nameofexecutable] [info script] -file $name {*}$argv 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $name]
        dict set running $channel $name
        dict set texts $name ""
        incr next
    }
    vwait done
}

# counts from each child's last line; a child without them crashed
set passed 0
set failed 0
set broken {}
foreach name $order {
    set text [dict get $texts $name]
    if {[regexp {(\d+) passed, (\d+) failed\s*$} $text -> good bad]} {
        incr passed $good
        incr failed $bad
        if {[dict get $statuses $name] && $bad == 0} {
            lappend broken $name
        }
    } else {
        lappend broken $name
    }
}
if {[llength $broken]} {
    puts "ended without its counts, or with an error: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
