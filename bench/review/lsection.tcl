# L-section from Rs: series C1 to RF, shunt L1 with series loss wL1/Q,
# rectifier as Rin parallel Cin

set pi [expr {acos(-1)}]

proc dbm {p} {
    expr {10*log10($p/1e-3)}
}

# lossless match, the paper's (22) and (23)
proc lossless_l1 {w rs r c} {
    set qm [expr {sqrt($r/$rs - 1)}]
    expr {$r/($w*($qm + $w*$r*$c))}
}

# parallel form of the series loss, the paper's (26)
proc parallel_loss {w l1 q} {
    expr {$w*$l1/$q*(1 + $q*$q)}
}

# lossy match by fixed point on (23) with Rin || Rp
proc lossy_l1 {w rs rin c q} {
    set l1 [lossless_l1 $w $rs $rin $c]
    for {set i 0} {$i < 200} {incr i} {
        set rp [parallel_loss $w $l1 $q]
        set reff [expr {$rin*$rp/($rin + $rp)}]
        set lp [lossless_l1 $w $rs $reff $c]
        set next [expr {$lp*$q*$q/(1 + $q*$q)}]
        if {abs($next - $l1) < 1e-9*$l1} {return $next}
        set l1 $next
    }
    error "lossy match did not converge at Q = $q"
}

# impedance at RF and the power split, with C1 cancelling the reactance
# returns {Rz Xz C1 drawn_fraction rin_share}
proc network {w rs rin cin l1 q} {
    set r [expr {$w*$l1/$q}]
    set x [expr {$w*$l1}]
    set d [expr {$r*$r + $x*$x}]
    set g [expr {1.0/$rin + $r/$d}]
    set b [expr {$w*$cin - $x/$d}]
    set m [expr {$g*$g + $b*$b}]
    set rz [expr {$g/$m}]
    set xz [expr {-$b/$m}]
    set c1 [expr {$xz > 0 ? 1.0/($w*$xz) : "inf"}]
    set drawn [expr {4*$rs*$rz/(($rs + $rz)**2)}]
    list $rz $xz $c1 $drawn [expr {1.0/($rin*$g)}]
}
