set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool]
package require copump
source [file join $root bench agree.tcl]

namespace eval copump::study {
    variable root $::root
    variable powers {-20 -17.5 -15 -12.5 -10 -7.5 -5}
    variable loads {3e5 1e6}
    variable stages {4 8 12}
    variable width 10e-6
    # twice the benches' count, because chains near the junction breakdown settle slowly
    variable settle_steps 16
    # a point whose Vo error passes this is a miss
    variable miss_pct 15
    variable devices {
        nfet_01v8_lvt {short lvt l 0.15e-6 leaf copump_half extracted 1}
        nfet_03v3_nvt {short nvt l 0.5e-6 leaf copump_nvt_half extracted 0}
    }
    # record columns and the keys they are read into; numbers unless listed as words
    variable columns {
        "RL (kohm)" rl_kohm "Pav (dBm)" pav_dbm "L1 (nH)" l1 "C1 tuned (fF)" c1 settled settled regime regime
        "Va tool (V)" va_tool "Va sim (V)" va_sim "Vo tool (V)" vo_tool "Vo sim (V)" vo_sim
        "Rin tool (kohm)" rin_tool "Rin sim (kohm)" rin_sim "Cin tool (fF)" cin_tool "Cin sim (fF)" cin_sim
        "largest Vds (V)" vds "largest Vsb (V)" vsb "over rating tool" over_tool "over rating sim" over_sim
        "Vsb outside fit" vsb_outside "reverse outside table" reverse_outside note note
    }
    variable words {regime over_tool vsb_outside reverse_outside note}
    variable spec {
        {name -dir kind file default build/study help "run folder of the study, a folder a point"}
        {name -extracted kind file default build/signoff/rectifier/netlists help "folder of the extracted lvt chains that signoff's pex wrote"}
        {name -workers kind integer min 1 max 64 help "points run at once; default one a core"}
        {name -report kind flag help "read the points' records of an earlier run and write the tables, running nothing"}
        {name -plot kind file help "folder for the plot data; default DIR/plot"}
    }
}

# the six chains; a chain netlist that is missing ends the study
proc copump::study::cases {extracted} {
    variable root
    variable devices
    variable stages
    set cases {}
    dict for {device settings} $devices {
        foreach n $stages {
            set leaf [dict get $settings leaf]
            set cell [regsub {half$} $leaf n$n]
            if {[dict get $settings extracted]} {
                set netlist [list [file join $extracted $cell.spice]]
                set parasitics yes
            } else {
                set netlist [list [file join $root cells $leaf.spice] [file join $root cells $cell.spice]]
                set parasitics no
            }
            foreach file $netlist {
                if {![file readable $file]} {
                    copump::fail "no chain netlist $file; the lvt chains come from signoff's pex (make study runs it), the nvt chains from make netlists"
                }
            }
            lappend cases [dict create device $device short [dict get $settings short] n $n cell $cell \
                netlist $netlist parasitics $parasitics l [dict get $settings l] \
                params [file join $root device params ${device}_tt.tcl]]
        }
    }
    return $cases
}

proc copump::study::case_name {case} {
    return "[dict get $case short]_n[dict get $case n]"
}

# every point with its own folder; the largest chains first, because they take longest
proc copump::study::points {cases dir} {
    variable powers
    variable loads
    set points {}
    foreach case [lsort -decreasing -command {apply {{a b} {expr {[dict get $a n] - [dict get $b n]}}}} $cases] {
        foreach rl $loads {
            foreach pav $powers {
                set name [format "%s_%gk_%s" [case_name $case] [expr {$rl / 1e3}] [string map {- m} $pav]]
                lappend points [dict create case $case name $name rl $rl pav $pav dir [file join $dir $name]]
            }
        }
    }
    return $points
}

proc copump::study::command {point} {
    variable root
    variable width
    variable settle_steps
    set case [dict get $point case]
    return [list [info nameofexecutable] [file join $root bench agree.tcl] -dir [dict get $point dir] \
        -params [dict get $case params] -device [dict get $case device] -n [dict get $case n] -w $width \
        -l [dict get $case l] -cell [dict get $case cell] -netlist [dict get $case netlist] \
        -parasitics [dict get $case parasitics] -pav [dict get $point pav] -rl [dict get $point rl] -recheck no \
        -settle-steps $settle_steps]
}

# every point in its own process, at most one a worker; each writes bench.txt and points.md in its folder
proc copump::study::run_points {points workers} {
    variable running [dict create]
    variable texts [dict create]
    variable done 0
    set started [clock milliseconds]
    set next 0
    while {$done < [llength $points]} {
        while {$next < [llength $points] && [dict size $running] < $workers} {
            set point [lindex $points $next]
            file delete -force [dict get $point dir]
            file mkdir [dict get $point dir]
            set channel [open |[list {*}[command $point] < /dev/null 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list copump::study::collect $channel $point $started]
            dict set running $channel $point
            dict set texts $channel ""
            incr next
        }
        vwait copump::study::done
    }
}

proc copump::study::collect {channel point started} {
    variable running
    variable texts
    variable done
    dict append texts $channel [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    set out [open [file join [dict get $point dir] bench.txt] w]
    puts -nonewline $out [dict get $texts $channel]
    close $out
    dict unset running $channel
    dict unset texts $channel
    puts [format "%s %s, %d s after the start" [dict get $point name] [expr {$failed ? "failed" : "ended"}] \
        [expr {([clock milliseconds] - $started) / 1000}]]
    flush stdout
    incr done
}

proc copump::study::cells {line} {
    set line [string trim $line]
    if {![string match |*| $line]} {
        error "not a table row"
    }
    return [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
}

# the figures of one point from the agree bench's points.md in its folder; a record that is missing or
# garbled is an error naming what is wrong
proc copump::study::record {point} {
    variable columns
    variable words
    set path [file join [dict get $point dir] points.md]
    if {![file readable $path]} {
        error "no record $path"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    if {[llength $lines] != 3} {
        error "$path holds [llength $lines] lines, not a head, a rule and one point"
    }
    if {[catch {cells [lindex $lines 0]} head] || [catch {cells [lindex $lines 2]} row]} {
        error "$path is not a table"
    }
    if {[llength $head] != [llength $row]} {
        error "$path has [llength $head] columns in its head and [llength $row] in its point"
    }
    set figures [dict create]
    foreach {column key} $columns {
        set index [lsearch -exact $head $column]
        if {$index < 0} {
            error "$path has no column '$column'"
        }
        set value [lindex $row $index]
        if {$key in $words} {
            dict set figures $key $value
            continue
        }
        if {$value eq "-"} {
            dict set figures $key ""
        } elseif {[string is double -strict $value] && $value == $value} {
            dict set figures $key $value
        } else {
            error "$path: $column '$value' is not a number"
        }
    }
    if {[dict get $figures rl_kohm] eq "" || [dict get $figures pav_dbm] eq ""
            || abs([dict get $figures rl_kohm] * 1e3 - [dict get $point rl]) > 1e-6 * [dict get $point rl]
            || abs([dict get $figures pav_dbm] - [dict get $point pav]) > 1e-9} {
        error "$path holds [dict get $figures pav_dbm] dBm into [dict get $figures rl_kohm] kohm, not the point's"
    }
    if {[dict get $figures settled] ni {0 1}} {
        error "$path: settled '[dict get $figures settled]' is not 0 or 1"
    }
    return $figures
}

# errors of one point and whether it is a miss; a point the tool did not answer is a 100% error
proc copump::study::compare {point figures} {
    variable miss_pct
    set row [dict merge $point $figures]
    foreach key {vo va rin cin} {
        dict set row ${key}_error_pct [copump::agree::error_pct [dict get $row ${key}_tool] [dict get $row ${key}_sim]]
    }
    set pav_w [expr {1e-3 * 10 ** ([dict get $row pav] / 10.0)}]
    foreach side {tool sim} {
        set vo [dict get $row vo_$side]
        dict set row pce_$side [expr {$vo eq "" ? "" : 100.0 * $vo * $vo / [dict get $row rl] / $pav_w}]
    }
    set reasons {}
    if {[dict get $row vo_tool] eq ""} {
        lappend reasons "no answer from the tool"
    }
    if {![dict get $row settled]} {
        lappend reasons "not settled, last figures"
    }
    if {[dict get $row vo_error_pct] > $miss_pct} {
        lappend reasons [format "Vo error %.1f%%" [dict get $row vo_error_pct]]
    }
    dict set row miss [join $reasons ", "]
    return $row
}

# a point whose record failed: no figures, a miss with the reason
proc copump::study::failed {point message} {
    return [dict merge $point [dict create failed 1 miss "no record: $message"]]
}

proc copump::study::gather {points} {
    set rows {}
    foreach point $points {
        if {[catch {record $point} figures]} {
            puts stderr "study: point [dict get $point name] failed: $figures"
            lappend rows [failed $point $figures]
        } else {
            lappend rows [compare $point $figures]
        }
    }
    return $rows
}

# the largest of one error over the rows that have figures, and the point that holds it
proc copump::study::largest {rows key} {
    set measured [lmap row $rows {expr {[dict exists $row failed] ? [continue] : $row}}]
    if {[llength $measured] == 0} {
        return {}
    }
    return [copump::agree::worst $measured $key]
}

proc copump::study::value {row key format} {
    return [copump::agree::format_value [expr {[dict exists $row $key] ? [dict get $row $key] : ""}] $format]
}

proc copump::study::point_label {row} {
    return [format "%g dBm into %s" [dict get $row pav] \
        [expr {[dict get $row rl] >= 1e6 ? "[format %g [expr {[dict get $row rl] / 1e6}]] Mohm" : "[format %g [expr {[dict get $row rl] / 1e3}]] kohm"}]]
}

# devices of the tool's answer whose source level lies outside the fitted body range, and whose
# reverse voltage passes the characterised reverse table
proc copump::study::outside {row} {
    set parts {}
    foreach {key words} {vsb_outside "Vsb" reverse_outside "reverse"} {
        set count [dict get $row $key]
        if {[string is integer -strict $count] && $count > 0} {
            lappend parts "$count $words"
        }
    }
    return [join $parts ", "]
}

proc copump::study::case_table {rows} {
    set lines [list \
        "| RL (kohm) | Pav (dBm) | L1 (nH) | C1 (fF) | regime | settled | Va tool (V) | Va sim (V) | Vo tool (V) | Vo sim (V) | Vo error (%) | Rin tool (kohm) | Rin sim (kohm) | Cin tool (fF) | Cin sim (fF) | PCE tool (%) | PCE sim (%) | largest Vds (V) | largest Vsb (V) | over rating | outside the fit | miss |" \
        "|[string repeat ---| 22]"]
    foreach row $rows {
        if {[dict exists $row failed]} {
            lappend lines [format "| %g | %g |[string repeat " - |" 19] %s |" [expr {[dict get $row rl] / 1e3}] \
                [dict get $row pav] [dict get $row miss]]
            continue
        }
        lappend lines [format "| %g | %g | %s | %s | %s | %s | %s | %s | %s | %s | %.2f | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" \
            [expr {[dict get $row rl] / 1e3}] [dict get $row pav] [value $row l1 %.2f] [value $row c1 %.1f] \
            [dict get $row regime] [dict get $row settled] [value $row va_tool %.4f] [value $row va_sim %.4f] \
            [value $row vo_tool %.4f] [value $row vo_sim %.4f] [dict get $row vo_error_pct] \
            [value $row rin_tool %.2f] [value $row rin_sim %.2f] [value $row cin_tool %.1f] [value $row cin_sim %.1f] \
            [value $row pce_tool %.2f] [value $row pce_sim %.2f] [value $row vds %.3f] [value $row vsb %.3f] \
            [value $row over_sim %d] [outside $row] [dict get $row miss]]
    }
    return [join $lines \n]
}

proc copump::study::summary_table {groups run} {
    set lines [list "| device | N | largest Vo error (%) | largest Va error (%) | largest Rin error (%) | largest Cin error (%) | misses | run |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach {name rows} $groups {
        set case [dict get [lindex $rows 0] case]
        set cells {}
        foreach key {vo va rin cin} {
            set found [largest $rows ${key}_error_pct]
            if {$found eq ""} {
                lappend cells -
                continue
            }
            lassign $found error where
            foreach row $rows {
                if {[dict get $row name] eq $where} {
                    lappend cells [format "%.2f at %s" $error [point_label $row]]
                }
            }
        }
        set misses [lmap row $rows {expr {[dict get $row miss] eq "" ? [continue] : "[point_label $row] ([dict get $row miss])"}}]
        lappend lines [format "| %s | %d | %s | %s | %s | %s | %s | %s |" [dict get $case device] [dict get $case n] \
            {*}$cells [expr {[llength $misses] ? [join $misses "; "] : "none"}] $run]
    }
    return [join $lines \n]
}

# Vo against available power, a file for each chain and load, for study/vo.gp
proc copump::study::plot_data {groups folder} {
    file mkdir $folder
    foreach {name rows} $groups {
        foreach rl [lsort -unique -real [lmap row $rows {dict get $row rl}]] {
            set out [open [file join $folder [format "%s_%gk.dat" $name [expr {$rl / 1e3}]]] w]
            puts $out "# pav_dbm vo_tool_v vo_sim_v"
            foreach row $rows {
                if {[dict get $row rl] == $rl && ![dict exists $row failed]} {
                    puts $out [format "%g %s %s" [dict get $row pav] [value $row vo_tool %.6g] [value $row vo_sim %.6g]]
                }
            }
            close $out
        }
    }
}

proc copump::study::run_name {} {
    variable root
    set commit unknown
    catch {
        set commit [exec git -C $root rev-parse --short HEAD]
        if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
            append commit " with changes"
        }
    }
    return "make study, commit $commit, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
}

proc copump::study::main {argv} {
    variable spec
    set options [copump::options::parse $spec $argv]
    set dir [dict get $options dir]
    set cases [cases [dict get $options extracted]]
    set points [points $cases $dir]
    if {[dict get $options report] && ![file isdirectory $dir]} {
        copump::fail "no run folder $dir to report on; run the study first"
    }
    if {![dict get $options report]} {
        set workers [expr {[dict exists $options workers] ? [dict get $options workers] : [copump::workers]}]
        puts "study: [llength $points] points, $workers at once, in $dir"
        set begin [clock milliseconds]
        run_points $points $workers
        puts [format "study: points run in %.0f s" [expr {([clock milliseconds] - $begin) / 1000.0}]]
    }

    set rows [gather $points]
    set groups [dict create]
    foreach case $cases {
        dict set groups [case_name $case] {}
    }
    foreach row $rows {
        dict lappend groups [case_name [dict get $row case]] $row
    }
    set run [run_name]
    set text [list "generated by study/paper_cases.tcl ($run)" "" "## Summary" "" [summary_table $groups $run]]
    foreach {name group} $groups {
        set case [dict get [lindex $group 0] case]
        lappend text "" "## [dict get $case device], N = [dict get $case n]" "" [case_table $group]
    }
    set out [open [file join $dir tables.md] w]
    puts $out [join $text \n]
    close $out
    plot_data $groups [expr {[dict exists $options plot] ? [dict get $options plot] : [file join $dir plot]}]
    puts [summary_table $groups $run]
    set misses [llength [lmap row $rows {expr {[dict get $row miss] eq "" ? [continue] : 1}}]]
    puts "study: [llength $rows] points, $misses misses; tables in [file join $dir tables.md]"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set status [catch {copump::study::main $argv} message details]
    if {$status} {
        puts stderr "study: $message"
        if {[lrange [dict get $details -errorcode] 0 1] ni {{COPUMP FAIL} {COPUMP USAGE}}} {
            puts stderr [dict get $details -errorinfo]
        }
        exit 1
    }
}
