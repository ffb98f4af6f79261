namespace eval copump::model {
    variable pi [expr {acos(-1.0)}]
    variable quadrature {}
    # steps of the last high-power march, the first guesses of the next
    variable warm_steps {}
    # the last march, so that a converged set need not walk its answer again
    variable recent {}
    # regime band, in units of n'VT either side of zero peak overdrive; set on the agree runs of
    # doc/model.md, Regime, where the low-power set lay 20 to 25% low at 2.2 to 2.4 n'VT below zero
    variable band_width 4.0
}

# gauss-legendre nodes and weights on [-1, 1]
proc copump::model::legendre {count} {
    variable pi
    set points {}
    for {set i 1} {$i <= $count} {incr i} {
        set x [expr {cos($pi * ($i - 0.25) / ($count + 0.5))}]
        for {set pass 0} {$pass < 100} {incr pass} {
            set p0 1.0
            set p1 $x
            for {set k 2} {$k <= $count} {incr k} {
                set p2 [expr {((2 * $k - 1) * $x * $p1 - ($k - 1) * $p0) / $k}]
                set p0 $p1
                set p1 $p2
            }
            set slope [expr {$count * ($x * $p1 - $p0) / ($x * $x - 1)}]
            set change [expr {$p1 / $slope}]
            set x [expr {$x - $change}]
            if {abs($change) < 1e-15} {
                break
            }
        }
        lappend points [list $x [expr {2.0 / ((1 - $x * $x) * $slope * $slope)}]]
    }
    return $points
}
set copump::model::quadrature [copump::model::legendre 20]

# the chain's constants from a parameter file and the point's conditions
proc copump::model::chain {params settings} {
    set n [dict get $settings n]
    set w [dict get $settings w]
    set l [dict get $settings l]
    set ratios [expr {[dict exists $settings ratios] ? [dict get $settings ratios] : [lrepeat $n 1.0]}]
    if {[llength $ratios] != $n} {
        error "chain: [llength $ratios] swing ratios for $n devices"
    }
    # ideal couplers: odd nodes follow RF and even nodes stay at VSS
    if {[dict exists $settings amplitudes]} {
        set amplitudes [dict get $settings amplitudes]
    } else {
        set amplitudes {}
        for {set k 1} {$k < $n} {incr k} {
            lappend amplitudes [expr {$k % 2 ? 1.0 : 0.0}]
        }
    }
    if {[llength $amplitudes] != $n - 1} {
        error "chain: [llength $amplitudes] node amplitudes for $n devices"
    }
    set finger [expr {[dict get $params w] / [dict get $params fingers]}]
    # the single form holds every device at the law of a source at VSS
    set law [copump::law::from_params $params $w $l]
    if {[dict get $settings form] eq "single"} {
        dict set law rows [list [lindex [dict get $law rows] [lsearch -exact -real -index 0 [dict get $law rows] 0.0]]]
    }
    lassign [copump::law::weak $law 0.0] ln_alpha n_weak
    set chain [dict create \
        n $n w $w l $l rl [dict get $settings rl] pin [dict get $settings pin] \
        form [dict get $settings form] high [dict get $settings high] ratios $ratios amplitudes $amplitudes \
        cin_network [expr {[dict exists $settings cin_network] ? [dict get $settings cin_network] : 0.0}] \
        sets [list low [expr {[dict get $settings high] eq "printed" ? "printed" : "high"}]] printed_exponent 0.4 \
        law $law source_gains [source_gains $ratios $amplitudes] \
        alpha [expr {exp($ln_alpha)}] \
        beta [expr {[dict get $params mu_cox_rated] * $w / $l}] \
        vt [dict get $params vt] nvt [expr {$n_weak * [dict get $params vt]}] \
        fingers [expr {max(1, round($w / $finger))}]]
    foreach key {vth lambda_sub vth_vsb vsb_max e cov cox cj mj pbj cjsw mjsw pbsw cedge} {
        dict set chain $key [dict get $params $key]
    }
    dict set chain vth_sat [dict get $params vth_sat_rated]

    # limits of the device voltages
    dict set chain vsb_min [tcl::mathfunc::min {*}[lmap row [dict get $params diode] {lindex $row 0}]]
    foreach key {rating breakdown} {
        dict set chain $key [copump::device::get [dict get $params device] $key]
    }
    return $chain
}

# threshold shift from the body effect at a source level; zero in the single form
proc copump::model::shift {chain vsb} {
    if {[dict get $chain form] eq "single"} {
        return 0.0
    }
    return [expr {[copump::law::interpolate [dict get $chain vth_vsb] $vsb] - [dict get $chain vth]}]
}

# the source's swing over the device's own, with its sign: device k joins node k-1 (amplitude
# a_(k-1)) to node k (a_k), so over the period its source sits at V_k + g_k a cos(theta) while it
# sees v = a cos(theta) - s_k, with g_k = a_k sign(a_(k-1) - a_k) / |a_(k-1) - a_k|
proc copump::model::source_gains {ratios amplitudes} {
    set gains {}
    set below 0.0
    foreach ratio $ratios amplitude [concat $amplitudes 0.0] {
        set difference [expr {$below - $amplitude}]
        lappend gains [expr {$ratio > 0 && $difference != 0 ? $amplitude / $difference : 0.0}]
        set below $amplitude
    }
    return $gains
}

# the source level at which the low-power law and the threshold are taken; VSS in the single form
proc copump::model::level_of {chain level} {
    return [expr {[dict get $chain form] eq "single" ? 0.0 : $level}]
}

# per device: swing, step, and the body-shifted constants, from node levels
# a device's law is triode where its threshold lies below zero at its source level, diode where
# it does not, and both where its source swings across that level within the period
proc copump::model::devices {chain va levels} {
    set devices {}
    set below 0.0
    set k 0
    set law [dict get $chain law]
    foreach level $levels ratio [dict get $chain ratios] gain [dict get $chain source_gains] {
        incr k
        set delta [shift $chain $level]
        lassign [copump::law::weak [dict get $chain law] [level_of $chain $level]] ln_alpha n
        set swing [expr {$ratio * $va}]
        set reach [expr {abs($gain) * $swing}]
        set native [copump::law::native $law [level_of $chain $level]]
        set law_name [expr {$native ? "triode" : "diode"}]
        if {[dict get $chain form] ne "single" && ([copump::law::native $law [expr {$level - $reach}]] != $native
                || [copump::law::native $law [expr {$level + $reach}]] != $native)} {
            set law_name both
        }
        lappend devices [dict create k $k swing $swing step [expr {$level - $below}] \
            source $level alpha [expr {exp($ln_alpha)}] nvt [expr {$n * [dict get $chain vt]}] \
            vth [expr {[dict get $chain vth] + $delta}] native $native law $law_name]
        set below $level
    }
    return $devices
}

# peaks of x above y and of y above x over the period, for two terminals given as level and amplitude,
# all amplitudes in phase
proc copump::model::peaks {x y} {
    lassign $x x_level x_amplitude
    lassign $y y_level y_amplitude
    set swing [expr {abs($x_amplitude - $y_amplitude)}]
    return [list [expr {max($x_level - $y_level + $swing, 0.0)}] [expr {max($y_level - $x_level + $swing, 0.0)}]]
}

# peak voltages of every device over the period, against its rating and the fitted ranges
# the terminals take the solver's own swings: the source moves by g_k a and the gate and drain by
# (1 + g_k) a, so the drain swings by exactly a against the source
proc copump::model::voltages {chain va levels} {
    set n [dict get $chain n]
    if {[llength $levels] != $n} {
        error "voltages: [llength $levels] levels for $n devices"
    }
    if {![string is double -strict $va] || !($va >= 0 && $va < 1e300)} {
        error "voltages: va '$va' is not a finite number at or above zero"
    }
    foreach level $levels {
        if {![string is double -strict $level] || !(abs($level) < 1e300)} {
            error "voltages: level '$level' is not a finite number"
        }
    }
    set body {0.0 0.0}
    set lists {vds_forward vds_reverse vgs_peaks vgd_peaks vgb_peaks vsb_peaks vsb_troughs}
    set result [dict create]
    foreach key $lists {
        dict set result $key {}
    }
    set rated ""
    set vgb_peak ""
    set vsb_peak ""
    set outside 0
    set reverse_outside 0
    set below 0.0
    set k 0
    foreach level $levels ratio [dict get $chain ratios] gain [dict get $chain source_gains] {
        incr k
        set swing [expr {$ratio * $va}]
        set lower [list $below [expr {(1 + $gain) * $swing}]]
        set upper [list $level [expr {$gain * $swing}]]
        set gate $lower
        set drain $lower
        set source $upper

        lassign [peaks $drain $source] vds_forward vds_reverse
        lassign [peaks $gate $source] vgs_forward vgs_reverse
        lassign [peaks $gate $drain] vgd_forward vgd_reverse
        set vgb [tcl::mathfunc::max {*}[peaks $gate $body]]
        set vsb [tcl::mathfunc::max {*}[peaks $source $body]]
        set reach [expr {abs($gain * $swing)}]
        set top [expr {$level + $reach}]
        set trough [expr {$level - $reach}]
        foreach key $lists value [list $vds_forward $vds_reverse [expr {max($vgs_forward, $vgs_reverse)}] \
                [expr {max($vgd_forward, $vgd_reverse)}] $vgb $vsb $trough] {
            dict lappend result $key $value
        }

        # the first of equal peaks is kept
        foreach {pair sense value} [list Vds forward $vds_forward Vds reverse $vds_reverse \
                Vgs forward $vgs_forward Vgs reverse $vgs_reverse Vgd forward $vgd_forward Vgd reverse $vgd_reverse] {
            if {$rated eq "" || $value > [lindex $rated 0]} {
                set rated [list $value $k $pair $sense]
            }
        }
        if {$vgb_peak eq "" || $vgb > [lindex $vgb_peak 0]} {
            set vgb_peak [list $vgb $k]
        }
        if {$vsb_peak eq "" || $vsb > [lindex $vsb_peak 0]} {
            set vsb_peak [list $vsb $k]
        }
        if {$top > [dict get $chain vsb_max] || $trough < [dict get $chain vsb_min]} {
            incr outside
        }
        if {$vds_reverse > [dict get $chain law reverse_top]} {
            incr reverse_outside
        }
        set below $level
    }
    lassign $rated rated_max rated_device rated_pair rated_sense
    return [dict merge $result [dict create \
        rating [dict get $chain rating] rated_max $rated_max rated_device $rated_device \
        rated_pair $rated_pair rated_sense $rated_sense over_rating [expr {$rated_max > [dict get $chain rating]}] \
        vgb_peak [lindex $vgb_peak 0] vgb_device [lindex $vgb_peak 1] \
        vsb_peak [lindex $vsb_peak 0] vsb_device [lindex $vsb_peak 1] \
        breakdown [dict get $chain breakdown] over_breakdown [expr {[lindex $vsb_peak 0] > [dict get $chain breakdown]}] \
        vsb_min [dict get $chain vsb_min] vsb_outside $outside reverse_outside $reverse_outside]]
}

# one step of the low-power set at the level below, for a trial step
proc copump::model::low_value {chain swing below load step} {
    lassign [copump::law::weak [dict get $chain law] [level_of $chain [expr {$below + $step}]]] ln_alpha n
    set nvt [expr {$n * [dict get $chain vt]}]
    set alpha [expr {exp($ln_alpha)}]
    set next [expr {$nvt * ($ln_alpha + [copump::bessel::ln_i0 [expr {$swing / $nvt}]] - log($load + $alpha))}]
    return [list $next $alpha $nvt]
}

# low-power step of one device from the first line of (6), with the law's alpha and n at the
# device's source level; a fixed point, which contracts by the slope of the law in vs, and bisection
# where it does not
proc copump::model::low_step {chain swing below load} {
    lassign [low_value $chain $swing $below $load 0.0] step
    for {set pass 0} {$pass < 60} {incr pass} {
        lassign [low_value $chain $swing $below $load $step] next alpha nvt
        if {abs($next - $step) < 1e-13} {
            return [list $next $alpha $nvt]
        }
        set step $next
    }
    set low [expr {-$swing - 1.0}]
    set high [expr {$swing + 1.0}]
    if {[lindex [low_value $chain $swing $below $load $low] 0] < $low
            || [lindex [low_value $chain $swing $below $load $high] 0] > $high} {
        copump::newton::outside "low-power step not settled"
    }
    for {set pass 0} {$pass < 100 && $high - $low > 1e-13} {incr pass} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [low_value $chain $swing $below $load $middle] 0] > $middle} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [low_value $chain $swing $below $load [expr {($low + $high) / 2.0}]]
}

# ln of forward over load plus reverse current for a high-power step, with its slope
proc copump::model::high_balance {chain swing below load step gain} {
    set source [expr {$below + $step}]
    lassign [forward $chain $swing $step $source $gain] forward_current forward_power forward_slope
    lassign [reverse $chain $swing $step $source $gain] reverse_current reverse_power reverse_slope
    if {$forward_current <= 0} {
        copump::newton::outside "no forward current"
    }
    set sink [expr {$load + $reverse_current}]
    return [list [expr {log($forward_current) - log($sink)}] \
        [expr {$forward_slope / $forward_current - $reverse_slope / $sink}] \
        [expr {$forward_power + $reverse_power}]]
}

# high-power step of one device: newton on the balance, kept inside a bracket that bisection shrinks.
# a warm guess from the last march is tried first without the check at the bracket's foot, which
# costs a quadrature; the balance falls with the step, so a root found this way is the only one
proc copump::model::high_step {chain swing below load guess gain {warm ""}} {
    set low [expr {-0.999 * $swing}]
    set high $swing
    if {$warm ne "" && $warm > $low && $warm < $high} {
        set step $warm
        for {set pass 0} {$pass < 6} {incr pass} {
            if {[catch {high_balance $chain $swing $below $load $step $gain} balance]} {
                break
            }
            lassign $balance value slope power
            if {abs($value) < 1e-12} {
                return [list $step $power]
            }
            if {!($slope < 0)} {
                break
            }
            set step [expr {$step - $value / $slope}]
            if {$step <= $low || $step >= $high} {
                break
            }
        }
    }
    if {[catch {high_balance $chain $swing $below $load $low $gain} balance] || [lindex $balance 0] <= 0} {
        copump::newton::outside "device cannot carry the load"
    }
    set step [expr {$guess > $low && $guess < $high ? $guess : ($low + $high) / 2.0}]
    for {set pass 0} {$pass < 100} {incr pass} {
        try {
            lassign [high_balance $chain $swing $below $load $step $gain] value slope power
        } trap {COPUMP DOMAIN} {} {
            set high $step
            set step [expr {($low + $high) / 2.0}]
            continue
        }
        if {$value > 0} {
            set low $step
        } else {
            set high $step
        }
        if {abs($value) < 1e-12 || $high - $low < 1e-13} {
            return [list $step $power]
        }
        set next [expr {$slope < 0 ? $step - $value / $slope : $low - 1.0}]
        if {$next <= $low || $next >= $high} {
            set next [expr {($low + $high) / 2.0}]
        }
        set step $next
    }
    copump::newton::outside "high-power step not settled"
}

# walks up the chain for a trial va and vo; returns the node levels and the power drawn
proc copump::model::march {chain set va vo} {
    variable warm_steps
    if {$set eq "printed"} {
        return [march_printed $chain $va $vo]
    }
    set steps {}
    set load [expr {$vo / [dict get $chain rl]}]
    set below 0.0
    set power 0.0
    set levels {}
    set guess [expr {$vo / [dict get $chain n]}]
    foreach ratio [dict get $chain ratios] gain [dict get $chain source_gains] {
        set swing [expr {$ratio * $va}]
        if {$set eq "low"} {
            lassign [low_step $chain $swing $below $load] step alpha nvt
            set power [expr {$power + $swing * ($load + $alpha) * [copump::bessel::ratio [expr {$swing / $nvt}]]}]
        } elseif {$set eq "printed_low"} {
            # the second line of (6) as printed, which adds a current to a power
            lassign [low_step $chain $swing $below $load] step alpha nvt
            set power [expr {$power + $load + $alpha * $swing * [copump::bessel::ratio [expr {$swing / $nvt}]]}]
        } else {
            set warm [lindex $warm_steps [llength $steps]]
            lassign [high_step $chain $swing $below $load $guess $gain $warm] step device_power
            set guess $step
            set power [expr {$power + $device_power}]
        }
        lappend steps $step
        set below [expr {$below + $step}]
        lappend levels $below
    }
    if {$set eq "high"} {
        set warm_steps $steps
    }
    variable recent [list $set $va $vo $levels $power]
    return [list $levels $power]
}

# the march of a set's answer, taken from the last walk where that was the answer's own; a
# solve clears it first, so a walk of another chain is never taken
proc copump::model::answer_march {chain set va vo} {
    variable recent
    lassign $recent last_set last_va last_vo levels power
    if {$last_set eq $set && $last_va == $va && $last_vo == $vo} {
        return [list $levels $power]
    }
    return [march $chain $set $va $vo]
}

# residuals in ln va and ln vo: the top level against vo, and the power against pin
proc copump::model::residual {chain set x} {
    lassign $x ln_va ln_vo
    set va [expr {exp($ln_va)}]
    set vo [expr {exp($ln_vo)}]
    if {!($va > 0 && $va < 1e300 && $vo > 0 && $vo < 1e300)} {
        copump::newton::outside "va or vo is not a finite positive number"
    }
    lassign [march $chain $set $va $vo] levels power
    if {!($power > 0)} {
        copump::newton::outside "power not positive"
    }
    set target [delivered $chain $set $va $levels $power]
    if {!($target > 0)} {
        copump::newton::outside "no power delivered"
    }
    return [list [expr {([lindex $levels end] - $vo) / ([dict get $chain n] * [dict get $chain nvt])}] \
        [expr {log($power) - log($target)}]]
}

proc copump::model::regime_of {set} {
    return [expr {$set in {low printed_low} ? "low" : "high"}]
}

# what the source side gives the rectifier at this state: pin itself, or the share of an l-section's
# power that reaches rin, with c1 fixed or set to cancel the reactance seen from the source
proc copump::model::delivered {chain set va levels power} {
    if {![dict exists $chain network]} {
        return [dict get $chain pin]
    }
    return [dict get [network $chain $va $levels $power [regime_of $set]] p_rect]
}

proc copump::model::network {chain va levels power regime} {
    set network [dict get $chain network]
    set omega [dict get $network omega]
    set rs [dict get $network rs]
    set l1 [dict get $network l1]
    set r1 [dict get $network r1]
    set cin [capacitance $chain $va $levels $regime]
    set rin [expr {$va * $va / (2.0 * $power)}]

    # shunt admittance at rf: rin, cin and the coil with its series loss
    set coil [expr {$r1 * $r1 + $omega * $omega * $l1 * $l1}]
    set g [expr {1.0 / $rin + $r1 / $coil}]
    set b [expr {$omega * $cin - $omega * $l1 / $coil}]
    set magnitude [expr {$g * $g + $b * $b}]
    set shunt_re [expr {$g / $magnitude}]
    set shunt_im [expr {-$b / $magnitude}]
    if {[dict get $network c1] eq "cancel"} {
        if {$shunt_im <= 0} {
            copump::newton::outside "the shunt is not inductive, so no series c1 cancels it"
        }
        set c1 [expr {1.0 / ($omega * $shunt_im)}]
    } else {
        set c1 [dict get $network c1]
    }
    set total_im [expr {$shunt_im - 1.0 / ($omega * $c1)}]
    set denominator [expr {($rs + $shunt_re) ** 2 + $total_im ** 2}]
    set pav [dict get $network pav]
    set p_net [expr {$pav * 4 * $rs * $shunt_re / $denominator}]
    set gamma_re [expr {(($shunt_re - $rs) * ($shunt_re + $rs) + $total_im ** 2) / $denominator}]
    set gamma_im [expr {2 * $rs * $total_im / $denominator}]
    return [dict create cin $cin rin $rin c1 $c1 p_net $p_net \
        p_rect [expr {$p_net / $rin / $g}] p_coil [expr {$p_net * ($g - 1.0 / $rin) / $g}] \
        p_reflected [expr {$pav - $p_net}] reflection [expr {hypot($gamma_re, $gamma_im)}] \
        z_re $shunt_re z_im $total_im]
}

# forward current and power of one device and the current's slope in its step, by quadrature of
# the diode-connected law over the part of the period where v > 0, with the body effect at the
# source's level at each instant; the window stops where the current has fallen e^25 below its
# peak, so that the nodes sit where a weak-inversion current lies
proc copump::model::forward {chain swing step source gain} {
    variable pi
    variable quadrature
    set c [expr {$step / $swing}]
    if {$c >= 1.0} {
        copump::newton::outside "no forward window"
    }
    set law [dict get $chain law]
    set edge [expr {$c <= -1.0 ? $pi : acos($c)}]
    lassign [copump::law::bracket [dict get $law rows] [level_of $chain $source]] lower upper
    set vt0 [expr {min([lindex $lower 1], [lindex $upper 1])}]
    set nvt [expr {max([lindex $lower 2], [lindex $upper 2]) * [dict get $chain vt]}]
    set fall [expr {(max(0.0, $swing - $step - $vt0) + 25.0 * $nvt) / $swing}]
    if {$fall < 1.0 - $c} {
        set edge [expr {acos(1.0 - $fall)}]
    }
    set stage [expr {[dict get $chain form] ne "single"}]
    set zero [expr {$c > -1.0 ? acos($c) : 0.0}]
    set current 0.0
    set power 0.0
    set slope 0.0
    foreach point $quadrature {
        lassign $point node weight
        set theta [expr {$edge * (1 + $node) / 2.0}]
        set cosine [expr {cos($theta)}]
        # v as a product near the zero of the window, where a difference loses digits
        if {$c > -1.0 && $theta > 0.5 * $zero} {
            set v [expr {2 * $swing * sin(($zero + $theta) / 2.0) * sin(($zero - $theta) / 2.0)}]
        } else {
            set v [expr {$swing * $cosine - $step}]
        }
        lassign [copump::law::current $law $v [expr {$stage ? $source + $gain * $swing * $cosine : 0.0}]] i di_dv di_dvs
        set current [expr {$current + $weight * $i}]
        set power [expr {$power + $weight * $swing * $cosine * $i}]
        set slope [expr {$slope + $weight * ($stage ? $di_dvs - $di_dv : -$di_dv)}]
    }
    set scale [expr {$edge / 2.0 / $pi}]
    return [list [expr {$current * $scale}] [expr {$power * $scale}] [expr {$slope * $scale}]]
}

# reverse current, power and slope of one device while it is reversed, by quadrature over that part
# of the period of the same law at the source's level at each instant
proc copump::model::reverse {chain swing step source gain} {
    variable pi
    variable quadrature
    set c [expr {$step / $swing}]
    set edge [expr {$c >= 1.0 ? 0.0 : ($c <= -1.0 ? $pi : acos($c))}]
    set span [expr {$pi - $edge}]
    set law [dict get $chain law]
    set stage [expr {[dict get $chain form] ne "single"}]
    set current 0.0
    set power 0.0
    set slope 0.0
    foreach point $quadrature {
        lassign $point node weight
        set theta [expr {$edge + $span * (1 + $node) / 2.0}]
        set cosine [expr {cos($theta)}]
        set v [expr {$swing * $cosine - $step}]
        if {!($v < 0.0)} {
            continue
        }
        lassign [copump::law::current $law $v [expr {$stage ? $source + $gain * $swing * $cosine : 0.0}]] i di_dv di_dvs
        set current [expr {$current - $weight * $i}]
        set power [expr {$power + $weight * $swing * $cosine * $i}]
        set slope [expr {$slope + $weight * ($stage ? $di_dv - $di_dvs : $di_dv)}]
    }
    set scale [expr {$span / 2.0 / $pi}]
    return [list [expr {$current * $scale}] [expr {$power * $scale}] [expr {$slope * $scale}]]
}

# (12) and (13) as printed, for comparison only; one threshold and no compensation. the top level is
# the first line of (12), so the walk closes where it equals vo
proc copump::model::march_printed {chain va vo} {
    variable pi
    set load [expr {$vo / [dict get $chain rl]}]
    set n [dict get $chain n]
    set nvt [dict get $chain nvt]
    set alpha [dict get $chain alpha]
    set lambda [dict get $chain lambda_sub]
    set vth [dict get $chain vth_sat]
    set boost [expr {$vo / $n}]
    set a [expr {[lindex [dict get $chain ratios] 0] * $va}]
    set effective [expr {$load + $alpha / $pi * (1 - exp(-$a / $nvt)) * (1 + $lambda * $a)}]
    set overdrive [expr {(15 * $pi * $effective * sqrt(2 * $a) / (8 * [dict get $chain beta])) ** [dict get $chain printed_exponent]}]
    set power [expr {$vo * $n * $load + $effective * ($vth + 6.0 / 7.0 * $overdrive)
        + $alpha * ($boost / 2.0 + $a / $pi
            + $lambda * ($boost ** 2 / 2.0 + $a ** 2 / 4.0 + 2 * $boost * $a / $pi))}]
    return [list [proportional $chain [expr {$n * ($a - $vth - $overdrive)}]] $power]
}

# closed form (10) from the corrected power line, for the start and as a cross-check
proc copump::model::closed_form {chain load} {
    variable pi
    set n [dict get $chain n]
    set nvt [dict get $chain nvt]
    set alpha [dict get $chain alpha]
    set ratio [lindex [dict get $chain ratios] 0]
    set va [expr {[dict get $chain pin] / ($n * ($load + $alpha) * $ratio)}]
    set x [expr {$ratio * $va / $nvt}]
    set vo [expr {$n * $nvt * ($x - 0.5 * log(2 * $pi * $x) - log(1 + $load / $alpha))}]
    return [list $va $vo]
}

proc copump::model::start {chain} {
    set pin [expr {[dict exists $chain network] ? [dict get $chain network pav] : [dict get $chain pin]}]
    set rl [dict get $chain rl]
    set guess [expr {sqrt(0.3 * $pin * $rl)}]
    lassign [closed_form [dict replace $chain pin $pin] [expr {$guess / $rl}]] va vo
    if {!($vo > 0) || !($va > 0)} {
        set vo $guess
    }
    return [list $va $vo]
}

proc copump::model::proportional {chain vo} {
    set n [dict get $chain n]
    set levels {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend levels [expr {$vo * $k / $n}]
    }
    return $levels
}

# vo at which the march closes on itself for a given va, by bisection in ln vo, with its power and
# levels; 24 halvings of the 21 units of ln vo leave 1.3e-6 of vo, far inside what a start needs
proc copump::model::closing_vo {chain set va} {
    set low [expr {log(1e-6)}]
    set high [expr {log(1e3)}]
    # a walk that fails at the lowest vo fails at every higher one, whose load is larger
    march $chain $set $va [expr {exp($low)}]
    for {set pass 0} {$pass < 24} {incr pass} {
        set middle [expr {($low + $high) / 2.0}]
        set vo [expr {exp($middle)}]
        if {[catch {march $chain $set $va $vo} walked]} {
            set high $middle
            continue
        }
        if {[lindex $walked 0 end] > $vo} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set vo [expr {exp(($low + $high) / 2.0)}]
    lassign [march $chain $set $va $vo] levels power
    return [list $vo $power $levels]
}

# the scan's walks are kept for the last chain: they do not depend on the drive or the match,
# so the trial coils of one match share one scan
namespace eval copump::model {
    variable scan_key ""
    variable scan_walks {}
}

# a start found by scanning va on a log grid for the first rise of the power through pin
proc copump::model::scan_start {chain set} {
    variable scan_key
    variable scan_walks
    set key [list $set [dict remove $chain pin network]]
    if {$key ne $scan_key} {
        set scan_key $key
        set scan_walks [dict create]
    }
    set previous ""
    for {set index 0} {$index <= 48} {incr index} {
        set va [expr {1e-3 * 10 ** ($index / 12.0)}]
        if {![dict exists $scan_walks $index]} {
            dict set scan_walks $index [list [catch {closing_vo $chain $set $va} walk] $walk]
        }
        lassign [dict get $scan_walks $index] failed walk
        if {$failed} {
            set previous ""
            continue
        }
        lassign $walk vo power levels
        if {[catch {delivered $chain $set $va $levels $power} pin]} {
            set previous ""
            continue
        }
        if {$power >= $pin && $previous ne ""} {
            lassign $previous previous_va previous_vo
            return [list [expr {sqrt($va * $previous_va)}] [expr {sqrt($vo * $previous_vo)}]]
        }
        set previous [expr {$power < $pin ? [list $va $vo] : ""}]
    }
    return ""
}

# one set from a start; the result names the set and whether it converged
proc copump::model::solve_set {chain set va vo iterations {jacobian ""}} {
    set command [list copump::model::residual $chain $set]
    set update [expr {$set eq "high" ? "broyden" : "differences"}]
    variable recent {}
    set result [copump::newton::solve $command [list [expr {log($va)}] [expr {log($vo)}]] -iterations $iterations \
        -update $update -jacobian $jacobian]
    dict set result set $set
    if {[dict get $result converged]} {
        lassign [dict get $result x] ln_va ln_vo
        set va [expr {exp($ln_va)}]
        set vo [expr {exp($ln_vo)}]
        lassign [answer_march $chain $set $va $vo] levels power
        dict set result va $va
        dict set result vo $vo
        dict set result levels $levels
        dict set result power $power
    }
    return $result
}

proc copump::model::overdrives {chain va levels} {
    set result {}
    foreach device [devices $chain $va $levels] {
        lappend result [expr {[dict get $device swing] - [dict get $device step] - [dict get $device vth]}]
    }
    return $result
}

# the devices whose threshold lies below zero at their DC source level
proc copump::model::natives {chain va levels} {
    return [lmap device [devices $chain $va $levels] {
        expr {[dict get $device native] ? [dict get $device k] : [continue]}
    }]
}

# the device with the largest peak overdrive decides; returns {regime boundary worst index}
# inside the band the high-power set answers, as it lay nearer to ngspice at every boundary point
# of the extracted chain (doc/model.md, Regime)
proc copump::model::regime {overdrives band} {
    if {[llength $overdrives] == 0} {
        error "regime: no devices"
    }
    set worst [lindex $overdrives 0]
    set index 0
    set k 0
    foreach value $overdrives {
        if {![string is double -strict $value] || $value != $value} {
            error "regime: overdrive '$value' is not a number"
        }
        if {$value > $worst} {
            set worst $value
            set index $k
        }
        incr k
    }
    if {$worst < -$band} {
        return [list low 0 $worst $index]
    }
    return [list high [expr {$worst <= $band}] $worst $index]
}

proc copump::model::junction {chain level} {
    set w [dict get $chain w]
    set e [dict get $chain e]
    set v [expr {max($level, 0.0)}]
    set perimeter [expr {2 * ($w + [dict get $chain fingers] * $e)}]
    return [expr {$w * $e * [dict get $chain cj] / (1 + $v / [dict get $chain pbj]) ** [dict get $chain mj]
        + $perimeter * [dict get $chain cjsw] / (1 + $v / [dict get $chain pbsw]) ** [dict get $chain mjsw]
        + $w * [copump::law::interpolate [dict get $chain cedge] [expr {min($v, [lindex [dict get $chain cedge] end 0])}]]}]
}

# (18) and (19): both junctions at each node and each device's gate, weighted by the square of the
# amplitude across them, which is 1 at odd nodes and 0 at even ones with ideal couplers, and the
# charge that RF gives the extracted capacitor network
proc copump::model::capacitance {chain va levels regime} {
    variable pi
    set w [dict get $chain w]
    set total [dict get $chain cin_network]
    foreach level [lrange $levels 0 end-1] amplitude [dict get $chain amplitudes] {
        set total [expr {$total + 2 * $amplitude ** 2 * [junction $chain $level]}]
    }
    foreach device [devices $chain $va $levels] ratio [dict get $chain ratios] {
        dict with device {}
        set gate [expr {$w * [dict get $chain cov]}]
        if {$regime eq "high"} {
            # the conducting fraction is zero where the acos argument reaches 1
            set argument [expr {($step + $vth) / $swing}]
            set fraction [expr {$argument >= 1 ? 0.0 : ($argument <= -1 ? 1.0 : acos($argument) / $pi)}]
            set gate [expr {$gate + $fraction * 2.0 / 3.0 * $w * [dict get $chain l] * [dict get $chain cox]}]
        }
        set total [expr {$total + $ratio ** 2 * $gate}]
    }
    return $total
}

proc copump::model::retry {chain set failed iterations} {
    set start [scan_start $chain $set]
    if {$start eq ""} {
        return $failed
    }
    set result [solve_set $chain $set {*}$start $iterations]
    return [expr {[dict get $result converged] ? $result : $failed}]
}

# the first guess that an answer gives the next solve nearby: its low-power set, or else its own va
# and vo, then the high-power set's va, vo and jacobian where that set converged
proc copump::model::first_of {result} {
    if {[dict get $result low converged]} {
        set first [list [dict get $result low va] [dict get $result low vo]]
    } else {
        set first [list [dict get $result va] [dict get $result vo]]
    }
    if {[dict exists $result high converged] && [dict get $result high converged]} {
        lappend first [dict get $result high va] [dict get $result high vo] [dict get $result high jacobian]
    }
    return $first
}

# the whole solve: low set, then the high set from it, then the regime rule; a first guess holds
# va and vo of the low-power set, and may hold those of the high-power set and its jacobian after them
proc copump::model::solve {chain {iterations 50} {first ""}} {
    variable band_width
    lassign [dict get $chain sets] low_set high_set
    lassign [start $chain] start_va start_vo
    if {$first ne ""} {
        lassign $first start_va start_vo
    }
    set low [solve_set $chain $low_set $start_va $start_vo $iterations]

    # the power line can fold, so a stalled solve tries again from a scanned start
    if {![dict get $low converged]} {
        set low [retry $chain $low_set $low $iterations]
    }
    set result [dict create low $low band [expr {$band_width * [dict get $chain nvt]}]]

    # a chain whose first device has its threshold below zero never takes the low-power answer,
    # so that set need not converge for it
    set native_chain [copump::law::native [dict get $chain law] 0.0]
    if {![dict get $low converged] && !$native_chain} {
        dict set result answer 0
        dict set result reason "low-power set not converged ([dict get $low reason]), residual [format %.3g [dict get $low residual]]"
        return $result
    }

    # a chain marked lean skips the high-power set where the low-power answer lies below the band,
    # whose answer that set cannot change; only the high set's own summary is then missing
    if {[dict exists $chain lean] && [dict get $chain lean] && [dict get $low converged] && !$native_chain} {
        set low_va [dict get $low va]
        set low_levels [dict get $low levels]
        lassign [regime [overdrives $chain $low_va $low_levels] [dict get $result band]] low_regime
        set skip_high [expr {$low_regime eq "low" && ![llength [natives $chain $low_va $low_levels]]}]
    }

    # the high-power set starts from the low-power answer, and else from the closed form
    set starts [list [list $start_va $start_vo]]
    if {[dict get $low converged]} {
        set starts [linsert $starts 0 [list [dict get $low va] [lindex [dict get $low levels] end]]]
    }
    if {[llength $first] >= 4} {
        set starts [linsert $starts 0 [lrange $first 2 3]]
    }
    if {[info exists skip_high] && $skip_high} {
        set high [dict create converged 0 reason "not solved below the band" residual inf iterations 0]
        set starts {}
    }
    foreach pair $starts {
        set high [solve_set $chain $high_set {*}$pair $iterations [lindex $first 4]]
        if {[dict get $high converged]} {
            break
        }
    }
    if {![dict get $low converged] && ![dict get $high converged] && $high_set eq "high"} {
        set high [retry $chain high $high $iterations]
    }
    set judged [expr {[dict get $low converged] ? $low : $high}]
    if {![dict get $judged converged]} {
        dict set result high $high
        dict set result answer 0
        dict set result reason "no set converged: low-power [dict get $low reason], high-power [dict get $high reason]"
        return $result
    }
    set va [dict get $judged va]
    set levels [dict get $judged levels]
    set overdrives [overdrives $chain $va $levels]
    lassign [regime $overdrives [dict get $result band]] regime boundary worst index

    # no weak-inversion answer for a device whose threshold lies below zero at its source level
    set natives [natives $chain $va $levels]
    if {[llength $natives]} {
        set regime high
        set boundary 0
    }
    dict set result natives $natives

    # the scan costs a hundred walks, so it runs only where the answer needs the high-power set
    if {![dict get $high converged] && $high_set eq "high" && $regime eq "high"} {
        set high [retry $chain high $high $iterations]
    }
    dict set result high $high

    # inside the band a high-power set that did not converge leaves the low-power answer
    if {$regime eq "high" && $boundary && ![dict get $high converged]} {
        set regime low
    }

    dict set result overdrives $overdrives
    dict set result overdrive $worst
    dict set result regime $regime
    dict set result boundary $boundary
    if {$regime eq "high" && ![dict get $high converged]} {
        dict set result answer 0
        if {[llength $natives]} {
            dict set result reason "the threshold of device [join $natives {, }] lies below zero, so the low-power set does not apply, and the high-power set is not converged ([dict get $high reason]), residual [format %.3g [dict get $high residual]]"
        } else {
            dict set result reason "peak overdrive [format %.4g $worst] V is above the band, and the high-power set is not converged ([dict get $high reason]), residual [format %.3g [dict get $high residual]]"
        }
        return $result
    }

    set chosen [expr {$regime eq "high" ? $high : $low}]
    set va [dict get $chosen va]
    set levels [dict get $chosen levels]
    set vo [lindex $levels end]
    set pin [dict get $chosen power]
    set laws [lmap device [devices $chain $va $levels] {dict get $device law}]
    set voltages [voltages $chain $va $levels]
    dict set result answer 1
    dict set result set [dict get $chosen set]
    dict set result pin $pin
    dict set result va $va
    dict set result vo $vo
    dict set result levels $levels
    dict set result rin [expr {$va * $va / (2 * $pin)}]
    dict set result cin [capacitance $chain $va $levels $regime]
    dict set result pout [expr {$vo * $vo / [dict get $chain rl]}]
    dict set result vsb_outside [dict get $voltages vsb_outside]
    dict set result reverse_outside [dict get $voltages reverse_outside]
    dict set result voltages $voltages
    dict set result laws $laws
    dict set result native [llength [lsearch -all -exact $laws triode]]
    dict set result law_changes [llength [lsearch -all -exact $laws both]]
    return $result
}
