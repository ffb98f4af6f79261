namespace eval copump::characterise {
    variable boltzmann_q 8.617333262e-5
    # threshold criterion, per square, and the drain voltage it is read at
    variable criterion 1e-7
    variable vds_low 0.1
    variable sweep_low -1.2
    variable body_high 2.0
    variable step 0.005
    variable extra_perimeter 20e-6
    variable frequency 1e6
    # diode-connected sweep: source levels below the body sweep's, the fit window's share of the
    # rating, its current floor under the criterion, and its distance from junction breakdown
    variable diode_below {-0.6 -0.4 -0.2}
    variable diode_share [expr {2.0 / 3.0}]
    variable diode_floor 1e-4
    variable diode_low 0.01
    variable diode_margin 0.3
    # reverse branch from 1 mV on a log grid, ten points a decade, ending on its top, and the window
    # about v = 0 in which a device whose threshold is below zero follows the triode law
    variable reverse_low 1e-3
    variable reverse_points 10
    # from 1 V the current bends up in ln-ln towards 7 V, so the grid is four times as dense there
    variable reverse_dense 1.0
    variable reverse_dense_points 40
    # the drain junction conducts forward once the drain is 0.2 V below VSS, and its current then
    # grows a decade in 60 mV, so from there to the top the steps are at most 25 mV of drain
    variable junction_onset 0.2
    variable junction_step 0.025
    # the study's largest reverse |Vds| is the tool's 6.2 V at N = 4, -5 dBm into 1 MOhm (ngspice
    # 5.5 V), and a fifth more, rounded up
    variable reverse_max 7.5
    variable triode_window 0.025
    # the deck's abstol; a reverse current under it is noise of the junction subtraction, and is held there
    variable reverse_floor 1e-15

    variable spec {
        {name -device kind string required 1 help "kit device, full or short name"}
        {name -process kind choice required 1 choices {tt ss ff sf fs} help "process corner of the kit's models"}
        {name -temp kind number required 1 min -40 max 125 unit C help "temperature"}
        {name -header kind file help "models from this deck header (a signoff header) instead of the kit's section"}
        {name -w kind number default 10e-6 unit m help "whole device width"}
        {name -l kind number unit m help "channel length, default the device's minimum"}
        {name -fingers kind integer default 1 min 1 max 64 help "parallel instances of width w/fingers, as drawn"}
        {name -e kind number default 0.29e-6 min 0.1e-6 max 5e-6 unit m help "source and drain extension E of the junction geometry"}
        {name -out kind file required 1 help "parameter file to write"}
        {name -dir kind file help "run folder, default \$SIGNOFF_DIR/characterise or build/characterise/NAME"}
        {name -json kind flag help "print the parameters as JSON"}
    }

    variable keys {
        vth V "threshold at the criterion current"
        is0 A "weak-inversion current per square at Vgs = 0"
        n {} "weak-inversion slope factor"
        lambda_sub 1/V "weak-inversion drain coefficient"
        mu_cox_rated A/V2 "square-law factor at the rated drain voltage"
        vth_sat_rated V "square-law threshold at the rated drain voltage"
        lambda_sat_rated 1/V "saturation drain coefficient at the rated drain voltage"
        diode_vfit V "top of the diode-connected fit window"
        triode_window V "half-width of the triode law's window about v = 0"
        gamma V^0.5 "body-effect coefficient"
        phi V "surface potential of the body-effect fit"
        kappa {} "linear body-effect term"
        vsb_max V "top of the body-effect fit and table"
        cov F/m "gate overlap capacitance per width, off"
        cox F/m2 "gate capacitance per area, strong less weak"
        cj F/m2 "junction capacitance per area at zero bias"
        mj {} "area grading"
        pbj V "area built-in potential"
        cjsw F/m "junction capacitance per perimeter"
        mjsw {} "perimeter grading"
        pbsw V "perimeter built-in potential"
    }
}

proc copump::characterise::thermal_voltage {temp} {
    variable boltzmann_q
    return [expr {$boltzmann_q * ($temp + 273.15)}]
}

proc copump::characterise::steps {low high step} {
    set count [expr {round(($high - $low) / $step)}]
    return [lmap index [lsearch -all [lrepeat [expr {$count + 1}] x] x] {
        format %.6g [expr {round(($low + $index * $step) * 1e6) / 1e6}]
    }]
}

proc copump::characterise::options_checked {options} {
    set device [copump::device::lookup [dict get $options device]]
    dict set options device $device
    if {![dict exists $options l]} {
        dict set options l [copump::device::get $device lmin]
    }
    set fingers [dict get $options fingers]
    set finger [expr {[dict get $options w] / $fingers}]
    set wmin [copump::device::get $device wmin]
    set wmax [copump::device::get $device wmax]
    # a 1 ppm margin absorbs the rounding of the kit's bin edges
    if {$finger < $wmin * (1 - 1e-6) || $finger > $wmax * (1 + 1e-6)} {
        error "-w [format %g [dict get $options w]]: each of $fingers fingers must be from [format %g $wmin] to [format %g $wmax] m wide for [copump::device::short $device]" {} {COPUMP USAGE}
    }
    set lmin [copump::device::get $device lmin]
    set lmax [copump::device::get $device lmax]
    set length [dict get $options l]
    if {$length < $lmin * (1 - 1e-6) || $length > $lmax * (1 + 1e-6)} {
        error "-l [format %g $length]: must be from [format %g $lmin] to [format %g $lmax] m for [copump::device::short $device]" {} {COPUMP USAGE}
    }
    if {[dict exists $options header]} {
        set header [dict get $options header]
        if {![file exists $header]} {
            error "-header $header: no such file" {} {COPUMP USAGE}
        }
        if {![file isfile $header] || ![file readable $header]} {
            error "-header $header: not a readable file" {} {COPUMP USAGE}
        }
    }
    return $options
}

# the parameter file's folder must already be there, so that a mistyped path fails before ngspice runs
proc copump::characterise::out_checked {out} {
    set folder [file dirname $out]
    if {[file isdirectory $out]} {
        error "-out $out: is a folder, not a file" {} {COPUMP USAGE}
    }
    if {![file exists $folder]} {
        error "-out $out: no folder $folder" {} {COPUMP USAGE}
    }
    if {![file isdirectory $folder]} {
        error "-out $out: $folder is not a folder" {} {COPUMP USAGE}
    }
    if {![file writable $folder] || ([file exists $out] && ![file writable $out])} {
        error "-out $out: not writable" {} {COPUMP USAGE}
    }
}

# models and temperature lines; a header that sets its own temperature must agree with -temp
proc copump::characterise::model_lines {options} {
    set temp [dict get $options temp]
    if {![dict exists $options header]} {
        return [list [copump::spice::kit_models [dict get $options process]] ".temp $temp"]
    }
    set header [file normalize [dict get $options header]]
    set in [open $header]
    set text [read $in]
    close $in
    set lines [list ".include $header"]
    set set_temp [regexp -inline -line -nocase {^\s*\.temp\s+(\S+)} $text]
    if {$set_temp eq ""} {
        lappend lines ".temp $temp"
    } elseif {![string is double -strict [lindex $set_temp 1]] || abs([lindex $set_temp 1] - $temp) > 1e-9} {
        copump::fail "-header [dict get $options header] runs at [lindex $set_temp 1] C, not at -temp [format %g $temp]"
    }
    return $lines
}

proc copump::characterise::dut {name options area perimeter} {
    set device [dict get $options device]
    set fingers [dict get $options fingers]
    set width [expr {[dict get $options w] / $fingers * 1e6}]
    set length [expr {[dict get $options l] * 1e6}]
    set lines [list ".subckt $name d g s b"]
    for {set finger 1} {$finger <= $fingers} {incr finger} {
        lappend lines [format "x%d d g s b %s w=%.6g l=%.6g as=%.6g ad=%.6g ps=%.6g pd=%.6g" \
            $finger $device $width $length $area $area $perimeter $perimeter]
    }
    lappend lines .ends
    return [join $lines \n]
}

# the sweeps of one device, as an ngspice deck with its control script
proc copump::characterise::deck {options} {
    variable vds_low
    variable sweep_low
    variable body_high
    variable step
    variable extra_perimeter
    variable frequency
    variable diode_below
    variable reverse_low
    variable reverse_points

    set rating [copump::device::get [dict get $options device] rating]
    set finger [expr {[dict get $options w] / [dict get $options fingers] * 1e6}]
    set extension [expr {[dict get $options e] * 1e6}]
    set area [expr {$finger * $extension}]
    set perimeter [expr {2 * ($finger + $extension)}]

    set lines [list "* copump characterise [dict get $options device]"]
    lappend lines {*}[model_lines $options]
    lappend lines ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15"
    lappend lines [dut copump_dut $options $area $perimeter]
    lappend lines [dut copump_dut_area $options [expr {2 * $area}] $perimeter]
    lappend lines [dut copump_dut_edge $options $area [expr {$perimeter + $extra_perimeter * 1e6}]]
    lappend lines [string map [list @vds_low@ $vds_low @ln_low@ [format %.9g [expr {log($reverse_low)}]]] {
* transfer grid at vsb = 0
vgrid_g gg 0 0
vgrid_d gd 0 0
xgrid gd gg 0 0 copump_dut

* threshold against source-body voltage
vbody_g bg bs 0
vbody_d bd bs @vds_low@
vbody_s bs 0 0
xbody bd bg bs 0 copump_dut

* diode-connected at source levels; the second device has its source on its drain, so it
* carries the drain junction's current alone, which is taken off the first one's
vdiode_v dd ds 0
vdiode_s ds 0 0
vdiode_i dd dm 0
xdiode dm dm ds 0 copump_dut
vdiode_j dd dj 0
xdiode_j dj dd dd 0 copump_dut

* reverse branch, the source held and the gate and drain below it by exp(v(rx)), so that a linear
* sweep of vreverse_x is a log grid of reverse voltage; a companion device as above
vreverse_s rs 0 0
vreverse_x rx 0 @ln_low@
breverse rd rs v = -exp(v(rx))
vreverse_i rd rm 0
xreverse rm rm rs 0 copump_dut
vreverse_j rd rj 0
xreverse_j rj rd rd 0 copump_dut

* junctions, three geometries
vjunction j 0 dc 0 ac 1
vjunction_g jg 0 0
vjunction_b1 jb1 0 0
vjunction_b2 jb2 0 0
vjunction_b3 jb3 0 0
xjunction1 j jg j jb1 copump_dut
xjunction2 j jg j jb2 copump_dut_area
xjunction3 j jg j jb3 copump_dut_edge

* gate capacitances at vds = 0
vgate_g cg 0 dc 0 ac 1
vgate_d cd 0 0
vgate_s cs 0 0
vgate_b cb 0 0
xgate cd cg cs cb copump_dut
}]

    set grid_vds [concat {0.05 0.1 0.15 0.2 0.3 0.4 0.5} [steps 0.6 $rating 0.1]]
    set body_vsb {0 0.25 0.5 0.75 1 1.5 2 2.5 3 4 5 6 7 8 9 10 11}
    set diode_vs [concat $diode_below $body_vsb]
    set junction_vr {0 0.1 0.25 0.5 0.75 1 1.5 2 3 4 5 6 7 8 9 10 11}
    set gate_vg [steps $sweep_low $rating 0.05]

    # the body sweep runs last: a 40-finger device took minutes over the reverse
    # sweep after it, even with a reset between them
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "set appendwrite"
    lappend lines "foreach vs $diode_vs" \
        "  alter vdiode_s dc = \$vs" \
        "  dc vdiode_v 0 $rating $step" \
        "  let vs_diode = v(ds)" \
        "  let id = i(vdiode_i) - i(vdiode_j)" \
        "  wrdata diode.txt vs_diode id" \
        end reset
    set breakdown [copump::device::get [dict get $options device] breakdown]
    foreach vs $diode_vs {
        lappend lines "alter vreverse_s dc = $vs"
        foreach sweep [reverse_sweeps $vs $breakdown] {
            lappend lines $sweep \
                "let vs_reverse = v(rs)" \
                "let vr_reverse = v(rs) - v(rd)" \
                "let ir = i(vreverse_j) - i(vreverse_i)" \
                "wrdata reverse.txt vs_reverse vr_reverse ir"
        }
    }
    lappend lines reset
    lappend lines "foreach vr $junction_vr" \
        "  alter vjunction dc = \$vr" \
        "  alter vjunction_g dc = \$vr" \
        "  ac lin 1 $frequency $frequency" \
        "  let omega = 2 * pi * real(frequency)" \
        "  let vr_junction = omega * 0 + \$vr" \
        "  let c1 = imag(i(vjunction_b1)) / omega" \
        "  let c2 = imag(i(vjunction_b2)) / omega" \
        "  let c3 = imag(i(vjunction_b3)) / omega" \
        "  wrdata junction.txt vr_junction c1 c2 c3" \
        end reset
    lappend lines "foreach vg $gate_vg" \
        "  alter vgate_g dc = \$vg" \
        "  ac lin 1 $frequency $frequency" \
        "  let omega = 2 * pi * real(frequency)" \
        "  let vg_gate = omega * 0 + \$vg" \
        "  let cgd = imag(i(vgate_d)) / omega" \
        "  let cgs = imag(i(vgate_s)) / omega" \
        "  let cgb = imag(i(vgate_b)) / omega" \
        "  wrdata gate.txt vg_gate cgd cgs cgb" \
        end reset
    lappend lines "foreach vds $grid_vds" \
        "  alter vgrid_d dc = \$vds" \
        "  dc vgrid_g $sweep_low $rating $step" \
        "  let vds_grid = v(gd)" \
        "  let id = -i(vgrid_d)" \
        "  wrdata grid.txt vds_grid id" \
        end reset
    lappend lines "foreach vsb $body_vsb" \
        "  alter vbody_s dc = \$vsb" \
        "  dc vbody_g $sweep_low $body_high $step" \
        "  let vsb_body = v(bs)" \
        "  let id = -i(vbody_d)" \
        "  wrdata body.txt vsb_body id" \
        end
    lappend lines .endc .end
    return [join $lines \n]\n
}

# top of the reverse sweep at a source level, under junction breakdown; the gate and drain go no lower
# than the lowest source level, which is as far below VSS as a chain node swings, and one triode window more
proc copump::characterise::reverse_top {vs breakdown} {
    variable reverse_max
    variable triode_window
    variable diode_below
    set lowest [tcl::mathfunc::min {*}$diode_below]
    return [expr {min($reverse_max, $vs - $lowest + $triode_window, $breakdown)}]
}

# dc lines of one level's reverse sweep in ln vr: the log grid up to the drain junction's onset or
# the top, then steps of at most junction_step of drain voltage, or the top alone, ending on the top
proc copump::characterise::reverse_sweeps {vs breakdown} {
    variable reverse_low
    variable reverse_points
    variable reverse_dense
    variable reverse_dense_points
    variable junction_onset
    variable junction_step
    set top [reverse_top $vs $breakdown]
    set ln_low [expr {log($reverse_low)}]
    set ln_step [expr {log(10.0) / $reverse_points}]
    variable triode_window
    set onset [expr {max($vs + $junction_onset, 2.0 * $triode_window)}]
    set start [expr {$onset < $top ? $onset : $top}]
    set sweeps {}
    set ln_dense [expr {log($reverse_dense)}]
    set dense_step [expr {log(10.0) / $reverse_dense_points}]
    set ln_end [expr {log($start) - 0.1 * $dense_step}]
    if {min($ln_end, $ln_dense - 0.1 * $ln_step) >= $ln_low} {
        lappend sweeps [format "dc vreverse_x %.9g %.9g %.9g" $ln_low [expr {min($ln_end, $ln_dense - 0.1 * $ln_step)}] $ln_step]
    }
    if {$ln_end >= $ln_dense} {
        lappend sweeps [format "dc vreverse_x %.9g %.9g %.9g" $ln_dense $ln_end $dense_step]
    }
    set count [expr {$start < $top ? int(ceil(log($top / $start) / log(1.0 + $junction_step / $top))) : 0}]
    if {$count == 0} {
        lappend sweeps [format "dc vreverse_x %.9g %.9g %.9g" [expr {log($top)}] [expr {log($top)}] $ln_step]
    } else {
        set fine [expr {log($top / $start) / $count}]
        lappend sweeps [format "dc vreverse_x %.9g %.9g %.9g" [expr {log($start)}] [expr {log($top) + 0.5 * $fine}] $fine]
    }
    return $sweeps
}

# levels {vs largest top} of a reverse table {{vs vr ir} ...} whose largest vr is short of the
# level's top or a whole grid step past it, a level with no rows giving an empty largest
proc copump::characterise::reverse_reach {table levels breakdown} {
    variable reverse_points
    if {![llength $levels]} {
        copump::fail "reverse branch check: no source levels"
    }
    foreach row $table {
        if {[llength $row] != 3 || ![string is double -strict [lindex $row 0]]
                || ![string is double -strict [lindex $row 1]] || !([lindex $row 1] > 0)} {
            copump::fail "reverse branch check: row '$row' is not a level and a voltage above zero with its current"
        }
    }
    set step [expr {10.0 ** (1.0 / $reverse_points)}]
    set misses {}
    foreach level $levels {
        set top [reverse_top $level $breakdown]
        set largest ""
        foreach row $table {
            lassign $row vs vr
            if {abs($vs - $level) < 1e-6 && ($largest eq "" || $vr > $largest)} {
                set largest $vr
            }
        }
        # 1 ppm for the six digits that wrdata and the parameter file keep
        if {$largest eq "" || $largest < $top * (1 - 1e-6) || $largest >= $top * $step} {
            lappend misses [list $level $largest $top]
        }
    }
    return $misses
}

# rows whose column lies in [low, high]; the margin is relative, since a window may be
# of currents of a few nA as well as of volts
proc copump::characterise::select {rows column low high} {
    set margin [expr {1e-9 * max(abs($low), abs($high))}]
    set kept {}
    foreach row $rows {
        set x [lindex $row $column]
        if {$x >= $low - $margin && $x <= $high + $margin} {
            lappend kept $row
        }
    }
    return $kept
}

proc copump::characterise::column {rows index} {
    return [lmap row $rows {lindex $row $index}]
}

proc copump::characterise::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# rows of one sweep value, matched to 1 uV since wrdata rounds the written bias
proc copump::characterise::block {rows column value} {
    set kept {}
    foreach row $rows {
        if {abs([lindex $row $column] - $value) < 1e-6} {
            lappend kept $row
        }
    }
    if {[llength $kept] == 0} {
        copump::fail "ngspice wrote no rows at [format %g $value] V"
    }
    return $kept
}

# the row whose column lies closest to value, the lower one on a tie
proc copump::characterise::nearest {rows column value} {
    set best ""
    foreach row $rows {
        set distance [expr {abs([lindex $row $column] - $value)}]
        if {$best eq "" || $distance < $best_distance
                || ($distance == $best_distance && [lindex $row $column] < [lindex $best $column])} {
            set best $row
            set best_distance $distance
        }
    }
    return $best
}

# gate voltage of rows {vgs x id} at which the current rises through the criterion
proc copump::characterise::threshold {rows current what} {
    set xs {}
    set ys {}
    foreach row $rows {
        set id [lindex $row 2]
        if {$id > 0} {
            lappend xs [lindex $row 0]
            lappend ys [expr {log($id)}]
        }
    }
    return [copump::fit::crossing $xs $ys [expr {log($current)}] $what]
}

# what every group needs from the options
proc copump::characterise::context {options} {
    variable criterion
    set device [dict get $options device]
    set width [dict get $options w]
    set length [dict get $options l]
    set ratio [expr {$width / $length}]
    return [dict create width $width length $length ratio $ratio \
        fingers [dict get $options fingers] extension [dict get $options e] \
        rating [copump::device::get $device rating] breakdown [copump::device::get $device breakdown] \
        vt [thermal_voltage [dict get $options temp]] current [expr {$criterion * $ratio}]]
}

proc copump::characterise::sweeps {folder} {
    return [dict create \
        grid [copump::spice::read_table [file join $folder grid.txt] {vds_grid id}] \
        body [copump::spice::read_table [file join $folder body.txt] {vsb_body id}] \
        reverse [copump::spice::read_table [file join $folder reverse.txt] {vs_reverse vr_reverse ir}] \
        diode [copump::spice::read_table [file join $folder diode.txt] {vs_diode id}] \
        junction [copump::spice::read_table [file join $folder junction.txt] {vr_junction c1 c2 c3}] \
        gate [copump::spice::read_table [file join $folder gate.txt] {vg_gate cgd cgs cgb}]]
}

proc copump::characterise::fit_threshold {sweeps context} {
    variable vds_low
    set rows [block [dict get $sweeps grid] 1 $vds_low]
    return [dict create vth [threshold $rows [dict get $context current] threshold]]
}

proc copump::characterise::fit_weak {sweeps context vth} {
    variable vds_low
    dict with context {}
    set grid [dict get $sweeps grid]
    set low_rows [block $grid 1 $vds_low]

    # slope and intercept from a decade to three below the criterion
    set window [select $low_rows 2 [expr {$current / 1000}] [expr {$current / 10}]]
    lassign [copump::fit::line [column $window 0] [lmap row $window {expr {log([lindex $row 2])}}] weak-inversion] \
        intercept slope rms
    if {$slope <= 0} {
        copump::fail "weak-inversion fit did not converge: the current falls with gate voltage"
    }
    set n [expr {1.0 / ($slope * $vt)}]
    if {$n < 1.0 || $n > 5.0} {
        copump::fail "weak-inversion fit did not converge: slope factor n = [format %.4g $n] is outside 1 to 5"
    }

    # drain coefficient, at the grid gate voltage nearest a hundredth of the criterion
    set reference ""
    foreach row $low_rows {
        set id [lindex $row 2]
        if {$id > 0 && ($reference eq "" || abs(log($id * 100 / $current)) < $distance)} {
            set reference [lindex $row 0]
            set distance [expr {abs(log($id * 100 / $current))}]
        }
    }
    set drain_rows [select [block $grid 0 $reference] 1 $vds_low 0.5]
    set ys [lmap row $drain_rows {expr {[lindex $row 2] / (1 - exp(-[lindex $row 1] / $vt))}}]
    lassign [copump::fit::line [column $drain_rows 1] $ys weak-inversion-drain] base rise drain_rms
    if {$base <= 0} {
        copump::fail "weak-inversion drain fit did not converge: its current extrapolates below zero at zero drain voltage"
    }
    set lambda_sub [expr {$rise / $base}]
    set is0 [expr {exp($intercept) / ($ratio * (1 - exp(-$vds_low / $vt)) * (1 + $lambda_sub * $vds_low))}]
    return [dict create is0 $is0 n $n lambda_sub $lambda_sub \
        residual [dict create weak $rms lambda_sub [expr {$drain_rms / $base}]]]
}

proc copump::characterise::fit_saturation {sweeps context vth} {
    dict with context {}
    set grid [dict get $sweeps grid]
    set top_rows [block $grid 1 [lindex [nearest $grid 1 $rating] 1]]
    set sat_vds [lindex $top_rows 0 1]

    # drain coefficient over the upper half of the rated drain voltage
    set gate_voltage [lindex [nearest $top_rows 0 [expr {$vth + 0.25}]] 0]
    set flat_rows [select [block $grid 0 $gate_voltage] 1 [expr {$sat_vds / 2}] $sat_vds]
    lassign [copump::fit::line [column $flat_rows 1] [column $flat_rows 2] saturation-drain] base rise drain_rms
    if {$base <= 0} {
        copump::fail "saturation drain fit did not converge: its current extrapolates below zero"
    }
    set lambda_sat [expr {$rise / $base}]

    # square law from 0.1 to 0.4 V of overdrive
    set window [select $top_rows 0 [expr {$vth + 0.1}] [expr {$vth + 0.4}]]
    set roots [lmap row $window {expr {sqrt(max([lindex $row 2], 0.0))}}]
    lassign [copump::fit::line [column $window 0] $roots saturation] root_intercept root_slope rms
    if {$root_slope <= 0} {
        copump::fail "saturation fit did not converge: the current falls with gate voltage"
    }
    return [dict create \
        mu_cox_rated [expr {2 * $root_slope ** 2 / ($ratio * (1 + $lambda_sat * $sat_vds))}] \
        vth_sat_rated [expr {-$root_intercept / $root_slope}] lambda_sat_rated $lambda_sat sat_vds $sat_vds \
        residual [dict create sat_rated [expr {$rms / [mean $roots]}] lambda_sat_rated [expr {$drain_rms / $base}]]]
}

# the law of doc/model.md at every source level of the diode-connected sweep, fitted on ln i from
# the floor under the criterion to the window's top, which stays clear of junction breakdown;
# the fit starts at vs = 0 and walks outwards from each level's answer
proc copump::characterise::fit_diode {sweeps context vth weak} {
    variable diode_share
    variable diode_floor
    variable diode_low
    variable diode_margin
    dict with context {}
    set diode [dict get $sweeps diode]
    set vfit [expr {$diode_share * $rating}]
    set levels [lsort -real -unique [column $diode 1]]
    set origin [lsearch -exact -real $levels 0.0]
    if {$origin < 0} {
        copump::fail "diode-connected fit did not converge: no sweep with the source at 0 V"
    }
    set origin [lindex $levels $origin]
    set rows [dict create]
    foreach level $levels {
        set top [expr {min($vfit, $breakdown - $level - $diode_margin)}]
        dict set rows $level [lmap row [block $diode 1 $level] {
            lassign $row v vs i
            if {$v < $diode_low - 1e-9 || $v > $top + 1e-9 || !($i >= $current * $diode_floor)} {
                continue
            }
            list $v $i
        }]
    }

    # start at vs = 0: threshold and slope of the weak fit, current matched at the window's top
    set points [lsort -real -index 0 [dict get $rows $origin]]
    if {[llength $points] < 8} {
        copump::fail "diode-connected fit did not converge: [llength $points] points at 0 V, at least 8 needed"
    }
    set start [list 0.0 $vth [dict get $weak n] 1.0 5.0 0.0]
    lassign [lindex $points end] v i
    set unit [lindex [copump::law::level $start $v $vt $vfit $ratio] 0]
    lset start 3 [expr {$i / $ratio * exp(-$unit)}]

    set fitted [dict create]
    set upward {}
    set downward {}
    foreach level $levels {
        if {$level >= 0} {
            lappend upward $level
        } else {
            set downward [linsert $downward 0 $level]
        }
    }
    foreach order [list $upward $downward] {
        set previous [expr {[dict exists $fitted $origin] ? [dict get $fitted $origin] : $start}]
        foreach level $order {
            set row [copump::law::fit_level [dict get $rows $level] [lreplace $previous 0 0 $level] \
                $vt $vfit $ratio "diode-connected at [format %g $level] V"]
            dict set fitted $level $row
            set previous $row
        }
    }
    set table [lmap level $levels {dict get $fitted $level}]
    set worst [tcl::mathfunc::max {*}[lmap row $table {lindex $row 6}]]
    return [dict create diode $table diode_vfit $vfit residual [dict create diode $worst]]
}

# the kit's short devices lose threshold again at high vsb, which the linear term takes up
proc copump::characterise::fit_body {sweeps context} {
    set body [dict get $sweeps body]
    set table {}
    foreach vsb [lsort -real -unique [column $body 1]] {
        set rows [block $body 1 $vsb]
        lappend table [list $vsb [threshold $rows [dict get $context current] "body-effect at [format %g $vsb] V"]]
    }
    set zero [lindex $table 0 1]
    set shifts [lmap row $table {expr {[lindex $row 1] - $zero}}]
    lassign [copump::fit::body [column $table 0] $shifts body-effect] gamma kappa phi rms
    return [dict create gamma $gamma kappa $kappa phi $phi vsb_max [lindex $table end 0] vth_vsb $table \
        residual [dict create body $rms]]
}

# area and perimeter from the differences of three geometries; the gate-edge remainder
# holds intrinsic charge as well and follows no grading law, so it stays a table
proc copump::characterise::fit_junction {sweeps context} {
    variable extra_perimeter
    dict with context {}
    set finger [expr {$width / $fingers}]
    set area [expr {$finger * $extension}]
    set perimeter [expr {2 * ($finger + $extension)}]
    set junction [dict get $sweeps junction]
    set vrs [column $junction 1]
    set area_values {}
    set perimeter_values {}
    set edge_table {}
    foreach row $junction {
        lassign $row frequency vr c1 c2 c3
        set cj [expr {($c2 - $c1) / (2 * $fingers * $area)}]
        set cjsw [expr {($c3 - $c1) / (2 * $fingers * $extra_perimeter)}]
        lappend area_values $cj
        lappend perimeter_values $cjsw
        lappend edge_table [list $vr [expr {($c1 - 2 * $fingers * ($area * $cj + $perimeter * $cjsw)) / (2 * $width)}]]
    }
    lassign [copump::fit::graded $vrs $area_values junction-area] cj mj pbj cj_rms
    lassign [copump::fit::graded $vrs $perimeter_values junction-perimeter] cjsw mjsw pbsw cjsw_rms
    return [dict create cj $cj mj $mj pbj $pbj cjsw $cjsw mjsw $mjsw pbsw $pbsw cedge $edge_table \
        residual [dict create cj $cj_rms cjsw $cjsw_rms]]
}

# overlap well below threshold, where no channel charge adds to it; oxide from the
# strong-inversion gate capacitance less that
proc copump::characterise::fit_gate {sweeps context vth} {
    dict with context {}
    set gate [dict get $sweeps gate]
    set off_rows [select $gate 1 [expr {$vth - 1.0}] [expr {$vth - 0.6}]]
    if {[llength $off_rows] < 3} {
        copump::fail "overlap fit did not converge: fewer than 3 gate biases 0.6 to 1 V below threshold"
    }
    set overlaps [lmap row $off_rows {expr {[lindex $row 2] / $width}}]
    set cov [mean $overlaps]
    set off [mean [lmap row $off_rows {expr {[lindex $row 2] + [lindex $row 3]}}]]
    set strong [nearest $gate 1 [expr {min($vth + 1.0, $rating)}]]
    set cox [expr {([lindex $strong 2] + [lindex $strong 3] - $off) / ($width * $length)}]
    if {$cov <= 0 || $cox <= 0} {
        copump::fail "gate capacitance fit did not converge: overlap [format %g $cov] F/m, oxide [format %g $cox] F/m2"
    }
    set spread [expr {([tcl::mathfunc::max {*}$overlaps] - [tcl::mathfunc::min {*}$overlaps]) / $cov}]
    return [dict create cov $cov cox $cox residual [dict create overlap $spread]]
}

# reverse branch at every source level from the grid's first point; the drain junction's current
# is already taken off, so what is left must flow backwards
proc copump::characterise::fit_reverse {sweeps} {
    variable reverse_floor
    set table {}
    foreach row [lsort -real -index 1 [lsort -real -index 2 [dict get $sweeps reverse]]] {
        lassign $row scale vs vr ir
        if {!($ir > -$reverse_floor)} {
            copump::fail "reverse branch at [format %g $vs] V: the current at [format %g $vr] V does not flow backwards"
        }
        lappend table [list $vs $vr [expr {max($ir, $reverse_floor)}]]
    }
    return [dict create reverse $table residual {}]
}

# the reverse table, refused when a level's sweep stopped short of its top, since the law would
# then extrapolate where it should read a measured current
proc copump::characterise::reverse_checked {sweeps context} {
    set group [fit_reverse $sweeps]
    set levels [lsort -real -unique [column [dict get $sweeps diode] 1]]
    foreach miss [reverse_reach [dict get $group reverse] $levels [dict get $context breakdown]] {
        lassign $miss level largest top
        if {$largest eq ""} {
            copump::fail "reverse branch at [format %g $level] V: ngspice wrote no rows"
        }
        copump::fail "reverse branch at [format %g $level] V: the sweep ends at [format %g $largest] V, not within a grid step past its top of [format %g $top] V"
    }
    return $group
}

# the triode law at every diode level whose constant-current threshold lies below zero, on both
# branches inside the window about v = 0
proc copump::characterise::fit_triode {sweeps context thresholds} {
    variable triode_window
    set diode [dict get $sweeps diode]
    set reverse [dict get $sweeps reverse]
    set table {}
    set residual {}
    foreach level [lsort -real -unique [column $diode 1]] {
        if {[copump::law::interpolate $thresholds $level] >= 0} {
            continue
        }
        set points {}
        foreach row [block $diode 1 $level] {
            lassign $row v vs i
            if {$v > 1e-9 && $v <= $triode_window + 1e-9} {
                lappend points [list $v $i]
            }
        }
        foreach row [block $reverse 1 $level] {
            lassign $row scale vs vr ir
            if {$vr <= $triode_window + 1e-9} {
                lappend points [list [expr {-$vr}] [expr {-$ir}]]
            }
        }
        lappend table [copump::law::fit_triode $points $level [dict get $context ratio] "triode at [format %g $level] V"]
    }
    if {[llength $table]} {
        set residual [dict create triode [tcl::mathfunc::max {*}[lmap row $table {lindex $row 3}]]]
    }
    return [dict create triode $table triode_window $triode_window residual $residual]
}

# every group, from the sweep files of a run folder
proc copump::characterise::fit {folder options} {
    variable criterion
    variable vds_low
    set context [context $options]
    set sweeps [sweeps $folder]
    set result [dict create vt [dict get $context vt] vth_current $criterion vth_vds $vds_low]
    set residual {}
    set vth [dict get [fit_threshold $sweeps $context] vth]
    dict set result vth $vth
    set weak [fit_weak $sweeps $context $vth]
    set body [fit_body $sweeps $context]
    foreach group [list $weak [fit_saturation $sweeps $context $vth] [fit_diode $sweeps $context $vth $weak] $body \
            [fit_gate $sweeps $context $vth] [fit_junction $sweeps $context] [reverse_checked $sweeps $context] \
            [fit_triode $sweeps $context [dict get $body vth_vsb]]] {
        set residual [dict merge $residual [dict get $group residual]]
        set result [dict merge $result [dict remove $group residual]]
    }
    dict set result residual $residual
    return $result
}

proc copump::characterise::command_line {options} {
    set words [list copump characterise -device [copump::device::short [dict get $options device]] \
        -process [dict get $options process] -temp [format %g [dict get $options temp]]]
    if {[dict exists $options header]} {
        lappend words -header [dict get $options header]
    }
    foreach name {w l} {
        lappend words -$name [format %g [dict get $options $name]]
    }
    lappend words -fingers [dict get $options fingers] -e [format %g [dict get $options e]]
    return [join $words]
}

proc copump::characterise::run {options} {
    global env
    set options [options_checked $options]
    set out [dict get $options out]
    out_checked $out
    if {[dict exists $options dir]} {
        set folder [dict get $options dir]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder [file join $env(SIGNOFF_DIR) characterise]
    } else {
        set folder [file join build characterise [file rootname [file tail $out]]]
    }
    file delete -force $folder
    file mkdir $folder

    set deck [file join $folder characterise.sp]
    set handle [open $deck w]
    puts -nonewline $handle [deck $options]
    close $handle
    copump::spice::run $deck
    set fitted [fit $folder $options]

    if {[dict exists $options header]} {
        set models [file normalize [dict get $options header]]
    } else {
        set models "kit [dict get $options process]"
    }
    set params [dict create device [copump::device::short [dict get $options device]] \
        process [dict get $options process] temp [dict get $options temp] models $models \
        w [dict get $options w] l [dict get $options l] fingers [dict get $options fingers] e [dict get $options e]]
    set params [dict merge $params $fitted]
    if {[dict get $options json]} {
        set text [copump::report::json $params [copump::params::json_types $params]]
    } else {
        set text [report $params]
    }
    copump::params::write $out $params [command_line $options]
    puts $text
}

proc copump::characterise::report {params} {
    variable keys
    set rows {}
    foreach {key unit meaning} $keys {
        lappend rows [list $key [format %.5g [dict get $params $key]] $unit $meaning]
    }
    dict for {group value} [dict get $params residual] {
        lappend rows [list "residual $group" [format %.3g $value] {} "fit residual"]
    }
    set title "[dict get $params device] [dict get $params process] [format %g [dict get $params temp]] C, W [format %g [dict get $params w]] m in [dict get $params fingers], L [format %g [dict get $params l]] m"
    return "$title\n[copump::report::table {parameter value unit meaning} $rows]"
}

copump::register characterise "device parameters for one device, process and temperature, from ngspice" \
    $copump::characterise::spec copump::characterise::run
