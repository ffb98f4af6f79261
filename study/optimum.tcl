set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool]
package require copump
package require json

namespace eval copump::optimum {
    variable root $::root
    variable pav -15
    variable rl 1e6
    variable devices {nfet_01v8_lvt 0.15e-6 nfet_03v3_nvt 0.5e-6}
    # the tables of doc/trends.md, widths in um
    variable stages {2 4 6 8 10 12}
    variable widths {1 2.5 5 10 20}
    variable coils {10 20 50 100}
    variable spec {
        {name -out kind file help "file that takes a copy of the table"}
        {name -workers kind integer min 1 max 64 help "commands run at once; default one a core, and one for times that the load does not bend"}
    }
}

# every point of the three tables once, with the locked coil Q in the N and W tables
proc copump::optimum::points {coil_q} {
    variable devices
    variable stages
    variable widths
    variable coils
    set points {}
    set seen {}
    foreach {device length} $devices {
        set rows {}
        foreach n $stages {
            lappend rows [list $n 10 $coil_q]
        }
        foreach width $widths {
            lappend rows [list 4 $width $coil_q]
        }
        foreach q $coils {
            lappend rows [list 4 10 $q]
        }
        foreach row $rows {
            lassign $row n width q
            set key [format "%s %d %g %g" $device $n $width $q]
            if {$key in $seen} {
                continue
            }
            lappend seen $key
            lappend points [dict create device $device l $length n $n w $width q $q]
        }
    }
    return $points
}

proc copump::optimum::command {point method} {
    variable pav
    variable rl
    return [list match -device [dict get $point device] \
        -corner tt -pav $pav -rl $rl -n [dict get $point n] -w [expr {[dict get $point w] * 1e-6}] \
        -l [dict get $point l] -q [dict get $point q] -optimum $method -json]
}

proc copump::optimum::label {point} {
    return [format "%s, N %d, W %g um, Q %g" [dict get $point device] [dict get $point n] [dict get $point w] \
        [dict get $point q]]
}

# a worker that runs one match in its own tclsh, after the package has loaded, and prints its output
# and then its exit status, the time of the whole command and of the optimum alone, in microseconds
proc copump::optimum::timed {command} {
    variable root
    return [string cat [list lappend auto_path [file join $root tool]] \n [list set command $command] \n {
        package require copump
        set optimum 0
        foreach name {iterated optimum} {
            rename copump::match::$name copump::match::${name}_untimed
            proc copump::match::$name {args} [string map [list NAME $name] {
                set begin [clock microseconds]
                set result [copump::match::NAME_untimed {*}$args]
                set ::optimum [expr {$::optimum + [clock microseconds] - $begin}]
                return $result
            }]
        }
        set begin [clock microseconds]
        set status [copump::main $command]
        puts [list $status [expr {[clock microseconds] - $begin}] $optimum]
    }]
}

proc copump::optimum::first_line {text} {
    set line [lindex [split [string trim $text] \n] 0]
    return [expr {$line eq "" ? "no output" : $line}]
}

# the optimum of one command from its status, times in microseconds and output, or its first error line
proc copump::optimum::answer {status elapsed optimum output} {
    set answer [dict create time [expr {$elapsed / 1e6}] optimum [expr {$optimum / 1e6}]]
    if {$status} {
        dict set answer failed [first_line $output]
        return $answer
    }
    if {[catch {
        set record [json::json2dict $output]
        foreach key {l1 c1} {
            if {![string is double -strict [dict get $record $key]]} {
                error "$key is not a number"
            }
            dict set answer $key [dict get $record $key]
        }
        if {[dict exists $record solves]} {
            dict set answer solves [dict get $record solves]
        }
    }]} {
        dict set answer failed "no optimum in the JSON: [first_line $output]"
    }
    return $answer
}

# every job in a worker of its own, at most workers at once, and the answers in job order
proc copump::optimum::run {jobs workers} {
    set commands [lmap job $jobs {list [info nameofexecutable] << [timed [dict get $job command]] 2>@1}]
    return [lmap job $jobs result [copump::pool $commands $workers] {
        set text [dict get $result output]
        set lines [split [string trim $text] \n]
        set output [join [lrange $lines 0 end-1] \n]
        if {[dict get $result status] || [catch {lassign [lindex $lines end] status elapsed optimum}]
                || ![string is integer -strict $elapsed] || ![string is integer -strict $optimum]} {
            set answer [dict create time 0.0 optimum 0.0 failed "worker: [first_line $text]"]
        } else {
            set answer [answer $status $elapsed $optimum $output]
        }
        puts stderr [format "optimum: %s, %s %s in %.1f s" [label [dict get $job point]] [dict get $job method] \
            [expr {[dict exists $answer failed] ? "failed" : "ended"}] [dict get $answer time]]
        set answer
    }]
}

# a point's row with the iterated optimum's differences from the trials, or why it has none
proc copump::optimum::compare {point iterated trials} {
    set row [dict merge $point [dict create iterated $iterated trials $trials]]
    set failures {}
    foreach method {iterated trials} answer [list $iterated $trials] {
        if {[dict exists $answer failed]} {
            lappend failures "$method: [dict get $answer failed]"
        }
    }
    if {[llength $failures]} {
        dict set row failed [join $failures " / "]
        return $row
    }
    foreach key {l1 c1} {
        dict set row ${key}_pct [expr {100.0 * ([dict get $iterated $key] / [dict get $trials $key] - 1)}]
    }
    return $row
}

proc copump::optimum::failures {rows} {
    return [llength [lmap row $rows {expr {[dict exists $row failed] ? 1 : [continue]}}]]
}

# the largest magnitude of a difference over the rows that have one, and its point
proc copump::optimum::largest {rows key} {
    set found {}
    foreach row $rows {
        if {[dict exists $row failed]} {
            continue
        }
        set value [expr {abs([dict get $row $key])}]
        if {$found eq "" || $value > [lindex $found 0]} {
            set found [list $value [label $row]]
        }
    }
    return $found
}

proc copump::optimum::solves_given {rows} {
    foreach row $rows {
        if {[dict exists $row iterated solves]} {
            return 1
        }
    }
    return 0
}

proc copump::optimum::line {row solves} {
    set cells [list [dict get $row device] [dict get $row n] [format %g [dict get $row w]] [format %g [dict get $row q]]]
    if {[dict exists $row failed]} {
        lappend cells [string map {| /} [dict get $row failed]] {*}[lrepeat [expr {$solves ? 6 : 5}] ""]
    } else {
        set iterated [dict get $row iterated]
        set trials [dict get $row trials]
        lappend cells [format %.3f [expr {[dict get $iterated l1] * 1e9}]] [format %.3f [expr {[dict get $trials l1] * 1e9}]] \
            [format %.4f [dict get $row l1_pct]] [format %.2f [expr {[dict get $iterated c1] * 1e15}]] \
            [format %.2f [expr {[dict get $trials c1] * 1e15}]] [format %.4f [dict get $row c1_pct]]
        if {$solves} {
            lappend cells [expr {[dict exists $iterated solves] ? [dict get $iterated solves] : ""}]
        }
    }
    foreach key {optimum time} {
        lappend cells [format %.3f [dict get $row iterated $key]] [format %.3f [dict get $row trials $key]]
    }
    return "| [join $cells " | "] |"
}

proc copump::optimum::table {rows} {
    set solves [solves_given $rows]
    set head {device N "W (um)" Q "iterated L1 (nH)" "trials L1 (nH)" "L1 difference (%)" "iterated C1 (fF)"
        "trials C1 (fF)" "C1 difference (%)"}
    if {$solves} {
        lappend head "iterated solves"
    }
    lappend head "iterated optimum (s)" "trials optimum (s)" "iterated command (s)" "trials command (s)"
    set lines [list "| [join $head " | "] |" "|[string repeat ---| [llength $head]]"]
    foreach row $rows {
        lappend lines [line $row $solves]
    }
    return [join $lines \n]
}

proc copump::optimum::summary {rows} {
    set parts {}
    foreach {key name} {l1_pct L1 c1_pct C1} {
        set found [largest $rows $key]
        if {$found eq ""} {
            lappend parts "no $name difference was found"
        } else {
            lappend parts [format "the largest |%s difference| is %.4f%% (%s)" $name {*}$found]
        }
    }
    set sentence "[string totitle [join $parts " and "] 0 0]."
    foreach key {optimum time} words {"optimum alone" "whole command"} {
        set iterated 0.0
        set trials 0.0
        set longest {}
        foreach row $rows {
            set time [dict get $row iterated $key]
            set iterated [expr {$iterated + $time}]
            set trials [expr {$trials + [dict get $row trials $key]}]
            if {$longest eq "" || $time > [lindex $longest 0]} {
                set longest [list $time [label $row]]
            }
        }
        append sentence [format " The times of the %s sum to %.2f s iterated and %.2f s trials, and the longest iterated one takes %.3f s (%s)." \
            $words $iterated $trials {*}$longest]
    }
    set failed [failures $rows]
    if {$failed} {
        append sentence " $failed of [llength $rows] points failed."
    }
    return $sentence
}

proc copump::optimum::main {argv} {
    variable root
    variable spec
    set options [copump::options::parse $spec $argv]
    set coil_q [copump::limits::condition coil_q tt [file join $root signoff rectifier.limits.toml]]
    set points [points $coil_q]

    # trials first, because they take longest
    set jobs {}
    foreach method {trials iterated} {
        foreach point $points {
            lappend jobs [dict create point $point method $method command [command $point $method]]
        }
    }
    set workers [expr {[dict exists $options workers] ? [dict get $options workers] : [copump::workers]}]
    puts stderr "optimum: [llength $points] points, [llength $jobs] commands, $workers at once"
    set answers [run $jobs $workers]

    set count [llength $points]
    set rows {}
    foreach point $points trials [lrange $answers 0 $count-1] iterated [lrange $answers $count end] {
        lappend rows [compare $point $iterated $trials]
    }
    set text "[table $rows]\n\n[summary $rows]"
    puts $text
    if {[dict exists $options out]} {
        file mkdir [file dirname [dict get $options out]]
        set out [open [dict get $options out] w]
        puts $out $text
        close $out
    }
    set failed [failures $rows]
    if {$failed} {
        copump::fail "$failed of [llength $rows] points failed"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set status [catch {copump::optimum::main $argv} message details]
    if {$status} {
        puts stderr "optimum: $message"
        if {[lrange [dict get $details -errorcode] 0 1] ni {{COPUMP FAIL} {COPUMP USAGE}}} {
            puts stderr [dict get $details -errorinfo]
        }
        exit 1
    }
}
