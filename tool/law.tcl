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

# current of a diode-connected device at voltage v (positive forward) with its source at vs, and its
# derivatives in v and vs; a device whose threshold lies below zero at vs takes the native law
proc copump::law::current {law v vs} {
    if {[native $law $vs]} {
        return [native_current $law $v $vs]
    }
    if {$v > 0.0} {
        return [forward $law $v $vs]
    }
    if {$v < 0.0} {
        return [reverse $law $v $vs]
    }
    return {0.0 0.0 0.0}
}

# forward current of the fitted law; ln i is interpolated linearly in vs between the rows of the table
proc copump::law::forward {law v vs} {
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

# ln i and d(ln i)/d(ln vr) of one level of the reverse table, straight on in ln-ln past either end,
# so that the current falls to zero with vr below the grid as the grid's first segment does
proc copump::law::reverse_level {row ln_vr} {
    lassign $row vs xs ys
    set last [expr {[llength $xs] - 2}]
    set index [expr {min(max([lsearch -sorted -real -bisect $xs $ln_vr], 0), $last)}]
    set x0 [lindex $xs $index]
    set y0 [lindex $ys $index]
    set slope [expr {([lindex $ys $index+1] - $y0) / ([lindex $xs $index+1] - $x0)}]
    return [list [expr {$y0 + $slope * ($ln_vr - $x0)}] $slope]
}

# reverse current (negative) of the characterised branch at v < 0, the source held at vs and the
# gate and drain at vs + v; ln i is interpolated linearly in vs between levels
proc copump::law::reverse {law v vs} {
    set vr [expr {-$v}]
    set ln_vr [expr {log($vr)}]
    lassign [bracket [dict get $law reverse] $vs] lower upper weight per_volt
    lassign [reverse_level $lower $ln_vr] ln_low slope_low
    if {$weight == 0.0 && $per_volt == 0.0} {
        set i [expr {[dict get $law scale] * exp($ln_low)}]
        return [list [expr {-$i}] [expr {$i * $slope_low / $vr}] 0.0]
    }
    lassign [reverse_level $upper $ln_vr] ln_high slope_high
    set i [expr {[dict get $law scale] * exp($ln_low + $weight * ($ln_high - $ln_low))}]
    return [list [expr {-$i}] [expr {$i * ($slope_low + $weight * ($slope_high - $slope_low)) / $vr}] \
        [expr {-$i * ($ln_high - $ln_low) * $per_volt}]]
}

# linear in x between the points of a table {{x y} ...}, straight on past either end
proc copump::law::interpolate {table x} {
    set last [expr {[llength $table] - 2}]
    if {$last < 0} {
        return [lindex $table 0 1]
    }
    set index [expr {min(max([lsearch -sorted -real -bisect -index 0 $table $x], 0), $last)}]
    lassign [lindex $table $index] x0 y0
    lassign [lindex $table $index+1] x1 y1
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# whether the constant-current threshold lies below zero with the source at vs, from the source
# levels at which it changes sign; the solver asks at every quadrature point
proc copump::law::native {law vs} {
    set native [dict get $law native_low]
    foreach level [dict get $law crossings] {
        if {$vs < $level} {
            break
        }
        set native [expr {!$native}]
    }
    return $native
}

# the levels at which a threshold table {{vs vth} ...}, straight on past its ends, changes sign,
# and whether it lies below zero under the lowest of them
proc copump::law::crossings {table} {
    set levels {}
    foreach first [lrange $table 0 end-1] second [lrange $table 1 end] {
        lassign $first x0 y0
        lassign $second x1 y1
        if {($y0 < 0) != ($y1 < 0)} {
            lappend levels [expr {$x0 + $y0 * ($x1 - $x0) / ($y0 - $y1)}]
        }
    }
    set first [interpolate $table [expr {[lindex $table 0 0] - 1e3}]]
    set last [interpolate $table [expr {[lindex $table end 0] + 1e3}]]
    if {[llength $table] > 1 && ([lindex $table 0 1] < 0) != ($first < 0)} {
        set levels [linsert $levels 0 [expr {[lindex $table 0 0] - [lindex $table 0 1] * 1e3 / ([lindex $table 0 1] - $first)}]]
    }
    if {[llength $table] > 1 && ([lindex $table end 1] < 0) != ($last < 0)} {
        lappend levels [expr {[lindex $table end 0] + [lindex $table end 1] * 1e3 / ([lindex $table end 1] - $last)}]
    }
    return [list [expr {$first < 0}] $levels]
}

# the triode law about v = 0 of one row {vs vth beta}, i = beta (v^2/2 - vth v) with vth < 0, beta
# per square: triode in reverse up to |v| = |vth| and saturated beyond; returns {i di/dv}
proc copump::law::triode {row v ratio} {
    lassign $row vs vth beta
    set beta [expr {$ratio * $beta}]
    if {$v >= $vth} {
        return [list [expr {$beta * ($v * $v / 2.0 - $vth * $v)}] [expr {$beta * ($v - $vth)}]]
    }
    return [list [expr {-$beta * $vth * $vth / 2.0}] 0.0]
}

# the native law at one level: the triode law inside the window about v = 0, and outside it the
# fitted forward law or the reverse table of the same level, with their gap to the triode law at the
# window's edge fading over one window width, so that the current stays continuous; {i di/dv}
proc copump::law::native_level {law row v} {
    lassign $row vs vth beta diode reverse gap_forward gap_reverse
    set window [dict get $law window]
    set excess [expr {abs($v) - $window}]
    if {$excess <= 0.0} {
        return [triode $row $v [dict get $law ratio]]
    }
    if {$v > 0} {
        lassign [level $diode $v [dict get $law vt] [dict get $law vfit] [dict get $law ratio]] ln_i dln_i
        set i [expr {exp($ln_i)}]
        set di [expr {$i * $dln_i}]
        set gap $gap_forward
    } else {
        lassign [reverse_level $reverse [expr {log(-$v)}]] ln_i slope
        set i [expr {-[dict get $law scale] * exp($ln_i)}]
        set di [expr {$i * $slope / $v}]
        set gap $gap_reverse
    }
    set fade [expr {$excess > 36.0 * $window ? 0.0 : exp(-$excess / $window)}]
    return [list [expr {$i + $gap * $fade}] [expr {$di - ($v > 0 ? 1.0 : -1.0) * $gap * $fade / $window}]]
}

# the native law between the levels of the triode table: ln |i| linear in vs, held at the ends,
# so that the current keeps its sign and passes through zero at v = 0 at every source level
proc copump::law::native_current {law v vs} {
    lassign [bracket [dict get $law native_rows] $vs] lower upper weight per_volt
    lassign [native_level $law $lower $v] i0 di0
    if {$weight == 0.0 && $per_volt == 0.0} {
        return [list $i0 $di0 0.0]
    }
    lassign [native_level $law $upper $v] i1 di1
    if {$v == 0.0} {
        return [list 0.0 [expr {$di0 ** (1.0 - $weight) * $di1 ** $weight}] 0.0]
    }
    set ln0 [expr {log(abs($i0))}]
    set ln1 [expr {log(abs($i1))}]
    set i [expr {($v > 0 ? 1.0 : -1.0) * exp($ln0 + $weight * ($ln1 - $ln0))}]
    return [list $i [expr {$i * ((1.0 - $weight) * $di0 / $i0 + $weight * $di1 / $i1)}] \
        [expr {$i * ($ln1 - $ln0) * $per_volt}]]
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

# the law of a device of width w from a parameter file; the reverse table is kept in ln-ln a level
proc copump::law::from_params {params w l} {
    set levels [dict create]
    foreach row [dict get $params reverse] {
        lassign $row vs vr ir
        dict lappend levels $vs [expr {log($vr)}] [expr {log($ir)}]
    }
    set reverse {}
    dict for {vs pairs} $levels {
        lappend reverse [list $vs [dict keys [dict create {*}$pairs]] [dict values [dict create {*}$pairs]]]
    }
    set reverse [lsort -real -index 0 $reverse]
    set law [dict create rows [dict get $params diode] vt [dict get $params vt] \
        vfit [dict get $params diode_vfit] ratio [expr {$w / $l}] scale [expr {$w / [dict get $params w]}] \
        reverse $reverse reverse_top [tcl::mathfunc::max {*}[lmap row [dict get $params reverse] {lindex $row 1}]] \
        thresholds [dict get $params vth_vsb] triode [dict get $params triode] window [dict get $params triode_window]]

    # each triode row carries the forward row and reverse level of its source level, and the gaps
    # to them at the window's edges
    set window [dict get $params triode_window]
    set native_rows {}
    foreach row [dict get $params triode] {
        lassign $row vs vth beta
        set diode [lindex [dict get $params diode] [lsearch -exact -real -index 0 [dict get $params diode] $vs]]
        set level [lindex $reverse [lsearch -exact -real -index 0 $reverse $vs]]
        if {$diode eq "" || $level eq ""} {
            copump::fail "no forward row or reverse level at the triode row's [format %g $vs] V"
        }
        set inner_forward [lindex [triode $row $window [dict get $law ratio]] 0]
        set inner_reverse [lindex [triode $row [expr {-$window}] [dict get $law ratio]] 0]
        set outer_forward [expr {exp([lindex [level $diode $window [dict get $law vt] [dict get $law vfit] [dict get $law ratio]] 0])}]
        set outer_reverse [expr {-[dict get $law scale] * exp([lindex [reverse_level $level [expr {log($window)}]] 0])}]
        lappend native_rows [list $vs $vth $beta $diode $level \
            [expr {$inner_forward - $outer_forward}] [expr {$inner_reverse - $outer_reverse}]]
    }
    dict set law native_rows $native_rows
    if {[llength $native_rows]} {
        lassign [crossings [dict get $params vth_vsb]] native_low levels
    } else {
        lassign {0 {}} native_low levels
    }
    dict set law native_low $native_low
    dict set law crossings $levels
    return $law
}

# least squares of the triode law on points {v i} about v = 0, as a line of i/v against v, so that
# every point weighs by its relative error; reverse points past |vth| are saturated in the law, so
# they leave the fit and it is made again. returns {vs vth beta worst} with beta per square
proc copump::law::fit_triode {points vs ratio what} {
    set kept $points
    set vth ""
    for {set pass 0} {$pass < 10} {incr pass} {
        lassign [copump::fit::line [lmap point $kept {lindex $point 0}] \
            [lmap point $kept {expr {[lindex $point 1] / [lindex $point 0]}}] $what] intercept slope
        set beta [expr {2.0 * $slope}]
        if {!($beta > 0) || !($intercept > 0)} {
            copump::fail "$what fit did not converge: beta [format %.3g $beta], slope at zero [format %.3g $intercept]"
        }
        set vth [expr {-$intercept / $beta}]
        set next [lmap point $points {expr {[lindex $point 0] >= $vth ? $point : [continue]}}]
        if {$next eq $kept} {
            break
        }
        set kept $next
    }
    set row [list $vs $vth [expr {$beta / $ratio}]]
    set worst 0.0
    foreach point $points {
        lassign $point v i
        set worst [expr {max($worst, abs([lindex [triode $row $v $ratio] 0] / $i - 1.0))}]
    }
    return [list $vs $vth [expr {$beta / $ratio}] $worst]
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
