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
foreach group {weak lambda_sub sat_rated lambda_sat_rated diode body overlap cj cjsw reverse} {
    set row [list $group]
    foreach device $devices {
        foreach corner $corners {
            lappend row [format %.3g [dict get $files $device $corner residual $group]]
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

set rows {}
foreach v {0.5 1 2 3 4 5} {
    set row [list [format %g $v]]
    foreach device $devices {
        foreach corner $corners {
            set params [dict get $files $device $corner]
            foreach pair [dict get $params reverse] {
                if {abs([lindex $pair 0] - $v) < 1e-6} {
                    set ratio [expr {[dict get $params w] / [dict get $params l]}]
                    set vt [dict get $params vt]
                    set law [expr {[dict get $params is0] * $ratio * (1 - exp(-$v / $vt)) * (1 + [dict get $params lambda_sub] * $v)}]
                    lappend row "[format %.3g [lindex $pair 1]] ([format %.3g [expr {[lindex $pair 1] / $law}]])"
                }
            }
        }
    }
    lappend rows $row
}
puts [table [list "reverse (V)" {*}[lrange $headings 2 end]] $rows]
