namespace eval copump::fit {
    variable golden_steps 60
}

# least squares y = a + b x; returns {a b rms}
proc copump::fit::line {xs ys what} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        copump::fail "$what fit did not converge: $count points, at least 3 needed"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$count * $sxx - $sx * $sx}]
    if {$det <= 1e-30 * $count * $sxx} {
        copump::fail "$what fit did not converge: its points share one abscissa"
    }
    set b [expr {($count * $sxy - $sx * $sy) / $det}]
    set a [expr {($sy - $b * $sx) / $count}]
    set sum 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + ($y - $a - $b * $x) ** 2}]
    }
    return [list $a $b [expr {sqrt($sum / $count)}]]
}

# first x at which ys rises through target, linear between samples
proc copump::fit::crossing {xs ys target what} {
    set previous_x ""
    foreach x $xs y $ys {
        if {$previous_x ne "" && $previous_y < $target && $y >= $target} {
            return [expr {$previous_x + ($target - $previous_y) * ($x - $previous_x) / ($y - $previous_y)}]
        }
        set previous_x $x
        set previous_y $y
    }
    copump::fail "$what fit did not converge: the sweep never crosses its criterion"
}

# golden-section minimum of a command over a log-spaced bracket; returns {x value}
proc copump::fit::golden {command low high what} {
    variable golden_steps
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {log($low)}]
    set b [expr {log($high)}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$command [expr {exp($c)}]]
    set fd [{*}$command [expr {exp($d)}]]
    for {set step 0} {$step < $golden_steps} {incr step} {
        if {$fc < $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$command [expr {exp($c)}]]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$command [expr {exp($d)}]]
        }
    }
    set x [expr {exp(($a + $b) / 2.0)}]
    # a minimum at the end of the bracket is no minimum at all
    set span [expr {log($high / $low)}]
    if {log($x / $low) < 0.01 * $span || log($high / $x) < 0.01 * $span} {
        copump::fail "$what fit did not converge: it ran to the end of its range, [format %g $x] V"
    }
    return [list $x [{*}$command $x]]
}

# c = c0 / (1 + v/phi)^m at fixed phi; returns {c0 m rms} with rms relative
proc copump::fit::graded_at {vs cs phi} {
    set xs [lmap v $vs {expr {log(1.0 + $v / $phi)}}]
    set ys [lmap c $cs {expr {log($c)}}]
    lassign [line $xs $ys grading] a b rms
    return [list [expr {exp($a)}] [expr {-$b}] $rms]
}

proc copump::fit::graded_rms {vs cs phi} {
    return [lindex [graded_at $vs $cs $phi] 2]
}

# junction grading c0, m and built-in potential phi; returns {c0 m phi rms}
proc copump::fit::graded {vs cs what} {
    foreach c $cs {
        if {$c <= 0.0} {
            copump::fail "$what fit did not converge: a capacitance of [format %g $c] F is not positive"
        }
    }
    # a built-in potential cannot be read from a flat curve, so that is held constant
    set low [tcl::mathfunc::min {*}$cs]
    set high [tcl::mathfunc::max {*}$cs]
    if {$high / $low - 1.0 < 0.01} {
        set mean [expr {[tcl::mathop::+ {*}$cs] / double([llength $cs])}]
        set sum 0.0
        foreach c $cs {
            set sum [expr {$sum + log($c / $mean) ** 2}]
        }
        return [list $mean 0.0 1.0 [expr {sqrt($sum / [llength $cs])}]]
    }
    lassign [golden [list copump::fit::graded_rms $vs $cs] 0.02 5.0 $what] phi
    lassign [graded_at $vs $cs $phi] c0 m rms
    if {$m < -0.01} {
        copump::fail "$what fit did not converge: the capacitance rises with reverse voltage (m = [format %.3g $m])"
    }
    return [list $c0 $m $phi $rms]
}

# least squares y = g x + k z; returns {g k rms}
proc copump::fit::plane {xs zs ys} {
    set sxx 0.0; set sxz 0.0; set szz 0.0; set sxy 0.0; set szy 0.0
    foreach x $xs z $zs y $ys {
        set sxx [expr {$sxx + $x * $x}]
        set sxz [expr {$sxz + $x * $z}]
        set szz [expr {$szz + $z * $z}]
        set sxy [expr {$sxy + $x * $y}]
        set szy [expr {$szy + $z * $y}]
    }
    set det [expr {$sxx * $szz - $sxz * $sxz}]
    if {$det <= 1e-12 * $sxx * $szz} {
        return [list 0.0 0.0 Inf]
    }
    set g [expr {($sxy * $szz - $szy * $sxz) / $det}]
    set k [expr {($szy * $sxx - $sxy * $sxz) / $det}]
    set sum 0.0
    foreach x $xs z $zs y $ys {
        set sum [expr {$sum + ($y - $g * $x - $k * $z) ** 2}]
    }
    return [list $g $k [expr {sqrt($sum / [llength $xs])}]]
}

proc copump::fit::body_at {vsbs shifts phi} {
    set xs [lmap vsb $vsbs {expr {sqrt($phi + $vsb) - sqrt($phi)}}]
    return [plane $xs $vsbs $shifts]
}

proc copump::fit::body_rms {vsbs shifts phi} {
    return [lindex [body_at $vsbs $shifts $phi] 2]
}

# threshold shift = gamma (sqrt(phi + vsb) - sqrt(phi)) + kappa vsb; returns {gamma kappa phi rms}
proc copump::fit::body {vsbs shifts what} {
    if {[llength $vsbs] < 4} {
        copump::fail "$what fit did not converge: [llength $vsbs] source voltages, at least 4 needed"
    }
    lassign [golden [list copump::fit::body_rms $vsbs $shifts] 0.05 5.0 $what] phi
    lassign [body_at $vsbs $shifts $phi] gamma kappa rms
    return [list $gamma $kappa $phi $rms]
}
