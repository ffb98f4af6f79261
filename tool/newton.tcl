package require math::linearalgebra

namespace eval copump::newton {}

# a residual command raises this for a point outside its domain, which counts as a rejected step
proc copump::newton::outside {message} {
    error $message {} {COPUMP DOMAIN}
}

proc copump::newton::norm {vector} {
    set sum 0.0
    foreach value $vector {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# returns {ok residual-or-reason}
proc copump::newton::evaluate {residual x} {
    try {
        set r [{*}$residual $x]
    } trap {COPUMP DOMAIN} {message} {
        return [list 0 $message]
    } trap {ARITH} {message} {
        # overflow or a log of zero far from the answer is a rejected step too
        return [list 0 $message]
    }
    foreach value $r {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            return [list 0 "residual $value is not finite"]
        }
    }
    return [list 1 $r]
}

# the newton step on a jacobian, halved until the residual norm falls; returns {accepted x r}, with
# accepted "singular" where the jacobian has no solution
proc copump::newton::descend {residual x r size jacobian halvings} {
    if {[catch {math::linearalgebra::solvePGauss $jacobian [lmap value $r {expr {-$value}}]} delta]} {
        return [list singular $x $r]
    }
    set fraction 1.0
    for {set halving 0} {$halving <= $halvings} {incr halving} {
        set trial [lmap value $x change $delta {expr {$value + $fraction * $change}}]
        lassign [evaluate $residual $trial] ok trial_r
        if {$ok && [norm $trial_r] < $size} {
            return [list 1 $trial $trial_r]
        }
        set fraction [expr {$fraction / 2.0}]
    }
    return [list 0 $x $r]
}

# broyden's rank-one update of a jacobian for a step dx that changed the residual by dr
proc copump::newton::update {jacobian dx dr} {
    set squared 0.0
    foreach value $dx {
        set squared [expr {$squared + $value * $value}]
    }
    if {$squared == 0.0} {
        return $jacobian
    }
    set rows {}
    foreach row $jacobian change $dr {
        set predicted 0.0
        foreach a $row b $dx {
            set predicted [expr {$predicted + $a * $b}]
        }
        set scale [expr {($change - $predicted) / $squared}]
        lappend rows [lmap a $row b $dx {expr {$a + $scale * $b}}]
    }
    return $rows
}

# damped newton with a forward-difference jacobian, limited by count only. with -update broyden
# the jacobian is taken by differences only at the first iteration and after a step that fails to
# descend, and is otherwise updated by broyden's rule, which saves a residual a column
proc copump::newton::solve {residual start args} {
    set settings [dict merge {-iterations 50 -halvings 20 -tolerance 1e-9 -step 1e-6 -update differences -jacobian ""} $args]
    set iterations [dict get $settings -iterations]
    set halvings [dict get $settings -halvings]
    set tolerance [dict get $settings -tolerance]
    set step [dict get $settings -step]
    set broyden [expr {[dict get $settings -update] eq "broyden"}]
    # a jacobian from a nearby solve may start the updates
    set jacobian [expr {$broyden ? [dict get $settings -jacobian] : ""}]

    set x $start
    lassign [evaluate $residual $x] ok r
    if {!$ok} {
        return [dict create converged 0 x $x residual inf iterations 0 reason "start outside the domain: $r"]
    }
    set size [norm $r]
    set count 0
    set reason ""
    while {$size >= $tolerance} {
        if {$count >= $iterations} {
            set reason "no convergence in $iterations iterations"
            break
        }
        incr count

        # jacobian by columns, stepping back where a forward step leaves the domain
        if {$jacobian ne ""} {
            # an updated jacobian that does not descend within two halvings is taken again by differences
            lassign [descend $residual $x $r $size $jacobian [expr {min(2, $halvings)}]] accepted trial trial_r
            if {$accepted eq "1"} {
                set jacobian [update $jacobian [lmap a $trial b $x {expr {$a - $b}}] [lmap a $trial_r b $r {expr {$a - $b}}]]
                set x $trial
                set r $trial_r
                set size [norm $r]
                continue
            }
        }
        set columns {}
        for {set j 0} {$j < [llength $x]} {incr j} {
            set h $step
            set moved $x
            lset moved $j [expr {[lindex $x $j] + $h}]
            lassign [evaluate $residual $moved] ok shifted
            if {!$ok} {
                set h [expr {-$step}]
                lset moved $j [expr {[lindex $x $j] + $h}]
                lassign [evaluate $residual $moved] ok shifted
                if {!$ok} {
                    set reason "jacobian column $j leaves the domain on both sides"
                    break
                }
            }
            lappend columns [lmap a $shifted b $r {expr {($a - $b) / $h}}]
        }
        if {$reason ne ""} {
            break
        }
        set differences [math::linearalgebra::transpose $columns]
        lassign [descend $residual $x $r $size $differences $halvings] accepted trial trial_r
        if {$accepted eq "singular"} {
            set reason "singular jacobian"
            break
        }
        if {!$accepted} {
            set reason "no descent after $halvings step halvings"
            break
        }
        if {$broyden} {
            set jacobian [update $differences [lmap a $trial b $x {expr {$a - $b}}] [lmap a $trial_r b $r {expr {$a - $b}}]]
        }
        set x $trial
        set r $trial_r
        set size [norm $r]
    }
    set converged [expr {$size < $tolerance}]
    if {$converged} {
        set reason ""
    }
    return [dict create converged $converged x $x residual $size iterations $count reason $reason jacobian $jacobian]
}
