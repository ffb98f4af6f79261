package require tcltest 2
namespace import tcltest::*

namespace eval study_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases study]
    variable scratch [file join $root build tests study]
}
source [file join $study_test::root study paper_cases.tcl]
source [file join $study_test::root study optimum.tcl]
source [file join $study_test::root study q_sweep.tcl]
file delete -force $study_test::scratch
file mkdir $study_test::scratch

# a point of the study whose folder is one of tests/cases/study
proc study_test::point {folder {pav -20} {rl 1e6}} {
    variable cases
    return [dict create name $folder case {device nfet_01v8_lvt short lvt n 4} rl $rl pav $pav \
        dir [file join $cases $folder]]
}

proc study_test::row {name vo_error} {
    return [dict create name $name vo_error_pct $vo_error]
}

proc study_test::script {args} {
    variable root
    set status [catch {exec tclsh [file join $root study paper_cases.tcl] {*}$args 2>@1} output]
    return [list $status [string trim [regsub {\n?child process exited abnormally$} $output ""]]]
}

test study-1.1 {the larger of two unequal errors is picked, larger last} -body {
    copump::study::largest [list [study_test::row a 3.0] [study_test::row b 7.5]] vo_error_pct
} -result {7.5 b}

test study-1.2 {the larger of two unequal errors is picked, larger first} -body {
    copump::study::largest [list [study_test::row b 7.5] [study_test::row a 3.0]] vo_error_pct
} -result {7.5 b}

test study-1.3 {a failed point has no figures and is left out of the largest} -body {
    copump::study::largest [list [dict create name c failed 1 miss "no record"] [study_test::row a 3.0]] vo_error_pct
} -result {3.0 a}

test study-2.1 {a settled point is read and compared} -body {
    set row [copump::study::compare [study_test::point good] [copump::study::record [study_test::point good]]]
    list [format %.3f [dict get $row vo_error_pct]] [format %.3f [dict get $row rin_error_pct]] \
        [format %.2f [dict get $row pce_sim]] [dict get $row miss]
} -result {2.190 4.685 5.88 {}}

test study-2.2 {a point the tool did not answer is a 100% error and a miss} -body {
    set row [copump::study::compare [study_test::point no_answer] [copump::study::record [study_test::point no_answer]]]
    list [dict get $row vo_error_pct] [dict get $row rin_error_pct] [dict get $row vo_sim] [dict get $row miss]
} -result {100.0 100.0 0.7671 {no answer from the tool, not settled, last figures, Vo error 100.0%}}

test study-2.3 {a point that did not settle is a miss with its last figures} -body {
    set row [copump::study::compare [study_test::point unsettled] [copump::study::record [study_test::point unsettled]]]
    list [format %.3f [dict get $row vo_error_pct]] [dict get $row vo_sim] [dict get $row note] [dict get $row miss]
} -result {2.190 0.7671 {not settled in 8 steps} {not settled, last figures}}

test study-2.4 {a Vo error just past 15% is a miss} -body {
    set figures [copump::study::record [study_test::point good]]
    dict set figures vo_sim 1.0
    dict set figures vo_tool 1.1501
    dict get [copump::study::compare [study_test::point good] $figures] miss
} -result {Vo error 15.0%}

test study-2.5 {a Vo error just under 15% is not a miss} -body {
    set figures [copump::study::record [study_test::point good]]
    dict set figures vo_sim 1.0
    dict set figures vo_tool 0.8501
    dict get [copump::study::compare [study_test::point good] $figures] miss
} -result {}

test study-3.1 {a garbled figure fails the point with a message} -body {
    copump::study::record [study_test::point garbled]
} -returnCodes error -match glob -result {*garbled/points.md: Vo sim (V) '0.76x1' is not a number}

test study-3.2 {a missing record fails the point with a message} -body {
    copump::study::record [study_test::point absent]
} -returnCodes error -match glob -result {no record */absent/points.md}

test study-3.3 {a row cut short fails the point with a message} -body {
    copump::study::record [study_test::point short_row]
} -returnCodes error -match glob -result {*short_row/points.md has 29 columns in its head and 19 in its point}

test study-3.4 {the record of another point fails the point} -body {
    copump::study::record [study_test::point other_point]
} -returnCodes error -match glob -result {*other_point/points.md holds -5 dBm into 1000 kohm, not the point's}

test study-3.5 {the study goes on past failed points, naming each} -body {
    set rows [copump::study::gather [list [study_test::point garbled] [study_test::point absent] [study_test::point good]]]
    list [llength $rows] [lmap row $rows {dict exists $row failed}] [dict get [lindex $rows 2] miss] \
        [string match "no record: *is not a number" [dict get [lindex $rows 0] miss]]
} -errorOutput "study: point garbled failed: *is not a number\nstudy: point absent failed: no record *\n" \
    -match glob -result {3 {1 1 0} {} 1}

test study-4.1 {a missing chain netlist ends the study with a message} -body {
    file mkdir [file join $study_test::scratch empty]
    study_test::script -extracted [file join $study_test::scratch empty] -dir [file join $study_test::scratch run]
} -match glob -result {1 {study: no chain netlist */empty/copump_n4.spice; *}}

test study-4.2 {nothing is run or written when a netlist is missing} -body {
    file exists [file join $study_test::scratch run]
} -result 0

test study-4.3 {a worker count that is not a number is refused} -body {
    study_test::script -workers 0x8 -dir [file join $study_test::scratch run]
} -match glob -result {1 *-workers*0x8*}

test study-4.4 {a report on a run folder that does not exist fails with a message} -body {
    set extracted [file join $study_test::scratch extracted]
    file mkdir $extracted
    foreach n {4 8 12} {
        close [open [file join $extracted copump_n$n.spice] w]
    }
    study_test::script -report -extracted $extracted -dir [file join $study_test::scratch none]
} -match glob -result {1 {study: no run folder */none to report on; run the study first}}

test study-4.5 {every point runs in its own folder, and a worker that fails leaves its point without a record} -body {
    set points {}
    foreach name {a b c} {
        lappend points [dict create name $name dir [file join $study_test::scratch pool $name]]
    }
    # each worker copies the good record into its folder; point b exits with an error first
    rename copump::study::command study_test::command
    proc copump::study::command {point} {
        set script [string map [list @dir [dict get $point dir] @good [file join $study_test::cases good points.md]] {
            if {[file tail {@dir}] eq "b"} { puts "b broke"; exit 1 }
            file copy {@good} [file join {@dir} points.md]
            puts "[file tail {@dir}] ran"
        }]
        return [list sh -c "echo '$script' | [info nameofexecutable]"]
    }
    set status [catch {copump::study::run_points $points 2} message]
    rename copump::study::command {}
    rename study_test::command copump::study::command
    list $status [lmap point $points {file exists [file join [dict get $point dir] points.md]}] \
        [lmap point $points {string trim [read [set in [open [file join [dict get $point dir] bench.txt]]]][close $in]}]
} -match glob -output {*} -result {0 {1 0 1} {{a ran} {b broke} {c ran}}}

test study-5.1 {the summary names a miss and the largest errors with their points} -body {
    set good [copump::study::compare [study_test::point good] [copump::study::record [study_test::point good]]]
    set unsettled [copump::study::compare [study_test::point unsettled -5] [dict replace \
        [copump::study::record [study_test::point unsettled]] pav -5 vo_tool 0.5]]
    dict set good case device nfet_01v8_lvt
    lindex [split [copump::study::summary_table [list lvt_n4 [list $good $unsettled]] "run x"] \n] 2
} -result {| nfet_01v8_lvt | 4 | 34.82 at -5 dBm into 1 Mohm | 1.42 at -20 dBm into 1 Mohm | 4.69 at -20 dBm into 1 Mohm | 1.24 at -20 dBm into 1 Mohm | -5 dBm into 1 Mohm (not settled, last figures, Vo error 34.8%) | run x |}

test study-6.1 {the plot script draws a png from the study's data files} -body {
    set data [file join $study_test::scratch plot]
    file mkdir $data
    foreach n {4 8 12} {
        foreach load {300k 1000k} {
            set out [open [file join $data lvt_n${n}_$load.dat] w]
            puts $out "# pav_dbm vo_tool_v vo_sim_v\n-20 0.5 0.49\n-10 2.0 2.1\n-5 5.0 4.9"
            close $out
        }
    }
    set png [file join $study_test::scratch vo.png]
    exec gnuplot -e "data='$data'; chain='lvt'; title='nfet_01v8_lvt'; out='$png'" \
        [file join $study_test::root study vo.gp] 2>@1
    set in [open $png rb]
    set magic [read $in 4]
    close $in
    list [string range $magic 1 3] [expr {[file size $png] > 1000}]
} -result {PNG 1}

proc study_test::optimum_row {n l1_pct} {
    return [dict create device nfet_01v8_lvt n $n w 10 q 50 l1_pct $l1_pct]
}

test study-7.1 {the larger of two unequal differences is picked by size, in both orders} -body {
    list [copump::optimum::largest [list [study_test::optimum_row 2 3.0] [study_test::optimum_row 4 -7.5]] l1_pct] \
        [copump::optimum::largest [list [study_test::optimum_row 4 -7.5] [study_test::optimum_row 2 3.0]] l1_pct]
} -result {{7.5 {nfet_01v8_lvt, N 4, W 10 um, Q 50}} {7.5 {nfet_01v8_lvt, N 4, W 10 um, Q 50}}}

test study-7.2 {the differences come from the two commands' JSON} -body {
    set row [copump::optimum::compare [study_test::optimum_row 4 {}] \
        [copump::optimum::answer 0 250000 150000 {{"l1": 2.02e-7, "c1": 0.99e-13}}] \
        [copump::optimum::answer 0 9000000 8800000 {{"l1": 2.0e-7, "c1": 1.0e-13}}]]
    list [format %.3f [dict get $row l1_pct]] [format %.3f [dict get $row c1_pct]] [copump::optimum::failures [list $row]]
} -result {1.000 -1.000 0}

test study-7.3 {a failed command's row holds its first error line and counts as a failure} -body {
    set row [copump::optimum::compare [study_test::optimum_row 4 {}] \
        [copump::optimum::answer 1 300000 0 "copump match: no answer\nmore"] \
        [copump::optimum::answer 0 9000000 8800000 {{"l1": 2.0e-7, "c1": 1.0e-13}}]]
    list [copump::optimum::failures [list $row]] [copump::optimum::largest [list $row] l1_pct] \
        [copump::optimum::line $row 0]
} -result {1 {} {| nfet_01v8_lvt | 4 | 10 | 50 | iterated: copump match: no answer |  |  |  |  |  | 0.000 | 8.800 | 0.300 | 9.000 |}}


proc study_test::q_run {name text} {
    variable scratch
    set path [file join $scratch $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

test study-8.1 {a q sweep run is read by figure, with the first pass's centre as a note} -body {
    set values [copump::q_sweep::read_run [study_test::q_run q10.txt \
        "center = 8.9e-08 H\nswept_l1 = 9.1e-08 H\nl_error_pct = 25.9 %\nsettled_min = 1\n"]]
    list [dict get $values swept_l1] [dict get $values l_error_pct] [dict get $values note]
} -result {9.1e-08 25.9 {the first pass is centred on 89.0 nH, the vertex of a run whose vertex fell outside its trial coils}}

test study-8.2 {a q sweep run that did not end, a garbled figure and a missing run fail} -body {
    list [catch {copump::q_sweep::read_run [study_test::q_run a.txt "swept_l1 = 9.1e-08 H\n"]} one] [file tail $one] \
        [catch {copump::q_sweep::read_run [study_test::q_run b.txt "swept_l1 = x H\nsettled_min = 1\n"]} two] \
        [file tail $two] \
        [catch {copump::q_sweep::read_run [file join $study_test::scratch none.txt]} three]
} -result {1 {a.txt has no settled_min, so the run did not end} 1 {b.txt: swept_l1 'x' is not a number} 1}

test study-8.3 {a first vertex outside the trial coils gives the next run's centre, and one inside none} -body {
    list [copump::q_sweep::outside [study_test::q_run c.txt \
            "no l_error_pct or c_ratio: pass a: the vertex at 8.91522e-08 lies outside the points, 5.4e-08 to 8.1e-08\n"]] \
        [copump::q_sweep::outside [study_test::q_run d.txt \
            "no l_error_pct or c_ratio: pass b: the vertex at 8.91522e-08 lies outside the points, 5.4e-08 to 8.1e-08\n"]] \
        [copump::q_sweep::outside [study_test::q_run e.txt "swept_l1 = 9.1e-08 H\n"]]
} -result {{-center 8.91522e-08} {} {}}


test study-9.1 {the held-section check fails on a missing extraction and on a bad option} -body {
    set script [file join $study_test::root study held_check.tcl]
    list [catch {exec tclsh $script -netlist [file join $study_test::scratch none.spice] 2>@1} one] \
        [string match "held-check: no extracted chain */none.spice; run signoff's pex first*" $one] \
        [catch {exec tclsh $script -n 3x 2>@1} two] [string match "held-check: -n*" $two]
} -result {1 1 1 1}

file delete -force $study_test::scratch
cleanupTests
