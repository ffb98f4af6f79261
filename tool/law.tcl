namespace eval copump::law {
    # columns of a row of the diode table in a parameter file
    variable columns {vs vt0 n is theta lambda rms worst}
    # bounds of the fit, which keep the law increasing and finite
    variable bounds {vt0 {-2.0 3.0} n {1.0 10.0} ln_theta {-30.0 10.0} lambda {-5.0 5.0}}
    variable iterations 100
}

# ln F and d(ln F)/du of one ekv term, F = q^2 / (1 + scale q) with q = ln(1 + exp(u/2)), the
# interpolation between exp(u/2) and u/2; written out in one proc, which the solver calls most
proc copump::law::ln_term {u scale} {
    set half [expr {$u / 2.0}]
    if {$half > 30.0} {
        set q [expr {$half + exp(-$half)}]
        set dq [expr {0.5 / (1.0 + exp(-$half))}]
    } elseif {$half < -30.0} {
        # q = exp(u/2) to 1e-13
        set q [expr {exp($half)}]
        set denominator [expr {1.0 + $scale * $q}]
        return [list [expr {$u - log($denominator)}] [expr {1.0 - 0.5 * $scale * $q / $denominator}]]
    } else {
        set e [expr {exp($half)}]
        set q [expr {$e < 1e-4 ? $e * (1.0 - $e * (0.5 - $e / 3.0)) : log(1.0 + $e)}]
        set dq [expr {0.5 * $e / (1.0 + $e)}]
    }
    set denominator [expr {1.0 + $scale * $q}]
    return [list [expr {2.0 * log($q) - log($denominator)}] [expr {$dq / $q * (2.0 - $scale * $q / $denominator)}]]
}

# ln i and d(ln i)/dv at forward voltage v > 0 for one row of the table;
# i = ratio is (F(uf) - F(ur)) exp(lambda vfit tanh(v/vfit)), uf = (v - vt0)/(n VT), ur = uf - v/VT;
# the tanh holds the drain term to the fit window, so the law keeps rising past it
proc copump::law::level {row v vt vfit ratio} {
    lassign $row vs vt0 n is theta lambda
    set nvt [expr {$n * $vt}]
    set scale [expr {2.0 * $theta * $nvt}]
    set uf [expr {($v - $vt0) / $nvt}]
    lassign [ln_term $uf $scale] ln_f dln_f
    lassign [ln_term [expr {$uf - $v / $vt}] $scale] ln_r dln_r
    # F(uf) - F(ur) = F(uf) (1 - exp(ln_r - ln_f)), with ln_r < ln_f for v > 0
    set gap [expr {$ln_f - $ln_r}]
    set keep [expr {$gap < 1e-4 ? $gap * (1.0 - $gap * (0.5 - $gap / 6.0)) : 1.0 - exp(-$gap)}]
    set dgap [expr {$dln_f / $nvt - $dln_r * (1.0 / $nvt - 1.0 / $vt)}]
    set bend [expr {tanh($v / $vfit)}]
    return [list [expr {log($ratio * $is) + $ln_f + log($keep) + $lambda * $vfit * $bend}] \
        [expr {$dln_f / $nvt + exp(-$gap) / $keep * $dgap + $lambda * (1.0 - $bend * $bend)}]]
}

# the two rows around a source level and the weight of the upper one; held at the table's ends
proc copump::law::bracket {rows vs} {
    set index [lsearch -sorted -real -bisect -index 0 $rows $vs]
    set last [expr {[llength $rows] - 1}]
    if {$index < 0 || $last == 0} {
        return [list [lindex $rows 0] [lindex $rows 0] 0.0 0.0]
    }
    if {$index >= $last} {
        return [list [lindex $rows $last] [lindex $rows $last] 0.0 0.0]
    }
    set lower [lindex $rows $index]
    set upper [lindex $rows [expr {$index + 1}]]
    set span [expr {[lindex $upper 0] - [lindex $lower 0]}]
    return [list $lower $upper [expr {($vs - [lindex $lower 0]) / $span}] [expr {1.0 / $span}]]
}

# current of a diode-connected device at forward voltage v with its source at vs, and its
# derivatives in v and vs; ln i is interpolated linearly in vs between the rows of the table
proc copump::law::current {law v vs} {
    if {!($v > 0.0)} {
        return {0.0 0.0 0.0}
    }
    set vt [dict get $law vt]
    set vfit [dict get $law vfit]
    set ratio [dict get $law ratio]
    lassign [bracket [dict get $law rows] $vs] lower upper weight per_volt
    lassign [level $lower $v $vt $vfit $ratio] ln_low dln_low
    if {$weight == 0.0 && $per_volt == 0.0} {
        set i [expr {exp($ln_low)}]
        return [list $i [expr {$i * $dln_low}] 0.0]
    }
    lassign [level $upper $v $vt $vfit $ratio] ln_high dln_high
    set i [expr {exp($ln_low + $weight * ($ln_high - $ln_low))}]
    return [list $i [expr {$i * ($dln_low + $weight * ($dln_high - $dln_low))}] \
        [expr {$i * ($ln_high - $ln_low) * $per_volt}]]
}

# the weak-inversion limit at a source level, i = alpha (exp(v/(n VT)) - 1), for the low-power set:
# ln alpha = ln(ratio is) - vt0/(n VT) and 1/n = 1/n_fit + lambda VT, linear in vs between rows
proc copump::law::weak {law vs} {
    set vt [dict get $law vt]
    set ratio [dict get $law ratio]
    lassign [bracket [dict get $law rows] $vs] lower upper weight
    set values {}
    foreach row [list $lower $upper] {
        lassign $row level vt0 n is theta lambda
        lappend values [expr {log($ratio * $is) - $vt0 / ($n * $vt)}] [expr {1.0 / $n + $lambda * $vt}]
    }
    lassign $values ln_low inverse_low ln_high inverse_high
    set inverse [expr {$inverse_low + $weight * ($inverse_high - $inverse_low)}]
    return [list [expr {$ln_low + $weight * ($ln_high - $ln_low)}] [expr {1.0 / $inverse}]]
}

# the law of a device of width w from a parameter file
proc copump::law::from_params {params w l} {
    return [dict create rows [dict get $params diode] vt [dict get $params vt] \
        vfit [dict get $params diode_vfit] ratio [expr {$w / $l}]]
}

# ln law - ln data of one row at points {v i}
proc copump::law::residuals {row points vt vfit ratio} {
    return [lmap point $points {
        lassign $point v i
        expr {[lindex [level $row $v $vt $vfit $ratio] 0] - log($i)}
    }]
}

# rms and largest |ln law - ln data| of one row over points {v i}
proc copump::law::misfit {row points vt vfit ratio} {
    set errors [residuals $row $points $vt $vfit $ratio]
    set worst [tcl::mathfunc::max {*}[lmap error $errors {expr {abs($error)}}]]
    return [list [expr {sqrt([sum_squares $errors] / [llength $points])}] $worst]
}

proc copump::law::clamp {name value} {
    variable bounds
    lassign [dict get $bounds $name] low high
    return [expr {min(max($value, $low), $high)}]
}

# levenberg-marquardt on ln i over points {v i}, from a start row; returns the fitted row
proc copump::law::fit_level {points start vt vfit ratio what} {
    variable iterations
    variable bounds
    if {[llength $points] < 8} {
        copump::fail "$what fit did not converge: [llength $points] points, at least 8 needed"
    }
    lassign $start vs vt0 n is theta lambda
    # unknowns: vt0, n, ln is, ln theta, lambda, each started inside its bounds
    set names {vt0 n {} ln_theta lambda}
    set p {}
    foreach value [list $vt0 $n [expr {log($is)}] [expr {log(max($theta, 1e-12))}] $lambda] name $names {
        lappend p [expr {$name eq "" ? $value : [clamp $name $value]}]
    }
    set h 1e-6
    set residuals [fit_residuals $points $vs $p $vt $vfit $ratio]
    set cost [sum_squares $residuals]
    set damping 1e-3
    for {set pass 0} {$pass < $iterations} {incr pass} {
        # forward-difference jacobian
        set columns {}
        foreach index {0 1 2 3 4} {
            set trial [lreplace $p $index $index [expr {[lindex $p $index] + $h}]]
            set shifted [fit_residuals $points $vs $trial $vt $vfit $ratio]
            lappend columns [lmap a $shifted b $residuals {expr {($a - $b) / $h}}]
        }
        set normal {}
        set gradient {}
        foreach a $columns {
            set line {}
            foreach b $columns {
                set sum 0.0
                foreach x $a y $b {
                    set sum [expr {$sum + $x * $y}]
                }
                lappend line $sum
            }
            lappend normal $line
            set sum 0.0
            foreach x $a r $residuals {
                set sum [expr {$sum - $x * $r}]
            }
            lappend gradient $sum
        }
        # a bound that the descent pushes against holds its unknown
        set held {}
        foreach value $p name $names push $gradient {
            set hold 0
            if {$name ne ""} {
                lassign [dict get $bounds $name] low high
                set hold [expr {($value <= $low && $push < 0) || ($value >= $high && $push > 0)}]
            }
            lappend held $hold
        }
        set accepted 0
        while {$damping < 1e12} {
            set damped $normal
            set pushed $gradient
            for {set index 0} {$index < 5} {incr index} {
                if {[lindex $held $index]} {
                    for {set other 0} {$other < 5} {incr other} {
                        lset damped $index $other 0.0
                        lset damped $other $index 0.0
                    }
                    lset damped $index $index 1.0
                    lset pushed $index 0.0
                    continue
                }
                set diagonal [lindex $normal $index $index]
                lset damped $index $index [expr {$diagonal * (1.0 + $damping) + 1e-30}]
            }
            set step [math::linearalgebra::solveGauss $damped $pushed]
            set trial {}
            foreach value $p change $step name $names {
                set next [expr {$value + $change}]
                lappend trial [expr {$name eq "" ? $next : [clamp $name $next]}]
            }
            if {[catch {fit_residuals $points $vs $trial $vt $vfit $ratio} trial_residuals]} {
                set damping [expr {$damping * 4.0}]
                continue
            }
            set trial_cost [sum_squares $trial_residuals]
            if {$trial_cost < $cost} {
                set gain [expr {$cost - $trial_cost}]
                set p $trial
                set residuals $trial_residuals
                set cost $trial_cost
                set damping [expr {max($damping / 3.0, 1e-9)}]
                set accepted 1
                break
            }
            set damping [expr {$damping * 4.0}]
        }
        if {!$accepted || $gain < 1e-7 * $cost} {
            break
        }
    }

    lassign $p vt0 n ln_is ln_theta lambda
    set row [list $vs $vt0 $n [expr {exp($ln_is)}] [expr {exp($ln_theta)}] $lambda]
    lassign [misfit $row $points $vt $vfit $ratio] rms worst
    if {!($rms < 0.5)} {
        copump::fail "$what fit did not converge: rms error of ln i [format %.3g $rms]"
    }
    return [concat $row $rms $worst]
}

# the residuals of the unknowns {vt0 n ln_is ln_theta lambda} at one source level
proc copump::law::fit_residuals {points vs p vt vfit ratio} {
    lassign $p vt0 n ln_is ln_theta lambda
    return [residuals [list $vs $vt0 $n [expr {exp($ln_is)}] [expr {exp($ln_theta)}] $lambda] $points $vt $vfit $ratio]
}

proc copump::law::sum_squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}
