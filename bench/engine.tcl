package require Tcl 8.6
package require math::linearalgebra

namespace eval copump::engine {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable samples 50
    variable settle_periods 5
    variable record_periods 50
    variable long_time 20e-6
    variable step_limit 8
    # jacobians built again within one settle, after the first of the run
    variable refresh_limit 4
    variable pass_limit 4
    # a settled point still calls for a seed correction below this share of Vo (0.1 V at least)
    variable tolerance 1e-3
    # drift below this is numerical noise, so no jacobian is needed to call the point settled
    variable noise 1e-7
    # a step leaves out singular directions of the jacobian below this share of the largest, because the
    # internal seeds of nvt chains barely move the drift (3e-4 and less) while the lvt chain's smallest is 1e-2
    variable floor 1e-3
    variable window {0.6 1.5}
    variable rise 1.2
    variable runs [dict create]
    variable count 0
    variable marker @@done
    variable units {
        f_rf Hz rs_ohm ohm vo V va V rin ohm cin F p_rf W p_drawn W p_coil W p_load W c1 F c1_start F
        vds_max V vds_forward_max V vds_reverse_max V vgs_max V vgd_max V vgb_max V vsb_max V vtop_peak V vout_peak V
    }
}
lappend auto_path [file join $copump::engine::root tool]
package require copump
package provide copump::engine 0.1

proc copump::engine::chain_nodes {n} {
    set nodes {}
    for {set k 1} {$k < $n} {incr k} {
        lappend nodes n$k
    }
    return $nodes
}

# the chain and one row of the committed match table
proc copump::engine::design_row {row} {
    variable root
    set path [file join $root design match.tcl]
    if {![file readable $path]} {
        copump::fail "no design match table $path"
    }
    set in [open $path]
    set table [dict create]
    set count 0
    foreach line [split [read $in] \n] {
        incr count
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {[catch {llength $line} length] || $length != 2 || [catch {dict size [lindex $line 1]}]} {
            copump::fail "$path line $count is not a name and a dict"
        }
        dict set table [lindex $line 0] [lindex $line 1]
    }
    close $in
    foreach key [list design $row] {
        if {![dict exists $table $key]} {
            copump::fail "$path has no $key line"
        }
    }
    return [dict merge [dict get $table design] [dict get $table $row]]
}

# the specification's conditions, from signoff's variables or the limits file
proc copump::engine::conditions {corner {limits ""}} {
    set values [dict create]
    foreach key {coil_q f_rf rs_ohm} {
        set value [copump::limits::condition $key $corner $limits]
        if {!($value > 0)} {
            copump::fail "$key $value: must be above zero"
        }
        dict set values $key $value
    }
    return $values
}

# the body of one subcircuit: its ports and every net or word of its element lines, in lower case
proc copump::engine::subcircuit {files cell} {
    set lines {}
    foreach file $files {
        if {![file readable $file]} {
            copump::fail "netlist $file cannot be read"
        }
        set in [open $file]
        lappend lines {*}[copump::spice::joined [read $in]]
        close $in
    }
    set inside 0
    set ports {}
    set words {}
    foreach line $lines {
        set line [string tolower [string trim $line]]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set fields [regexp -all -inline {[^\s]+} $line]
        if {!$inside} {
            if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq [string tolower $cell]} {
                set inside 1
                set ports [lmap port [lrange $fields 2 end] {
                    if {[string first = $port] >= 0} break
                    set port
                }]
            }
            continue
        }
        if {[lindex $fields 0] eq ".ends"} {
            return [list $ports [lsort -unique $words]]
        }
        lappend words {*}$fields
    }
    if {$inside} {
        copump::fail "cell $cell has no .ends in [join $files {, }]"
    }
    copump::fail "no cell $cell in [join $files {, }]"
}

proc copump::engine::header_lines {settings} {
    set corner [dict get $settings corner]
    if {[dict get $settings header] ne ""} {
        set header [file normalize [dict get $settings header]]
        if {![file readable $header]} {
            copump::fail "header $header cannot be read"
        }
        return [list ".include \"$header\""]
    }
    set limits [dict get $settings limits]
    if {$limits eq ""} {
        set limits [copump::limits::default_path]
    }
    set found {}
    foreach entry [copump::limits::corners $limits] {
        if {[dict get $entry name] eq $corner} {
            set found $entry
        }
    }
    if {$found eq ""} {
        copump::fail "limits file $limits has no corner $corner"
    }
    set section [dict get $found process]
    if {[dict get $settings mismatch]} {
        append section _mm
    }
    # every reset expands the netlist again and draws new mismatch unless the seed is fixed here
    return [list ".option seed=[dict get $settings seed]" [copump::spice::kit_models $section] \
        ".temp [dict get $found temp]"]
}

# starts one ngspice process for a whole run; returns its handle
proc copump::engine::start {args} {
    variable runs
    variable count
    global env
    set settings [dict create dir "" netlist {} cell copump_n8 nodes {} device nfet_01v8_lvt corner tt \
        header "" seed 1 mismatch 0 limits "" q ""]
    foreach {key value} $args {
        set name [string range $key 1 end]
        if {![string match -* $key] || ![dict exists $settings $name]} {
            error "engine start: unknown option $key"
        }
        dict set settings $name $value
    }
    if {[info exists env(SIGNOFF_HEADER)] && [dict get $settings header] eq ""} {
        dict set settings header $env(SIGNOFF_HEADER)
    }
    if {[dict get $settings dir] eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            copump::fail "no run folder: give -dir outside signoff"
        }
        dict set settings dir $env(SIGNOFF_DIR)
    }
    set device [copump::device::lookup [dict get $settings device]]
    set conditions [conditions [dict get $settings corner] [dict get $settings limits]]
    # a study's coil q instead of the limits'
    if {[dict get $settings q] ne ""} {
        if {![string is double -strict [dict get $settings q]] || !([dict get $settings q] > 0)} {
            copump::fail "coil q '[dict get $settings q]': must be a number above zero"
        }
        dict set conditions coil_q [dict get $settings q]
    }

    set netlist [lmap file [dict get $settings netlist] {file normalize $file}]
    if {[llength $netlist] == 0} {
        copump::fail "no netlist given"
    }
    lassign [subcircuit $netlist [dict get $settings cell]] ports words
    if {$ports ne {rf out vss}} {
        copump::fail "cell [dict get $settings cell] has ports '$ports', expected RF OUT VSS"
    }
    foreach node [dict get $settings nodes] {
        if {[string tolower $node] ni $words} {
            copump::fail "cell [dict get $settings cell] has no node $node"
        }
    }

    set dir [file normalize [dict get $settings dir]]
    file mkdir $dir
    set lines [list "* copump operating point behind the l-section" {*}[header_lines $settings]]
    foreach file $netlist {
        lappend lines ".include \"$file\""
    }
    set seeds [lmap node [list {*}[dict get $settings nodes] out] {string cat op_s_ $node}]
    lappend lines \
        ".param op_amplitude=0 op_f=[dict get $conditions f_rf] op_rs=[dict get $conditions rs_ohm]" \
        ".param op_c1=1p op_l1=100n op_r1=1 op_rl=1e6 op_phase=0 op_il=0 op_vseries=0" \
        ".param [join [lmap seed $seeds {string cat $seed =0}]]"
    # gear, because the trapezoidal rule created energy in nvt chains at low drive
    if {[copump::device::short $device] eq "nfet_03v3_nvt"} {
        lappend lines ".option method=gear"
    }
    lappend lines \
        "vsource source 0 sin(0 {op_amplitude} {op_f} 0 0 {op_phase})" \
        "rsource source drive {op_rs}" \
        "vdrive drive series 0" \
        "cseries series rf {op_c1}" \
        "vcoil rf coil 0" \
        "lshunt coil loss {op_l1} ic={op_il}" \
        "rloss loss 0 {op_r1}" \
        "vinput rf rfpin 0" \
        "xdut rfpin out 0 [dict get $settings cell]" \
        "rload out 0 {op_rl}" \
        ".ic [join [lmap node [dict get $settings nodes] {string cat "v(xdut.$node)={op_s_$node}"}]] v(out)={op_s_out} v(rf)=0 v(series)={op_vseries}" \
        ".end"
    set deck [file join $dir engine.sp]
    set out [open $deck w]
    puts $out [join $lines \n]
    close $out

    set handle engine[incr count]
    set begin [clock milliseconds]
    set saved [expr {[info exists env(SPICE_USERINIT_DIR)] ? $env(SPICE_USERINIT_DIR) : ""}]
    set env(SPICE_USERINIT_DIR) [file normalize [copump::spice::init_dir $dir]]
    set here [pwd]
    cd $dir
    set failed [catch {open "|ngspice -p engine.sp 2>@1" r+} channel]
    cd $here
    if {$saved eq ""} {
        unset env(SPICE_USERINIT_DIR)
    } else {
        set env(SPICE_USERINIT_DIR) $saved
    }
    if {$failed} {
        copump::fail "ngspice did not start: $channel"
    }
    fconfigure $channel -buffering line
    dict set runs $handle [dict create channel $channel dir $dir deck $deck settings $settings \
        conditions $conditions device $device nodes [dict get $settings nodes] jacobian {} \
        log [file join $dir engine.log] times [dict create load 0 jacobian 0 settle 0 measure 0 recheck 0 cold 0] \
        context settle transients 0 settles 0]
    set log [open [file join $dir engine.log] w]
    close $log
    talk $handle {"set nomoremode" "set noaskquit" "set wr_singlescale" "set wr_vecnames"}
    add_time $handle load $begin
    return $handle
}

proc copump::engine::add_time {handle key begin} {
    variable runs
    dict set runs $handle times $key [expr {[dict get $runs $handle times $key] + ([clock milliseconds] - $begin) / 1000.0}]
}

# the budget row that simulation time is charged to; returns the row before
proc copump::engine::within {handle context} {
    variable runs
    set before [dict get $runs $handle context]
    dict set runs $handle context $context
    return $before
}

proc copump::engine::get {handle key} {
    variable runs
    return [dict get $runs $handle $key]
}

# sends commands and reads up to the marker; any error line of ngspice fails the run
proc copump::engine::talk {handle commands} {
    variable runs
    variable marker
    set channel [dict get $runs $handle channel]
    if {$channel eq ""} {
        copump::fail "ngspice of this run has already ended"
    }
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $marker"
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            catch {close $channel}
            dict set runs $handle channel ""
            write_log $handle $commands $lines
            copump::fail "ngspice ended before it answered: [join [lrange $lines end-2 end] { / }]; see [dict get $runs $handle log]"
        }
        if {[regexp "^(ngspice \[0-9\]+ -> )?$marker\$" $line]} {
            break
        }
        lappend lines $line
    }
    write_log $handle $commands $lines
    foreach line $lines {
        if {[regexp {IC on non-existent node - (\S+)} $line -> node]} {
            copump::fail "the netlist has no node [regsub {^xdut\.} $node {}] to seed"
        }
        if {[regexp $copump::spice::error_pattern $line]} {
            copump::fail "ngspice: [string trim $line]; see [dict get $runs $handle log]"
        }
    }
    return $lines
}

proc copump::engine::write_log {handle commands lines} {
    variable runs
    set log [open [dict get $runs $handle log] a]
    puts $log [join [lmap command $commands {string cat "> " $command}] \n]
    puts $log [join $lines \n]
    close $log
}

proc copump::engine::stop {handle} {
    variable runs
    if {![dict exists $runs $handle]} {
        return
    }
    set channel [dict get $runs $handle channel]
    if {$channel ne ""} {
        puts $channel quit
        catch {close $channel}
    }
    dict unset runs $handle
}

# one transient from the given seeds; returns the record as columns
proc copump::engine::transient {handle point seeds periods} {
    variable runs
    variable samples
    variable record_periods
    set conditions [get $handle conditions]
    set f [dict get $conditions f_rf]
    set rs [dict get $conditions rs_ohm]
    set omega [expr {2 * acos(-1.0) * $f}]
    set l1 [dict get $point l1]
    set r1 [expr {$omega * $l1 / [dict get $conditions coil_q]}]
    set amplitude [expr {sqrt(8.0 * $rs * [dict get $point pav])}]
    set values [dict create op_amplitude $amplitude op_c1 [dict get $point c1] op_l1 $l1 op_r1 $r1 \
        op_rl [dict get $point rl]]
    set values [dict merge $values [drive_state $point $amplitude $omega $r1 $rs]]
    foreach node [list {*}[get $handle nodes] out] seed $seeds {
        dict set values op_s_$node $seed
    }
    set commands [lmap {name value} $values {format "alterparam %s=%.12g" $name $value}]
    set period [expr {1.0 / $f}]
    set step [expr {$period / $samples}]
    set stop [expr {$periods * $period}]
    set begin [expr {($periods - $record_periods) * $period}]
    set file [file join [get $handle dir] record.txt]
    file delete $file
    set vectors [list v(out) {*}[lmap node [get $handle nodes] {string cat "v(xdut.$node)"}] \
        v(rf) i(vinput) i(vcoil) v(drive) i(vdrive)]
    lappend commands reset [format "tran %.12g %.12g %.12g %.12g uic" $step $stop $begin $step] \
        linearize "wrdata $file [join $vectors]" "destroy all"
    set clock [clock milliseconds]
    talk $handle $commands
    add_time $handle [dict get $runs $handle context] $clock
    dict set runs $handle transients [expr {[dict get $runs $handle transients] + 1}]

    set clock [clock milliseconds]
    set rows [copump::spice::read_table $file $vectors]
    set wanted [expr {$record_periods * $samples}]
    if {[llength $rows] < $wanted} {
        copump::fail "[file tail $file] holds [llength $rows] rows, expected [expr {$wanted + 1}]"
    }
    set rows [lrange $rows 0 [expr {$wanted - 1}]]
    # times are printed to nine digits, so the grid is rebuilt from its index
    set time {}
    set index 0
    foreach row $rows {
        set t [expr {$begin + $index * $step}]
        if {abs([lindex $row 0] - $t) > 1e-3 * $step + 1e-8 * $t} {
            copump::fail "[file tail $file] row [expr {$index + 1}] is at [lindex $row 0] s, off the grid of [format %g $step] s from [format %g $begin] s"
        }
        lappend time $t
        incr index
    }
    set columns [dict create time $time]
    set index 1
    foreach name $vectors {
        dict set columns $name [lmap row $rows {lindex $row $index}]
        incr index
    }
    add_time $handle measure $clock
    return $columns
}

# the match started in its steady state for the chain's admittance at rf, with rf crossing zero at t = 0,
# so that no slow charge deficit of a start-up ramp has to be settled out
proc copump::engine::drive_state {point amplitude omega r1 rs} {
    if {[dict exists $point cold] && [dict get $point cold]} {
        return [dict create op_phase 0 op_il 0 op_vseries 0]
    }
    if {[dict exists $point admittance]} {
        set admittance [dict get $point admittance]
    } elseif {[dict exists $point rin] && [dict exists $point cin]} {
        set admittance [list [expr {1.0 / [dict get $point rin]}] [expr {$omega * [dict get $point cin]}]]
    } else {
        set admittance {0.0 0.0}
    }
    set coil [divide {1.0 0.0} [list $r1 [expr {$omega * [dict get $point l1]}]]]
    set shunt [list [expr {[lindex $admittance 0] + [lindex $coil 0]}] [expr {[lindex $admittance 1] + [lindex $coil 1]}]]
    set series [list $rs [expr {-1.0 / ($omega * [dict get $point c1])}]]
    set ratio [list [expr {1 + [lindex $shunt 0] * [lindex $series 0] - [lindex $shunt 1] * [lindex $series 1]}] \
        [expr {[lindex $shunt 0] * [lindex $series 1] + [lindex $shunt 1] * [lindex $series 0]}]]
    set va [expr {$amplitude / hypot([lindex $ratio 0], [lindex $ratio 1])}]
    set phase [expr {atan2([lindex $ratio 1], [lindex $ratio 0]) * 180 / acos(-1.0)}]
    # v(t) is the imaginary part of the phasor times exp(j omega t), and v(rf) is va sin(omega t)
    set across [expr {-1.0 / ($omega * [dict get $point c1])}]
    set vseries [expr {$va * [lindex $shunt 0] * $across}]
    return [dict create op_phase $phase op_il [expr {$va * [lindex $coil 1]}] op_vseries $vseries]
}

proc copump::engine::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# fundamental phasor over whole periods, as {real imaginary}
proc copump::engine::phasor {time values omega} {
    set re 0.0
    set im 0.0
    foreach t $time value $values {
        set re [expr {$re + $value * cos($omega * $t)}]
        set im [expr {$im - $value * sin($omega * $t)}]
    }
    set count [llength $values]
    return [list [expr {2 * $re / $count}] [expr {2 * $im / $count}]]
}

proc copump::engine::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set magnitude [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $magnitude}] [expr {($ai * $br - $ar * $bi) / $magnitude}]]
}

# drift of a node over the record, from the slope of its period means
proc copump::engine::drift {values per_period} {
    set means {}
    for {set first 0} {$first + $per_period <= [llength $values]} {incr first $per_period} {
        lappend means [mean [lrange $values $first [expr {$first + $per_period - 1}]]]
    }
    set count [llength $means]
    set middle [expr {($count - 1) / 2.0}]
    set top 0.0
    set bottom 0.0
    set k 0
    foreach value $means {
        set top [expr {$top + ($k - $middle) * $value}]
        set bottom [expr {$bottom + ($k - $middle) ** 2}]
        incr k
    }
    return [expr {$count * $top / $bottom}]
}

# figures of one record; settings hold omega, r1, rl, rs, the chain nodes and the samples of a period
proc copump::engine::measure {columns settings} {
    set omega [dict get $settings omega]
    set nodes [dict get $settings nodes]
    set per_period [dict get $settings samples]
    set time [dict get $columns time]
    set names [list {*}[lmap node $nodes {string cat "v(xdut.$node)"}] v(out)]
    foreach name [list {*}$names v(rf) i(vinput) i(vcoil) v(drive) i(vdrive)] {
        if {![dict exists $columns $name] || [llength [dict get $columns $name]] != [llength $time]} {
            copump::fail "the record has no column $name"
        }
    }

    set levels [lmap name $names {mean [dict get $columns $name]}]
    set drifts [lmap name $names {drift [dict get $columns $name] $per_period}]
    set rf [dict get $columns v(rf)]
    set p_rf [mean [lmap v $rf i [dict get $columns i(vinput)] {expr {$v * $i}}]]
    set p_drawn [mean [lmap v [dict get $columns v(drive)] i [dict get $columns i(vdrive)] {expr {$v * $i}}]]
    set p_coil [expr {[dict get $settings r1] * [mean [lmap i [dict get $columns i(vcoil)] {expr {$i * $i}}]]}]
    set p_load [expr {[mean [lmap v [dict get $columns v(out)] {expr {$v * $v}}]] / [dict get $settings rl]}]

    set v_rf [phasor $time $rf $omega]
    set i_rf [phasor $time [dict get $columns i(vinput)] $omega]
    set va [expr {hypot([lindex $v_rf 0], [lindex $v_rf 1])}]
    set admittance [divide $i_rf $v_rf]
    set z [divide [phasor $time [dict get $columns v(drive)] $omega] [phasor $time [dict get $columns i(vdrive)] $omega]]
    set rs [dict get $settings rs]
    lassign [divide [list [expr {[lindex $z 0] - $rs}] [lindex $z 1]] [list [expr {[lindex $z 0] + $rs}] [lindex $z 1]]] gr gi

    set figures [dict create vo [lindex $levels end] levels $levels drifts $drifts va $va \
        rin [expr {$p_rf > 0 ? $va * $va / (2 * $p_rf) : "inf"}] cin [expr {[lindex $admittance 1] / $omega}] \
        admittance $admittance p_rf $p_rf p_drawn $p_drawn p_coil $p_coil p_load $p_load \
        reflection [expr {hypot($gr, $gi)}] balance [expr {$p_load <= $p_rf}]]

    # device k joins node k-1 (gate and drain) to node k (source), with its body on VSS
    set forward 0.0
    set reverse 0.0
    set vgb 0.0
    set vsb 0.0
    if {[llength $nodes]} {
        set chain [list {} {*}$names]
        for {set k 1} {$k < [llength $chain]} {incr k} {
            set upper [dict get $columns [lindex $chain $k]]
            if {$k == 1} {
                set lower [lrepeat [llength $upper] 0.0]
            } else {
                set lower [dict get $columns [lindex $chain $k-1]]
            }
            foreach low $lower high $upper {
                set forward [expr {max($forward, $low - $high)}]
                set reverse [expr {max($reverse, $high - $low)}]
                set vgb [expr {max($vgb, abs($low))}]
                set vsb [expr {max($vsb, abs($high))}]
            }
        }
    }
    dict set figures vds_forward_max $forward
    dict set figures vds_reverse_max $reverse
    dict set figures vds_max [expr {max($forward, $reverse)}]
    dict set figures vgs_max [expr {max($forward, $reverse)}]
    # gate and drain are one node
    dict set figures vgd_max 0.0
    dict set figures vgb_max $vgb
    dict set figures vsb_max $vsb
    dict set figures vtop_peak [expr {[llength $nodes] ? [tcl::mathfunc::max {*}[dict get $columns [lindex $names end-1]]] : 0.0}]
    dict set figures vout_peak [tcl::mathfunc::max {*}[dict get $columns v(out)]]
    return $figures
}

proc copump::engine::settings_of {handle point} {
    variable samples
    set conditions [get $handle conditions]
    set omega [expr {2 * acos(-1.0) * [dict get $conditions f_rf]}]
    return [dict create omega $omega r1 [expr {$omega * [dict get $point l1] / [dict get $conditions coil_q]}] \
        rl [dict get $point rl] rs [dict get $conditions rs_ohm] nodes [get $handle nodes] samples $samples]
}

proc copump::engine::record {handle point seeds periods} {
    set columns [transient $handle $point $seeds $periods]
    set clock [clock milliseconds]
    set figures [measure $columns [settings_of $handle $point]]
    add_time $handle measure $clock
    return $figures
}

# jacobian of the drifts on the seeds, one perturbation of each node
proc copump::engine::jacobian {handle point seeds drifts} {
    variable runs
    variable settle_periods
    variable record_periods
    # a recheck keeps its jacobians in its own budget row
    set context [get $handle context]
    if {$context ne "recheck"} {
        within $handle jacobian
    }
    set count [llength $seeds]
    set matrix [math::linearalgebra::mkMatrix $count $count 0.0]
    for {set j 0} {$j < $count} {incr j} {
        set delta [expr {max(0.01 * abs([lindex $seeds $j]), 2e-3)}]
        set trial [lreplace $seeds $j $j [expr {[lindex $seeds $j] + $delta}]]
        set moved [dict get [record $handle $point $trial [expr {$settle_periods + $record_periods}]] drifts]
        for {set i 0} {$i < $count} {incr i} {
            lset matrix $i $j [expr {([lindex $moved $i] - [lindex $drifts $i]) / $delta}]
        }
    }
    dict set runs $handle jacobian $matrix
    within $handle $context
    return $matrix
}

# correction of the seeds that brings the drifts nearest zero, with the least norm; returns the change,
# the number of singular directions kept, the largest drift they leave and the singular values, largest first
proc copump::engine::step {matrix drifts} {
    variable floor
    set count [llength $drifts]
    if {$count == 1} {
        # determineSVD reads a one by one matrix as a vector, so a single seed is solved here
        set value [lindex $matrix 0 0]
        set left [list [list [expr {$value < 0 ? -1.0 : 1.0}]]]
        set values [list [expr {abs($value)}]]
        set right {{1.0}}
    } else {
        lassign [math::linearalgebra::determineSVD $matrix] left values right
    }
    set largest [tcl::mathfunc::max {*}$values]
    set change [lrepeat $count 0.0]
    set unexplained $drifts
    set rank 0
    for {set k 0} {$k < [llength $values]} {incr k} {
        set value [lindex $values $k]
        if {$value <= $floor * $largest} {
            continue
        }
        set projection 0.0
        for {set i 0} {$i < $count} {incr i} {
            set projection [expr {$projection + [lindex $left $i $k] * [lindex $drifts $i]}]
        }
        set scale [expr {-$projection / $value}]
        for {set j 0} {$j < $count} {incr j} {
            lset change $j [expr {[lindex $change $j] + $scale * [lindex $right $j $k]}]
            lset unexplained $j [expr {[lindex $unexplained $j] - $projection * [lindex $left $j $k]}]
        }
        incr rank
    }
    set unexplained [tcl::mathfunc::max {*}[lmap value $unexplained {expr {abs($value)}}]]
    return [dict create change $change rank $rank values [lsort -real -decreasing $values] unexplained $unexplained]
}

# seeds moved by the quasi-newton step until every node is settled; returns the figures of the last record
proc copump::engine::settle {handle point seeds {limit ""}} {
    variable runs
    variable refresh_limit
    variable step_limit
    variable settle_periods
    variable record_periods
    variable tolerance
    variable noise
    variable floor
    if {$limit eq ""} {
        set limit $step_limit
    }
    if {[llength $seeds] != [llength [get $handle nodes]] + 1} {
        copump::fail "[llength $seeds] seeds for [expr {[llength [get $handle nodes]] + 1}] nodes"
    }
    set periods [expr {$settle_periods + $record_periods}]
    set figures [record $handle $point $seeds $periods]
    # a drive state estimated from the tool's rin and cin is run again from the measured admittance
    if {![dict exists $point admittance]} {
        dict set point admittance [dict get $figures admittance]
        set figures [record $handle $point $seeds $periods]
    }
    set used [dict get $point admittance]
    dict set point admittance [dict get $figures admittance]
    set drifts [dict get $figures drifts]
    set settled 0
    set reason "not settled in $limit steps"
    set steps 0
    set refreshed 0
    while {1} {
        set largest [tcl::mathfunc::max {*}[lmap value $drifts {expr {abs($value)}}]]
        if {$largest < $noise} {
            set settled 1
            break
        }
        set matrix [get $handle jacobian]
        if {$matrix eq ""} {
            set matrix [jacobian $handle [dict replace $point admittance $used] $seeds $drifts]
            incr refreshed
        }
        set solved [step $matrix $drifts]
        if {[dict get $solved rank] == 0} {
            set reason "the jacobian has no singular value above [format %g $floor] of its largest"
            break
        }
        set change [dict get $solved change]
        set bound [expr {$tolerance * max(abs([lindex $seeds end]), 0.1)}]
        set correction [tcl::mathfunc::max {*}[lmap value $change {expr {abs($value)}}]]
        note $handle [format "settle step %d: drift %.3g V, correction %.3g V, vo %.6g V, rank %d of %d, drift outside it %.3g V, singular values %s" \
            $steps $largest $correction [dict get $figures vo] [dict get $solved rank] [llength $change] [dict get $solved unexplained] \
            [join [lmap value [dict get $solved values] {format %.3g $value}]]]
        if {$correction <= $bound} {
            set settled 1
            break
        }
        # a jacobian of another point that asks for more than a tenth of Vo is built again here
        if {$refreshed == 0 && $correction > 100 * $bound} {
            note $handle "settle step $steps: the jacobian of an earlier point is built again"
            set matrix [jacobian $handle [dict replace $point admittance $used] $seeds $drifts]
            incr refreshed
            continue
        }
        if {$steps >= $limit} {
            break
        }
        # a step is limited to a quarter of the highest seed
        set cap [expr {0.25 * [tcl::mathfunc::max {*}[lmap seed $seeds {expr {abs($seed)}}]]}]
        if {$correction > $cap} {
            set change [lmap value $change {expr {$value * $cap / $correction}}]
        }
        set trial [lmap seed $seeds value $change {expr {$seed + $value}}]
        set used [dict get $point admittance]
        set next [record $handle $point $trial $periods]
        dict set point admittance [dict get $next admittance]
        incr steps
        set moved [dict get $next drifts]
        set reduced [expr {[tcl::mathfunc::max {*}[lmap value $moved {expr {abs($value)}}]] <= 0.5 * $largest}]

        if {!$reduced && $refreshed < $refresh_limit} {
            # a step that fails to halve the drift builds the jacobian again where it landed
            note $handle "settle step $steps: the drift did not halve, so the jacobian is built again"
            set matrix [jacobian $handle [dict replace $point admittance $used] $trial $moved]
            incr refreshed
        } else {
            # broyden's update of the jacobian along the step
            set predicted [math::linearalgebra::matmul $matrix $change]
            set miss [lmap new $moved old $drifts guess $predicted {expr {$new - $old - $guess}}]
            set length [math::linearalgebra::dotproduct $change $change]
            set count [llength $change]
            for {set i 0} {$i < $count} {incr i} {
                for {set j 0} {$j < $count} {incr j} {
                    lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $miss $i] * [lindex $change $j] / $length}]
                }
            }
            dict set runs $handle jacobian $matrix
        }
        set seeds $trial
        set drifts $moved
        set figures $next
    }
    if {$settled && ![dict get $figures balance]} {
        set settled 0
        set reason "the load draws more power than enters RF"
    }
    dict set runs $handle settles [expr {[dict get $runs $handle settles] + 1}]
    return [dict merge $figures [dict create settled $settled steps $steps seeds $seeds \
        reason [expr {$settled ? "" : $reason}]]]
}

proc copump::engine::note {handle text} {
    variable runs
    set log [open [dict get $runs $handle log] a]
    puts $log "# $text"
    close $log
}

# the series c1 that cancels the reactance seen from the source, from a measured admittance at rf
proc copump::engine::cancelling {handle point admittance} {
    set omega [dict get [settings_of $handle $point] omega]
    set r1 [dict get [settings_of $handle $point] r1]
    set l1 [dict get $point l1]
    lassign [divide {1.0 0.0} [list $r1 [expr {$omega * $l1}]]] gc bc
    lassign [divide {1.0 0.0} [list [expr {[lindex $admittance 0] + $gc}] [expr {[lindex $admittance 1] + $bc}]]] re im
    if {$im <= 0} {
        return ""
    }
    return [expr {1.0 / ($omega * $im)}]
}

# c1 tuned at a fixed l1 by the fixed-point loop on the measured admittance
proc copump::engine::tune {handle point seeds} {
    variable pass_limit
    variable window
    set start [dict get $point c1]
    set c1 $start
    set passes 0
    set reason ""
    while {1} {
        set figures [settle $handle [dict replace $point c1 $c1] $seeds]
        incr passes
        if {![dict get $figures settled]} {
            set reason [dict get $figures reason]
            break
        }
        set seeds [dict get $figures seeds]
        dict set point admittance [dict get $figures admittance]
        set next [cancelling $handle $point [dict get $figures admittance]]
        if {$next eq ""} {
            set reason "the shunt at RF is not inductive, so no series c1 cancels it"
            break
        }
        set ratio [expr {$next / $start}]
        if {$ratio < [lindex $window 0] || $ratio > [lindex $window 1]} {
            set reason [format "tuned c1 is %.3f times its start, outside %s to %s" $ratio {*}$window]
            set c1 $next
            break
        }
        if {abs($next - $c1) <= 1e-3 * $c1} {
            break
        }
        if {$passes >= $pass_limit} {
            set reason "c1 not tuned in $pass_limit passes"
            set c1 $next
            break
        }
        set c1 $next
    }
    if {$reason ne ""} {
        dict set figures settled 0
        dict set figures reason $reason
    }
    return [dict merge $figures [dict create c1 $c1 c1_start $start c1_ratio [expr {$c1 / $start}] passes $passes]]
}

# the settled point again from every settled seed 20% high, and one long transient from its settled seeds
# unless long is 0
proc copump::engine::recheck {handle point figures {limit ""} {long 1}} {
    variable rise
    variable long_time
    variable record_periods
    set context [within $handle recheck]
    dict set point admittance [dict get $figures admittance]
    set high [settle $handle $point [lmap seed [dict get $figures seeds] {expr {$rise * $seed}}] $limit]
    set vo [dict get $figures vo]
    set result [dict create recheck_vo_pct [expr {100 * abs([dict get $high vo] - $vo) / abs($vo)}] \
        recheck_rin_pct [expr {100 * abs([dict get $high rin] - [dict get $figures rin]) / abs([dict get $figures rin])}] \
        recheck_settled [dict get $high settled] recheck_vo [dict get $high vo]]
    if {$long} {
        set periods [expr {int(ceil($long_time * [dict get [get $handle conditions] f_rf]))}]
        set record [record $handle $point [dict get $figures seeds] $periods]
        dict set result drift_pct [expr {100 * abs([dict get $record vo] - $vo) / abs($vo)}]
        dict set result long_vo [dict get $record vo]
        dict set result long_periods $periods
    }
    within $handle $context
    return $result
}

# device figures at the operating point of the deck as loaded, after a reset; returns expression value pairs
proc copump::engine::operating {handle expressions} {
    set lines [talk $handle [list reset op {*}[lmap expression $expressions {string cat "print " $expression}]]]
    set values {}
    foreach expression $expressions {
        set found 0
        foreach line $lines {
            if {[string first "$expression = " $line] == 0} {
                set text [string range $line [string length "$expression = "] end]
                if {![string is double -strict $text]} {
                    copump::fail "ngspice printed '$line', which is not a number"
                }
                lappend values $expression [expr {double($text)}]
                set found 1
            }
        }
        if {!$found} {
            copump::fail "ngspice printed no value of $expression"
        }
    }
    return $values
}

# every node from 0 V and the source switched on at t = 0, as a chain starts on a real board
proc copump::engine::cold {handle point duration} {
    set periods [expr {int(ceil($duration * [dict get [get $handle conditions] f_rf]))}]
    set seeds [lrepeat [expr {[llength [get $handle nodes]] + 1}] 0.0]
    set context [within $handle cold]
    set figures [record $handle [dict replace $point cold 1] $seeds $periods]
    within $handle $context
    return $figures
}

# name = value lines of a point's figures, each in SI units with its unit after it
proc copump::engine::lines {figures {prefix ""}} {
    variable units
    set lines {}
    foreach key {coil_q f_rf rs_ohm settled steps vo va rin cin p_rf p_drawn p_coil p_load reflection c1 c1_start
            c1_ratio passes vds_max vds_forward_max vds_reverse_max vgs_max vgd_max vgb_max vsb_max vtop_peak vout_peak
            over_rating over_breakdown} {
        if {[dict exists $figures $key]} {
            set value [dict get $figures $key]
            if {[string is double -strict $value]} {
                set value [format %.6g $value]
            }
            set unit [expr {[dict exists $units $key] ? " [dict get $units $key]" : ""}]
            lappend lines [format "%s%s = %s%s" $prefix $key $value $unit]
        }
    }
    return $lines
}

# flags of a point against the device's rating and its junction breakdown; the rating holds the
# voltages across oxide and channel, because |Vgb| of an upper device drops mostly across its depletion layer
proc copump::engine::rating {handle figures} {
    set device [get $handle device]
    set rating [copump::device::get $device rating]
    set worst [expr {max([dict get $figures vds_max], [dict get $figures vgs_max], [dict get $figures vgd_max])}]
    dict set figures over_rating [expr {$worst > $rating}]
    dict set figures over_breakdown [expr {[dict get $figures vsb_max] > [copump::device::get $device breakdown]}]
    return $figures
}

