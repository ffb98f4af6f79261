set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool]
package require copump

namespace eval copump::q_sweep {
    variable root $::root
    variable coils {10 20 50 100}
    # near turn-on at Q = 10 a settle takes up to 15 steps
    variable settle_steps 32
    # a first vertex outside the trial coils starts the next run about it
    variable attempts 3
    # the paper's lossy model values at -15 dBm (Table II), 130 nm, quoted beside the rows
    variable paper {10 {63 330} 20 {95 217} 50 {130 150} 100 {146 128}}
    variable figures {tool_l1 tool_c1 tool_vo matched_l1 matched_c1 swept_l1 swept_c1 swept_vo swept_p_rf
        l_error_pct c_ratio matched_l_error_pct fit_residual settled_min center vertex_a}
    variable spec {
        {name -dir kind file default build/q_sweep help "run folder, a folder a coil Q"}
        {name -netlist kind file default build/signoff/rectifier/netlists/copump_n8.spice help "extracted copump_n8 that signoff's pex wrote"}
        {name -report kind flag help "read the runs of an earlier sweep and write the table, running nothing"}
    }
}

# the first vertex of a run that fell outside its trial coils, as the next run's -center
proc copump::q_sweep::outside {path} {
    set in [open $path]
    set text [read $in]
    close $in
    if {[regexp {pass a: the vertex at (\S+) lies outside} $text -> vertex]} {
        return [list -center $vertex]
    }
    return {}
}

# name = value lines of one bench run; a figure the run left out stays empty
proc copump::q_sweep::read_run {path} {
    variable figures
    if {![file readable $path]} {
        copump::fail "no bench output $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)} $line -> key value] && $key in $figures} {
            if {![string is double -strict $value]} {
                copump::fail "$path: $key '$value' is not a number"
            }
            dict set values $key $value
        }
    }
    if {![dict exists $values settled_min]} {
        copump::fail "$path has no settled_min, so the run did not end"
    }
    set reasons [lmap line [split $text \n] {
        expr {[string match "no l_error_pct*" $line] ? $line : [continue]}
    }]
    if {[dict exists $values center]} {
        lappend reasons [format "the first pass is centred on %.1f nH, the vertex of a run whose vertex fell outside its trial coils" \
            [expr {[dict get $values center] * 1e9}]]
    }
    dict set values note [join $reasons {; }]
    return $values
}

proc copump::q_sweep::cell {values key scale format} {
    if {![dict exists $values $key]} {
        return -
    }
    return [format $format [expr {[dict get $values $key] * $scale}]]
}

proc copump::q_sweep::table {runs} {
    variable paper
    set notes {}
    set lines [list \
        "| Q | first vertex (nH) | swept L1 (nH) | swept C1 (fF) | swept Vo (V) | tool L1 (nH) | tool C1 (fF) | tool Vo (V) | L1 error (%) | C1 ratio | matched L1 (nH) | matched C1 (fF) | matched L1 error (%) | fit residual | settled | paper L1 (nH) | paper C1 (fF) |" \
        "|[string repeat ---| 17]"]
    dict for {q values} $runs {
        lassign [dict get $paper $q] paper_l1 paper_c1
        set row [list $q]
        foreach {key scale format} {
            vertex_a 1e9 %.1f swept_l1 1e9 %.1f swept_c1 1e15 %.0f swept_vo 1 %.3f tool_l1 1e9 %.1f tool_c1 1e15 %.0f tool_vo 1 %.3f
            l_error_pct 1 %.2f c_ratio 1 %.3f matched_l1 1e9 %.1f matched_c1 1e15 %.0f matched_l_error_pct 1 %.1f
            fit_residual 1 %.3f settled_min 1 %d
        } {
            lappend row [cell $values $key $scale $format]
        }
        lappend row $paper_l1 $paper_c1
        lappend lines "| [join $row { | }] |"
        if {[dict get $values note] ne ""} {
            lappend notes "Q = $q: [dict get $values note]"
        }
    }
    if {[llength $notes]} {
        lappend lines "" {*}$notes
    }
    return [join $lines \n]
}

proc copump::q_sweep::main {argv} {
    variable root
    variable coils
    variable settle_steps
    variable attempts
    variable spec
    set options [copump::options::parse $spec $argv]
    set dir [file normalize [dict get $options dir]]
    file mkdir $dir
    set runs [dict create]
    foreach q $coils {
        set output [file join $dir q$q.txt]
        if {![dict get $options report]} {
            set netlist [file normalize [dict get $options netlist]]
            if {![file readable $netlist]} {
                copump::fail "no extracted chain $netlist; make q-sweep runs signoff's pex first"
            }
            set begin [clock milliseconds]
            set center {}
            for {set attempt 1} {$attempt <= $attempts} {incr attempt} {
                set run [file join $dir q$q-$attempt]
                if {[catch {exec [info nameofexecutable] [file join $root bench match.tcl] -dir $run \
                        -netlist $netlist -corner tt -q $q -settle-steps $settle_steps {*}$center \
                        > $run.txt 2> $run.stderr} message]} {
                    copump::fail "bench at Q = $q failed: $message"
                }
                set center [outside $run.txt]
                if {$center eq ""} {
                    break
                }
            }
            file copy -force $run.txt $output
            puts [format "q-sweep: Q = %d done in %.0f s, %d runs" $q [expr {([clock milliseconds] - $begin) / 1000.0}] \
                [expr {min($attempt, $attempts)}]]
        }
        dict set runs $q [read_run $output]
    }
    set text [table $runs]
    set out [open [file join $dir table.md] w]
    puts $out $text
    close $out
    puts $text
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set status [catch {copump::q_sweep::main $argv} message details]
    if {$status} {
        puts stderr "q-sweep: $message"
        if {[lrange [dict get $details -errorcode] 0 1] ni {{COPUMP FAIL} {COPUMP USAGE}}} {
            puts stderr [dict get $details -errorinfo]
        }
        exit 1
    }
}
