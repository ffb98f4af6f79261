lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require copump

# width, fingers: single instances, the leaf's 2.5 um finger alone and four times,
# and 100 um in fingers of 10 and 2.5 um
set cases {
    nfet_01v8_lvt 0.15e-6 {{1e-6 1} {2.5e-6 1} {10e-6 1} {10e-6 4} {100e-6 1} {100e-6 10} {100e-6 40}}
    nfet_03v3_nvt 0.5e-6 {{1e-6 1} {2.5e-6 1} {10e-6 1} {10e-6 4} {100e-6 1} {100e-6 10} {100e-6 40}}
}

# devices named on the command line, or both
set wanted [expr {[llength $argv] ? $argv : [dict keys $cases]}]

puts "| device | W (um) | fingers | finger (um) | is0 (A) | vth (V) | n | cov (aF/um) | cj (fF/um2) | cjsw (aF/um) | cedge at 0 V (aF/um) |"
puts "|---|---|---|---|---|---|---|---|---|---|---|"
flush stdout

file mkdir build/w_scaling
foreach {device length sizes} $cases {
    if {$device ni $wanted} {
        continue
    }
    foreach size $sizes {
        lassign $size width fingers
        set name ${device}_[format %g [expr {$width * 1e6}]]u_$fingers
        set out build/w_scaling/$name.tcl
        set label [list $device [format %g [expr {$width * 1e6}]] $fingers [format %g [expr {$width / $fingers * 1e6}]]]
        if {[catch {
            exec tclsh bin/copump characterise -device $device -process tt -temp 27 -w $width -l $length \
                -fingers $fingers -dir build/characterise/w_$name -out $out > /dev/null
        } message]} {
            puts "| [join $label { | }] | failed: [lindex [split $message \n] 0] | | | | | | |"
            flush stdout
            continue
        }
        set params [copump::params::read $out]
        set row [list {*}$label \
            [format %.4g [dict get $params is0]] [format %.4g [dict get $params vth]] [format %.4g [dict get $params n]] \
            [format %.4g [expr {[dict get $params cov] * 1e12}]] [format %.4g [expr {[dict get $params cj] * 1e3}]] \
            [format %.4g [expr {[dict get $params cjsw] * 1e12}]] [format %.4g [expr {[lindex [dict get $params cedge] 0 1] * 1e12}]]]
        puts "| [join $row { | }] |"
        flush stdout
    }
}
