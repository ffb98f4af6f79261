namespace eval copump::bessel {
    # Abramowitz and Stegun 9.8.1 to 9.8.4, in powers of t = x/3.75 below 3.75 and of 1/t above
    variable small_i0 {1.0 3.5156229 3.0899424 1.2067492 0.2659732 0.0360768 0.0045813}
    variable small_i1 {0.5 0.87890594 0.51498869 0.15084934 0.02658733 0.00301532 0.00032411}
    variable large_i0 {
        0.39894228 0.01328592 0.00225319 -0.00157565 0.00916281
        -0.02057706 0.02635537 -0.01647633 0.00392377
    }
    variable large_i1 {
        0.39894228 -0.03988024 -0.00362018 0.00163801 -0.01031555
        0.02282967 -0.02895312 0.01787654 -0.00420059
    }
}

proc copump::bessel::series {coefficients u} {
    set sum 0.0
    foreach coefficient [lreverse $coefficients] {
        set sum [expr {$sum * $u + $coefficient}]
    }
    return $sum
}

proc copump::bessel::argument {x} {
    if {![regexp {^[+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $x] || $x > 1e300} {
        error "bessel: argument $x is not a finite number at or above zero"
    }
}

# e^-x I0(x)
proc copump::bessel::i0e {x} {
    variable small_i0
    variable large_i0
    argument $x
    set t [expr {$x / 3.75}]
    if {$x < 3.75} {
        return [expr {exp(-$x) * [series $small_i0 [expr {$t * $t}]]}]
    }
    return [expr {[series $large_i0 [expr {1.0 / $t}]] / sqrt($x)}]
}

# e^-x I1(x)
proc copump::bessel::i1e {x} {
    variable small_i1
    variable large_i1
    argument $x
    set t [expr {$x / 3.75}]
    if {$x < 3.75} {
        return [expr {$x * exp(-$x) * [series $small_i1 [expr {$t * $t}]]}]
    }
    return [expr {[series $large_i1 [expr {1.0 / $t}]] / sqrt($x)}]
}

# ln I0(x), which stays finite where I0 itself overflows
proc copump::bessel::ln_i0 {x} {
    return [expr {$x + log([i0e $x])}]
}

proc copump::bessel::ratio {x} {
    return [expr {[i1e $x] / [i0e $x]}]
}
