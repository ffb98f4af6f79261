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

# damped newton with a forward-difference jacobian, limited by count only
proc copump::newton::solve {residual start args} {
    set settings [dict merge {-iterations 50 -halvings 20 -tolerance 1e-9 -step 1e-6} $args]
    set iterations [dict get $settings -iterations]
    set halvings [dict get $settings -halvings]
    set tolerance [dict get $settings -tolerance]
    set step [dict get $settings -step]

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
        set jacobian [math::linearalgebra::transpose $columns]
        if {[catch {math::linearalgebra::solvePGauss $jacobian [lmap value $r {expr {-$value}}]} delta]} {
            set reason "singular jacobian"
            break
        }

        # halve the step until the residual norm falls
        set fraction 1.0
        set accepted 0
        for {set halving 0} {$halving <= $halvings} {incr halving} {
            set trial [lmap value $x change $delta {expr {$value + $fraction * $change}}]
            lassign [evaluate $residual $trial] ok trial_r
            if {$ok && [norm $trial_r] < $size} {
                set accepted 1
                break
            }
            set fraction [expr {$fraction / 2.0}]
        }
        if {!$accepted} {
            set reason "no descent after $halvings step halvings"
            break
        }
        set x $trial
        set r $trial_r
        set size [norm $r]
    }
    set converged [expr {$size < $tolerance}]
    if {$converged} {
        set reason ""
    }
    return [dict create converged $converged x $x residual $size iterations $count reason $reason]
}
