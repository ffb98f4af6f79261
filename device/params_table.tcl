lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require copump

set corners {tt ss_cold ff_hot}
set devices {nfet_01v8_lvt nfet_03v3_nvt}
set scaled {
    vth 1 %.4f V
    is0 1 %.3e A
    n 1 %.3f {}
    lambda_sub 1 %.3g 1/V
    mu_cox_rated 1e6 %.1f uA/V2
    vth_sat_rated 1 %.4f V
    lambda_sat_rated 1 %.3f 1/V
    gamma 1 %.3f V^0.5
    kappa 1 %.4f {}
    phi 1 %.3f V
    cov 1e12 %.3f aF/um
    cox 1e3 %.3f fF/um2
    cj 1e3 %.4f fF/um2
    mj 1 %.3f {}
    pbj 1 %.3f V
    cjsw 1e12 %.4f aF/um
    mjsw 1 %.4f {}
    pbsw 1 %.3f V
}

proc table {headings rows} {
    set lines [list "| [join $headings { | }] |" "|[string repeat ---| [llength $headings]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

set files {}
set headings {parameter unit}
foreach device $devices {
    foreach corner $corners {
        dict set files $device $corner [copump::params::read device/params/${device}_$corner.tcl]
        lappend headings "[string range $device 5 end] $corner"
    }
}

set rows {}
foreach {key scale form unit} $scaled {
    set row [list $key $unit]
    foreach device $devices {
        foreach corner $corners {
            lappend row [format $form [expr {[dict get $files $device $corner $key] * $scale}]]
        }
    }
    lappend rows $row
}
puts [table $headings $rows]
puts ""

set rows {}
foreach group {weak lambda_sub sat_rated lambda_sat_rated diode body overlap cj cjsw triode} {
    set row [list $group]
    foreach device $devices {
        foreach corner $corners {
            set residual [dict get $files $device $corner residual]
            lappend row [expr {[dict exists $residual $group] ? [format %.3g [dict get $residual $group]] : "-"}]
        }
    }
    lappend rows $row
}
puts [table [list residual {*}[lrange $headings 2 end]] $rows]
puts ""

set rows {}
foreach vsb {0 1 2 3 5 7 9 11} {
    set row [list [format %g $vsb]]
    foreach device $devices {
        foreach corner $corners {
            foreach pair [dict get $files $device $corner vth_vsb] {
                if {abs([lindex $pair 0] - $vsb) < 1e-6} {
                    lappend row [format %.3f [lindex $pair 1]]
                }
            }
        }
    }
    lappend rows $row
}
puts [table [list "vsb (V)" {*}[lrange $headings 2 end]] $rows]
puts ""

# reverse branch at a source level, with its ratio to the weak-inversion law with source and drain
# swapped at 0 V
set rows {}
foreach {vs v} {0 0.001 0 0.01 0 0.1 0 0.501187 2 0.01 2 1 5 1 5 5.01187} {
    set row [list [format %g $vs] [format %.3g $v]]
    foreach device $devices {
        foreach corner $corners {
            set params [dict get $files $device $corner]
            set found -
            foreach point [dict get $params reverse] {
                lassign $point level vr ir
                if {abs($level - $vs) < 1e-6 && abs($vr / $v - 1.0) < 1e-4} {
                    set found [format %.3g $ir]
                    if {$vs == 0} {
                        set ratio [expr {[dict get $params w] / [dict get $params l]}]
                        set vt [dict get $params vt]
                        set law [expr {[dict get $params is0] * $ratio * (1 - exp(-$v / $vt)) * (1 + [dict get $params lambda_sub] * $v)}]
                        append found " ([format %.3g [expr {$ir / $law}]])"
                    }
                }
            }
            lappend row $found
        }
    }
    lappend rows $row
}
puts [table [list "source (V)" "reverse (V)" {*}[lrange $headings 2 end]] $rows]
puts ""

# the triode law of the native device, where its threshold lies below zero
set rows {}
foreach corner $corners {
    set params [dict get $files nfet_03v3_nvt $corner]
    set law [copump::law::from_params $params [dict get $params w] [dict get $params l]]
    set ratio [expr {[dict get $params w] / [dict get $params l]}]
    foreach vs {-0.6 0 1 2 4} {
        set row [lsearch -inline -exact -real -index 0 [dict get $params triode] $vs]
        if {$row eq ""} {
            continue
        }
        lassign $row level vth beta worst
        set slope [expr {$ratio * $beta * abs($vth)}]
        lappend rows [list $corner [format %.2f [lindex [dict get $law crossings] 0]] [format %g $vs] [format %.4f $vth] \
            [format %.3f [expr {$ratio * $beta * 1e3}]] [format %.3f [expr {1e-3 / $slope}]] [format %.1f [expr {100 * $worst}]]]
    }
}
puts [table {corner "crossing (V)" "source (V)" "Vth (V)" "beta (mA/V2)" "resistance at v = 0 (kohm)" "worst (%)"} $rows]
