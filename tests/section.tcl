# the l-section in front of r parallel c, worked in closed form with complex numbers as {re im}
namespace eval section {}

proc section::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc section::times {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc section::inverse {a} {
    lassign $a re im
    set m [expr {$re * $re + $im * $im}]
    return [list [expr {$re / $m}] [expr {-$im / $m}]]
}

proc section::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# power into r, coil loss, reflection at the source, and the c1 that cancels the shunt's reactance
proc section::closed_form {r c l1 c1 q rs pav f} {
    set omega [expr {2 * acos(-1.0) * $f}]
    set r1 [expr {$omega * $l1 / $q}]
    set coil [list $r1 [expr {$omega * $l1}]]
    set shunt [inverse [add [list [expr {1.0 / $r}] [expr {$omega * $c}]] [inverse $coil]]]
    set input [add $shunt [list 0.0 [expr {-1.0 / ($omega * $c1)}]]]
    set current [times [list [expr {sqrt(8 * $rs * $pav)}] 0.0] [inverse [add $input [list $rs 0.0]]]]
    set va [magnitude [times $current $shunt]]
    set gamma [times [add $input [list [expr {-$rs}] 0.0]] [inverse [add $input [list $rs 0.0]]]]
    return [dict create va $va p_rf [expr {$va * $va / (2 * $r)}] \
        p_coil [expr {$va * $va * $r1 / (2 * [magnitude $coil] ** 2)}] rin $r cin $c \
        reflection [magnitude $gamma] cancel [expr {1.0 / ($omega * [lindex $shunt 1])}]]
}
