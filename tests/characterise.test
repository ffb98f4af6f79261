package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests copump.tcl]
lappend auto_path [file join $root tool]
package require copump

namespace eval characterise_test {
    variable root $::root
    variable cases [file join $root tests cases]
    variable scratch [file join $root build tests characterise]
    variable runs [dict create]

    # stand-in model figures
    variable level1 {vto 0.45 kp 2e-4 gamma 0.5 phi 0.7 lambda 0.05 cov 3e-10 tox 4e-9
        cj 1e-3 mj 0.4 cjsw 3e-10 mjsw 0.3 pb 0.8}
    variable weak {is0 1e-13 n 1.4 lambda_sub 0.3 gamma 0.5 phi 0.7}
}

# wrdata appends to the sweep files, so rows left from an earlier run would be read twice
file delete -force $characterise_test::scratch
file mkdir $characterise_test::scratch

# checked command options
proc characterise_test::options {args} {
    set options [copump::options::parse $copump::characterise::spec $args]
    return [copump::characterise::options_checked $options]
}

# stand-in sweeps, run once
proc characterise_test::standin {name} {
    variable runs
    variable cases
    variable scratch
    if {![dict exists $runs $name]} {
        set options [options -device nfet_01v8_lvt -process tt -temp 27 \
            -header [file join $cases ${name}_header.spice] \
            -w 10e-6 -l 1e-6 -fingers 1 -e 0.29e-6 -out [file join $scratch $name.tcl]]
        set folder [file join $scratch $name]
        file mkdir $folder
        set deck [file join $folder characterise.sp]
        set out [open $deck w]
        puts -nonewline $out [copump::characterise::deck $options]
        close $out
        copump::spice::run $deck
        dict set runs $name [list [copump::characterise::sweeps $folder] \
            [copump::characterise::context $options]]
    }
    return [dict get $runs $name]
}

# figures outside their tolerance
proc characterise_test::outside {figures} {
    set result {}
    foreach {name value expected tolerance} $figures {
        lassign $tolerance limit kind
        if {$kind eq "absolute"} {
            set error [expr {abs($value - $expected)}]
        } else {
            set error [expr {abs($value / $expected - 1.0)}]
        }
        if {!($error <= $limit)} {
            lappend result $name [format %.6g $value] [format %.6g $expected]
        }
    }
    return $result
}

# error code and message
proc characterise_test::failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    return [list [dict get $options -errorcode] $message]
}

# status, message and leftovers of a run
proc characterise_test::refusal {name args} {
    variable scratch
    set folder [file join $scratch refused $name]
    set out [file join $scratch refused $name.tcl]
    file delete -force $folder $out
    file mkdir [file dirname $out]
    lassign [run_copump characterise {*}$args -dir $folder -out $out] status output
    return [list $status $output [file exists $folder] [file exists $out]]
}

proc characterise_test::write {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# sweep rows {scale vs vr ir} of a reverse table, with one diode row a level to name the levels
proc characterise_test::reverse_sweeps {table} {
    set levels [lsort -real -unique [lmap row $table {lindex $row 0}]]
    return [dict create \
        reverse [lmap row $table {lassign $row vs vr ir; list [expr {log($vr)}] $vs $vr $ir}] \
        diode [lmap level $levels {list 0.0 $level 0.0}]]
}

proc characterise_test::lvt_context {} {
    return [copump::characterise::context [options -device nfet_01v8_lvt -process tt -temp 27 -w 10e-6 -fingers 4 -out x.tcl]]
}

# kit over law drain current
proc characterise_test::law_ratios {name} {
    global env
    variable root
    variable cases
    variable scratch
    set params [copump::params::read [file join $root device params ${name}_tt.tcl]]
    dict with params {}

    # deck
    set finger [format %.6g [expr {$w / $fingers * 1e6}]]
    set length [format %.6g [expr {$l * 1e6}]]
    set instances {}
    for {set index 1} {$index <= $fingers} {incr index} {
        lappend instances "x$index d g 0 0 [copump::device::lookup $device] w=$finger l=$length"
    }
    set gate_voltages [list [format %.6f [expr {$vth - 0.25}]] [format %.6f [expr {$vth - 0.15}]]]
    set in [open [file join $cases weak_points.spice]]
    set template [read $in]
    close $in
    set folder [file join $scratch kit_$name]
    file delete -force $folder
    set deck [write [file join $folder weak_points.sp] [string map [list \
        @library@ [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
        @instances@ [join $instances \n] @gate_voltages@ $gate_voltages] $template]]
    copump::spice::run $deck

    # law
    set ratios {}
    foreach row [copump::spice::read_table [file join $folder points.txt] id] {
        lassign $row vgs id
        set law [expr {$is0 * $w / $l * exp($vgs / ($n * $vt)) * (1 - exp(-0.1 / $vt)) * (1 + $lambda_sub * 0.1)}]
        lappend ratios [expr {$id / $law}]
    }
    return $ratios
}

# level-1 stand-in

test characterise-1.1 {level-1 threshold is the square law at the criterion} -body {
    dict with characterise_test::level1 {}
    lassign [characterise_test::standin level1] sweeps context
    set vth [dict get [copump::characterise::fit_threshold $sweeps $context] vth]

    # the criterion current is reached 32 mV above vto, already in saturation at 0.1 V
    set hand [expr {$vto + sqrt(2 * 1e-7 / ($kp * (1 + 0.1 * $lambda)))}]
    characterise_test::outside [list vth $vth $hand {1e-3 absolute}]
} -result {}

test characterise-1.2 {level-1 saturation fit returns kp, vto and lambda} -body {
    dict with characterise_test::level1 {}
    lassign [characterise_test::standin level1] sweeps context
    set vth [dict get [copump::characterise::fit_threshold $sweeps $context] vth]
    set fitted [copump::characterise::fit_saturation $sweeps $context $vth]
    characterise_test::outside [list \
        mu_cox_rated [dict get $fitted mu_cox_rated] $kp 0.01 \
        vth_sat_rated [dict get $fitted vth_sat_rated] $vto {5e-3 absolute} \
        lambda_sat_rated [dict get $fitted lambda_sat_rated] $lambda 0.02]
} -result {}

test characterise-1.3 {level-1 body fit returns gamma and phi with no linear term} -body {
    dict with characterise_test::level1 {}
    lassign [characterise_test::standin level1] sweeps context
    set fitted [copump::characterise::fit_body $sweeps $context]
    characterise_test::outside [list \
        gamma [dict get $fitted gamma] $gamma 0.02 \
        phi [dict get $fitted phi] $phi 0.05 \
        kappa [dict get $fitted kappa] 0.0 {0.01 absolute}]
} -result {}

test characterise-1.4 {level-1 gate fit returns the overlap and the oxide capacitance} -body {
    dict with characterise_test::level1 {}
    lassign [characterise_test::standin level1] sweeps context
    set vth [dict get [copump::characterise::fit_threshold $sweeps $context] vth]
    set fitted [copump::characterise::fit_gate $sweeps $context $vth]
    characterise_test::outside [list \
        cov [dict get $fitted cov] $cov 0.01 \
        cox [dict get $fitted cox] [expr {3.9 * 8.854187e-12 / $tox}] 0.01]
} -result {}

test characterise-1.5 {level-1 junction fit returns the area and perimeter grading} -body {
    dict with characterise_test::level1 {}
    lassign [characterise_test::standin level1] sweeps context
    set fitted [copump::characterise::fit_junction $sweeps $context]
    characterise_test::outside [list \
        cj [dict get $fitted cj] $cj 0.01 \
        mj [dict get $fitted mj] $mj 0.02 \
        pbj [dict get $fitted pbj] $pb 0.02 \
        cjsw [dict get $fitted cjsw] $cjsw 0.02 \
        mjsw [dict get $fitted mjsw] $mjsw 0.02 \
        pbsw [dict get $fitted pbsw] $pb 0.05]
} -result {}

test characterise-1.6 {level-1 has no weak-inversion current, so the weak fit fails} -body {
    lassign [characterise_test::standin level1] sweeps context
    set vth [dict get [copump::characterise::fit_threshold $sweeps $context] vth]
    lassign [characterise_test::failure {copump::characterise::fit_weak $sweeps $context $vth}] code message
    list $code [string match "weak-inversion*did not converge*" $message]
} -result {{COPUMP FAIL} 1}

# behavioural stand-in

test characterise-2.1 {weak fit returns is0, n and lambda_sub} -body {
    dict with characterise_test::weak {}
    lassign [characterise_test::standin weak] sweeps context
    set vth [dict get [copump::characterise::fit_threshold $sweeps $context] vth]
    set fitted [copump::characterise::fit_weak $sweeps $context $vth]
    characterise_test::outside [list \
        is0 [dict get $fitted is0] $is0 0.02 \
        n [dict get $fitted n] $n 0.01 \
        lambda_sub [dict get $fitted lambda_sub] $lambda_sub 0.02]
} -result {}

test characterise-2.2 {weak threshold is the exponential law at the criterion} -body {
    dict with characterise_test::weak {}
    lassign [characterise_test::standin weak] sweeps context
    set vth [dict get [copump::characterise::fit_threshold $sweeps $context] vth]
    set thermal [expr {8.617333262e-5 * 300.15}]
    set hand [expr {$n * $thermal * log(1e-7 / ($is0 * (1 - exp(-0.1 / $thermal)) * (1 + 0.1 * $lambda_sub)))}]
    characterise_test::outside [list vth $vth $hand {1e-3 absolute}]
} -result {}

test characterise-2.3 {weak body fit returns gamma and phi} -body {
    dict with characterise_test::weak {}
    lassign [characterise_test::standin weak] sweeps context
    set fitted [copump::characterise::fit_body $sweeps $context]
    characterise_test::outside [list \
        gamma [dict get $fitted gamma] $gamma 0.02 \
        phi [dict get $fitted phi] $phi 0.05]
} -result {}

# committed parameters against the kit

test characterise-3.1 {nfet_01v8_lvt tt weak-inversion law meets the kit within 10%} -body {
    set figures {}
    foreach ratio [characterise_test::law_ratios nfet_01v8_lvt] label {below_250mV below_150mV} {
        lappend figures $label $ratio 1.0 0.10
    }
    characterise_test::outside $figures
} -result {}

test characterise-3.2 {nfet_03v3_nvt tt weak-inversion law meets the kit within 10%} -body {
    set figures {}
    foreach ratio [characterise_test::law_ratios nfet_03v3_nvt] label {below_250mV below_150mV} {
        lappend figures $label $ratio 1.0 0.10
    }
    characterise_test::outside $figures
} -result {}

# bad input

test characterise-4.1 {an unknown device is refused} -body {
    characterise_test::refusal nokit -device nokit -process tt -temp 27
} -result {2 {copump characterise: -device nokit: not a kit device that copump models; expected one of nfet_01v8_lvt, nfet_03v3_nvt} 0 0}

test characterise-4.2 {a missing header is refused} -body {
    set header [file join $characterise_test::scratch missing_header.spice]
    lassign [characterise_test::refusal missing_header -device nfet_01v8_lvt -process tt -temp 27 \
        -header $header] status message folder out
    list $status [expr {$message eq "copump characterise: -header $header: no such file"}] $folder $out
} -result {2 1 0 0}

test characterise-4.3 {a folder given as header is refused} -body {
    set header [file join $characterise_test::scratch header_folder]
    file mkdir $header
    lassign [characterise_test::refusal header_folder -device nfet_01v8_lvt -process tt -temp 27 \
        -header $header] status message folder out
    list $status [expr {$message eq "copump characterise: -header $header: not a readable file"}] $folder $out
} -result {2 1 0 0}

test characterise-4.4 {a header at another temperature is refused} -body {
    set header [file join $characterise_test::cases hot_header.spice]
    lassign [characterise_test::refusal hot_header -device nfet_01v8_lvt -process tt -temp 27 \
        -header $header] status message folder out
    list $status [expr {$message eq "copump characterise: -header $header runs at 85 C, not at -temp 27"}] $out
} -result {1 1 0}

test characterise-4.5 {a garbled ngspice row is refused naming its file and line} -setup {
    set saved_path $env(PATH)
    set env(PATH) [file join $characterise_test::cases fake_ngspice]:$saved_path
} -body {
    characterise_test::refusal garbled -device nfet_01v8_lvt -process tt -temp 27 -header \
        [file join $characterise_test::cases level1_header.spice]
} -cleanup {
    set env(PATH) $saved_path
} -result {1 {copump characterise: grid.txt line 4: '8.603' is not a number} 1 0}

test characterise-4.6 {an ngspice killed by a signal fails the run} -setup {
    set saved_path $env(PATH)
    set env(PATH) [file join $characterise_test::cases killed_ngspice]:$saved_path
} -body {
    set deck [characterise_test::write [file join $characterise_test::scratch killed empty.sp] "* empty deck\n.end\n"]
    lindex [characterise_test::failure {copump::spice::run $deck}] 0
} -cleanup {
    set env(PATH) $saved_path
} -result {COPUMP FAIL}

test characterise-4.7 {a missing drain block fails the threshold fit naming its voltage} -body {
    lassign [characterise_test::standin level1] sweeps context
    set rows {}
    foreach row [dict get $sweeps grid] {
        if {abs([lindex $row 1] - 0.1) > 1e-6} {
            lappend rows $row
        }
    }
    dict set sweeps grid $rows
    characterise_test::failure {copump::characterise::fit_threshold $sweeps $context}
} -result {{COPUMP FAIL} {ngspice wrote no rows at 0.1 V}}

test characterise-4.8 {a weak fit that does not converge fails the run and writes nothing} -body {
    lassign [characterise_test::refusal level1 -device nfet_01v8_lvt -process tt -temp 27 -header \
        [file join $characterise_test::cases level1_header.spice]] status message folder out
    list $status [string match "copump characterise: weak-inversion*did not converge*" $message] $out
} -result {1 1 0}

test characterise-4.9 {a temperature just outside its range is refused before any run} -body {
    list [characterise_test::refusal cold -device nfet_01v8_lvt -process tt -temp -41] \
        [characterise_test::refusal hot -device nfet_01v8_lvt -process tt -temp 126]
} -result {{2 {copump characterise: -temp -41: must be from -40 to 125 C} 0 0} {2 {copump characterise: -temp 126: must be from -40 to 125 C} 0 0}}

test characterise-4.10 {the ends of the temperature range are accepted} -body {
    lmap temp {-40 125} {
        dict get [copump::options::parse $copump::characterise::spec \
            [list -device nfet_01v8_lvt -process tt -temp $temp -out unused.tcl]] temp
    }
} -result {-40.0 125.0}

test characterise-4.11 {a size just outside the model range of nfet_01v8_lvt is refused before any run} -body {
    list [characterise_test::refusal narrow -device nfet_01v8_lvt -process tt -temp 27 -w 0.41e-6 -fingers 1] \
        [characterise_test::refusal short -device nfet_01v8_lvt -process tt -temp 27 -l 0.14e-6]
} -result {{2 {copump characterise: -w 4.1e-07: each of 1 fingers must be from 4.2e-07 to 0.00101 m wide for nfet_01v8_lvt} 0 0} {2 {copump characterise: -l 1.4e-07: must be from 1.5e-07 to 2.02e-05 m for nfet_01v8_lvt} 0 0}}

test characterise-4.12 {a length just outside the model range of nfet_03v3_nvt is refused before any run} -body {
    lmap case {{short_nvt 0.49e-6} {long_nvt 0.92e-6}} {
        lassign $case name length
        lassign [characterise_test::refusal $name -device nfet_03v3_nvt -process tt -temp 27 -l $length] \
            status message folder out
        list $status [string match "copump characterise: -l *: must be from *" $message] $folder $out
    }
} -result {{2 1 0 0} {2 1 0 0}}

test characterise-4.13 {a length refused for nfet_03v3_nvt quotes the kit's bin edges} -body {
    list [characterise_test::refusal short_nvt -device nfet_03v3_nvt -process tt -temp 27 -l 0.49e-6] \
        [characterise_test::refusal long_nvt -device nfet_03v3_nvt -process tt -temp 27 -l 0.92e-6]
} -result {{2 {copump characterise: -l 4.9e-07: must be from 5e-07 to 9.08e-07 m for nfet_03v3_nvt} 0 0} {2 {copump characterise: -l 9.2e-07: must be from 5e-07 to 9.08e-07 m for nfet_03v3_nvt} 0 0}}

test characterise-4.14 {fingers, extension and process just outside their range are refused before any run} -body {
    list [characterise_test::refusal no_fingers -device nfet_01v8_lvt -process tt -temp 27 -fingers 0] \
        [characterise_test::refusal many_fingers -device nfet_01v8_lvt -process tt -temp 27 -fingers 65] \
        [characterise_test::refusal short_extension -device nfet_01v8_lvt -process tt -temp 27 -e 0.09e-6] \
        [characterise_test::refusal long_extension -device nfet_01v8_lvt -process tt -temp 27 -e 5.1e-6] \
        [characterise_test::refusal process -device nfet_01v8_lvt -process xx -temp 27]
} -result {{2 {copump characterise: -fingers 0: must be from 1 to 64} 0 0} {2 {copump characterise: -fingers 65: must be from 1 to 64} 0 0} {2 {copump characterise: -e 0.09e-6: must be from 1e-07 to 5e-06 m} 0 0} {2 {copump characterise: -e 5.1e-6: must be from 1e-07 to 5e-06 m} 0 0} {2 {copump characterise: -process xx: must be one of tt ss ff sf fs} 0 0}}

test characterise-4.15 {numbers in other forms are refused before any run} -body {
    list [characterise_test::refusal hex -device nfet_01v8_lvt -process tt -temp 27 -w 0x10] \
        [characterise_test::refusal nan -device nfet_01v8_lvt -process tt -temp nan] \
        [characterise_test::refusal octal -device nfet_01v8_lvt -process tt -temp 27 -l 010]
} -result {{2 {copump characterise: -w 0x10: not a plain decimal number} 0 0} {2 {copump characterise: -temp nan: not a plain decimal number} 0 0} {2 {copump characterise: -l 010: not a plain decimal number} 0 0}}

# status, message, whether the run folder or anything at the path was made, and the seconds taken
proc characterise_test::bad_out {name out} {
    variable scratch
    set folder [file join $scratch refused $name]
    file delete -force $folder
    set start [clock milliseconds]
    lassign [run_copump characterise -device nfet_01v8_lvt -process tt -temp 27 -dir $folder -out $out] status output
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return [list $status $output [expr {[file exists $folder] || [file exists $out]}] [expr {$seconds < 2}]]
}

test characterise-4.16 {an output path in a folder that does not exist is refused before any run, and no folder is made} -body {
    set missing [file join $characterise_test::scratch refused no_folder]
    file delete -force $missing
    set out [file join $missing sub params.tcl]
    lassign [characterise_test::bad_out no_folder $out] status message made quick
    list $status [expr {$message eq "copump characterise: -out $out: no folder [file dirname $out]"}] $made \
        [file exists $missing] $quick
} -result {2 1 0 0 1}

test characterise-4.17 {an output path under a regular file, or a folder as output, is refused before any run} -body {
    set plain [characterise_test::write [file join $characterise_test::scratch refused plain.txt] "plain\n"]
    set out [file join $plain params.tcl]
    set folder [file join $characterise_test::scratch refused out_folder]
    file mkdir $folder
    lassign [characterise_test::bad_out under_file $out] status message made quick
    lassign [characterise_test::bad_out folder_out $folder] folder_status folder_message
    list $status [expr {$message eq "copump characterise: -out $out: $plain is not a folder"}] $made $quick \
        [file isfile $plain] $folder_status [expr {$folder_message eq "copump characterise: -out $folder: is a folder, not a file"}] \
        [glob -nocomplain -directory $folder *]
} -result {2 1 0 1 1 2 1 {}}

# sweep tables

test characterise-5.1 {a sweep table that cannot be read fails naming its file} -body {
    set folder [file join $characterise_test::scratch tables]
    set heading " v-sweep         id\n"
    set good " 0.00000000e+00  1.00000000e-12\n"
    characterise_test::write [file join $folder garbled.txt] "$heading$good 5.00000000e-02 -nan\n"
    characterise_test::write [file join $folder fields.txt] "$heading$good 5.00000000e-02  1.00000000e-12  2.00000000e-12\n"
    characterise_test::write [file join $folder heading.txt] " v-sweep         ir\n$good"
    characterise_test::write [file join $folder empty.txt] ""
    characterise_test::write [file join $folder first.txt] "$heading$good -nan  1.00000000e-12\n"
    lmap name {garbled fields heading empty missing first} {
        characterise_test::failure {copump::spice::read_table [file join $folder $name.txt] id}
    }
} -result {{{COPUMP FAIL} {garbled.txt line 3: '-nan' is not a number}} {{COPUMP FAIL} {fields.txt line 3: 3 fields, expected 2}} {{COPUMP FAIL} {heading.txt line 1: columns 'ir', expected 'id'}} {{COPUMP FAIL} {empty.txt holds no rows}} {{COPUMP FAIL} {ngspice wrote no missing.txt}} {{COPUMP FAIL} {first.txt line 3: '-nan' is not a number}}}

# parameter files

test characterise-5.2 {a parameter file that is absent or malformed is refused} -body {
    set folder [file join $characterise_test::scratch params]
    set in [open [file join $characterise_test::root device params nfet_01v8_lvt_tt.tcl]]
    set text [read $in]
    close $in
    characterise_test::write [file join $folder odd.tcl] "${text}stray\n"
    characterise_test::write [file join $folder no_cox.tcl] [regsub -line {^cox .*\n} $text {}]
    characterise_test::write [file join $folder hex.tcl] [regsub -line {^fingers .*$} $text {fingers 0x10}]
    characterise_test::write [file join $folder nan.tcl] [regsub -line {^vth .*$} $text {vth nan}]
    string map [list $folder/ {}] [lmap name {missing odd no_cox hex nan} {
        characterise_test::failure {copump::params::read [file join $folder $name.tcl]}
    }]
} -result {{{COPUMP FAIL} {parameter file missing.tcl: no such file}} {{COPUMP FAIL} {parameter file odd.tcl: not a dict of keys and values}} {{COPUMP FAIL} {parameter file no_cox.tcl: no cox}} {{COPUMP FAIL} {parameter file hex.tcl: fingers '0x10' is not a finite number}} {{COPUMP FAIL} {parameter file nan.tcl: vth 'nan' is not a finite number}}}

test characterise-5.3 {a parameter value with a leading zero is refused} -body {
    set folder [file join $characterise_test::scratch params]
    set in [open [file join $characterise_test::root device params nfet_01v8_lvt_tt.tcl]]
    set text [read $in]
    close $in
    set path [characterise_test::write [file join $folder octal.tcl] [regsub -line {^fingers .*$} $text {fingers 010}]]
    string map [list $folder/ {}] [characterise_test::failure {copump::params::read $path}]
} -result {{COPUMP FAIL} {parameter file octal.tcl: fingers '010' is not a finite number}}

# limits files

test characterise-5.4 {the signoff limits hold three corners with process, temperature and params} -body {
    lmap corner [copump::limits::corners [file join $characterise_test::root signoff rectifier.limits.toml]] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner temp] [dict get $corner params]
    }
} -result {{tt tt 27.0 {coil_q 50.0 f_rf 915000000.0 rs_ohm 50.0 sens_vo 1.0 sens_rl 1000000.0 pce_pav_dbm -10.0 pce_rl 200000.0}} {ss_cold ss -40.0 {coil_q 50.0 f_rf 915000000.0 rs_ohm 50.0 sens_vo 1.0 sens_rl 1000000.0 pce_pav_dbm -10.0 pce_rl 200000.0}} {ff_hot ff 85.0 {coil_q 50.0 f_rf 915000000.0 rs_ohm 50.0 sens_vo 1.0 sens_rl 1000000.0 pce_pav_dbm -10.0 pce_rl 200000.0}}}

test characterise-5.5 {a garbled params line, a corner without params and an octal-looking number are refused} -body {
    set garbled [file join $characterise_test::cases limits_garbled_params.toml]
    set bare [file join $characterise_test::cases limits_no_params.toml]
    set octal [file join $characterise_test::cases limits_octal_params.toml]
    string map [list $characterise_test::cases/ {}] [list \
        [characterise_test::failure {copump::limits::corners $garbled}] \
        [characterise_test::failure {copump::limits::corners $bare}] \
        [characterise_test::failure {copump::limits::corners $octal}]]
} -result {{{COPUMP FAIL} {limits_garbled_params.toml line 10: params entry 'f_rf = 915e6 rs_ohm = 50' is not name = number}} {{COPUMP FAIL} {limits file limits_no_params.toml: a corner has no params}} {{COPUMP FAIL} {limits_octal_params.toml line 10: '050' is neither a quoted word nor a decimal number}}}

# row pickers

test characterise-5.6 {nearest picks the same row from rows in either order} -body {
    set rows {{0.2 3e-9} {0.45 2e-9} {0.7 1e-9}}
    list [copump::characterise::nearest $rows 0 0.5] [copump::characterise::nearest [lreverse $rows] 0 0.5]
} -result {{0.45 2e-9} {0.45 2e-9}}

test characterise-5.7 {nearest picks the same row from rows in either order at a tie} -body {
    set rows {{0.25 1e-9} {0.75 4e-9}}
    expr {[copump::characterise::nearest $rows 0 0.5] eq [copump::characterise::nearest [lreverse $rows] 0 0.5]}
} -result 1

test characterise-5.8 {the reverse table is the same with the sweep rows in either order, and noise under the floor is held at it} -body {
    set rows {{-6.9 0 0.001 2e-12} {-6.7 0 0.00125893 2.5e-12} {-6.9 0.25 0.001 -9e-16} {-6.7 0.25 0.00125893 3e-16}}
    set forward [dict get [copump::characterise::fit_reverse [dict create reverse $rows]] reverse]
    set backward [dict get [copump::characterise::fit_reverse [dict create reverse [lreverse $rows]]] reverse]
    list [expr {$forward eq $backward}] $forward
} -result {1 {{0 0.001 2e-12} {0 0.00125893 2.5e-12} {0.25 0.001 1e-15} {0.25 0.00125893 1e-15}}}

test characterise-5.8.1 {a reverse current just past the floor the wrong way is refused} -body {
    set rows {{-6.9 0.25 0.001 -1.1e-15} {-6.7 0.25 0.00125893 3e-12}}
    characterise_test::failure {copump::characterise::fit_reverse [dict create reverse $rows]}
} -result {{COPUMP FAIL} {reverse branch at 0.25 V: the current at 0.001 V does not flow backwards}}

test characterise-5.8.1a {a forward current at the top of the reverse sweep fails the run's check} -body {
    set params [copump::params::read [file join $characterise_test::root device params nfet_01v8_lvt_tt.tcl]]
    set sweeps [characterise_test::reverse_sweeps [dict get $params reverse]]
    set rows [dict get $sweeps reverse]
    set last [lindex [lsearch -all -exact -real -index 1 $rows 11.0] end]
    dict set sweeps reverse [lreplace $rows $last $last [lreplace [lindex $rows $last] 3 3 -1.1e-15]]
    characterise_test::failure {copump::characterise::reverse_checked $sweeps [characterise_test::lvt_context]}
} -result {{COPUMP FAIL} {reverse branch at 11 V: the current at 7.5 V does not flow backwards}}

test characterise-5.8.2 {the deck sweeps the reverse branch at every level from 1 mV, ten points a decade and forty from 1 V, ends on each level's top, and steps at most 25 mV of drain below its junction's onset} -body {
    set options [characterise_test::options -device nfet_01v8_lvt -process tt -temp 27 -w 10e-6 -fingers 4 -out x.tcl]
    set lines [lsearch -all -inline -regexp [split [copump::characterise::deck $options] \n] {^(dc vreverse_x |alter vreverse_s )}]
    set first [lindex $lines 1]
    set ends {}
    set widest 0.0
    set vs ""
    foreach line $lines {
        if {[lindex $line 0] eq "alter"} {
            set vs [lindex $line end]
            continue
        }
        lassign $line - - start stop step
        set points [expr {int(floor(($stop - $start) / $step + 1e-9)) + 1}]
        set last [expr {exp($start + ($points - 1) * $step)}]
        dict set ends $vs [format %.4f $last]
        if {$points > 1 && $vs + 0.2 > 0 && $start >= log($vs + 0.2 - 1e-9)} {
            set widest [expr {max($widest, $last - exp($start + ($points - 2) * $step))}]
        }
    }
    list [llength [lsearch -all $lines dc*]] [format %.6f [expr {exp([lindex $first 2])}]] \
        [format %.4f [expr {exp([lindex $first 4])}]] [dict get $ends -0.6] [dict get $ends 0] [dict get $ends 5] \
        [dict get $ends 11] [expr {$widest <= 0.025 * (1 + 1e-6)}] \
        [format %.4f [expr {exp([lindex [lsearch -inline $lines {dc vreverse_x 0 *}] 4])}]]
} -result {53 0.001000 1.2589 0.0250 0.6250 5.6250 7.5000 1 1.0593}

test characterise-5.8.3 {both committed tt files hold the reverse branch from 1 mV at every diode level, on the log grid} -body {
    lmap device {nfet_01v8_lvt nfet_03v3_nvt} {
        set params [copump::params::read [file join $characterise_test::root device params ${device}_tt.tcl]]
        set levels [lmap row [dict get $params diode] {lindex $row 0}]
        set misses {}
        foreach level $levels {
            set points [lsearch -all -inline -exact -real -index 0 [dict get $params reverse] $level]
            if {[lindex $points 0 1] != 0.001 || abs([lindex $points 1 1] / [lindex $points 0 1] - 10 ** 0.1) > 1e-5} {
                lappend misses $level
            }
        }
        list $device [llength $levels] $misses
    }
} -result {{nfet_01v8_lvt 20 {}} {nfet_03v3_nvt 20 {}}}

test characterise-5.8.3a {the reverse sweep's top is 7.5 V, one window below the lowest level, or the breakdown, whichever is least} -body {
    lmap {vs breakdown} {-0.6 11.9 0 11.9 5 11.9 6 11.9 6.875 11.9 7 11.9 11 11.9 11 12.69 11 6.0} {
        format %.4f [copump::characterise::reverse_top $vs $breakdown]
    }
} -result {0.0250 0.6250 5.6250 6.6250 7.5000 7.5000 7.5000 7.5000 6.0000}

test characterise-5.8.3b {every committed file reaches the top of its reverse sweep at every source level, within a grid step} -body {
    lmap path [lsort [glob [file join $characterise_test::root device params *.tcl]]] {
        set params [copump::params::read $path]
        set levels [lmap row [dict get $params diode] {lindex $row 0}]
        set breakdown [copump::device::get [dict get $params device] breakdown]
        list [file rootname [file tail $path]] [llength $levels] \
            [lindex [lsearch -all -inline -exact -real -index 0 [dict get $params reverse] 11.0] end 1] \
            [copump::characterise::reverse_reach [dict get $params reverse] $levels $breakdown]
    }
} -result {{nfet_01v8_lvt_ff_hot 20 7.5 {}} {nfet_01v8_lvt_ss_cold 20 7.5 {}} {nfet_01v8_lvt_tt 20 7.5 {}} {nfet_03v3_nvt_ff_hot 20 7.5 {}} {nfet_03v3_nvt_ss_cold 20 7.5 {}} {nfet_03v3_nvt_tt 20 7.5 {}}}

test characterise-5.8.3c {a level one grid point short of its top, or a whole grid step past it, is reported, in either row order; its ends are not} -body {
    set params [copump::params::read [file join $characterise_test::root device params nfet_01v8_lvt_tt.tcl]]
    set table [dict get $params reverse]
    set levels [lmap row [dict get $params diode] {lindex $row 0}]
    set last [lindex [lsearch -all -exact -real -index 0 $table 9.0] end]
    set step [expr {10.0 ** 0.1}]
    set cases [list \
        short [lreplace $table $last $last] \
        short_reversed [lreverse [lreplace $table $last $last]] \
        under_top [lreplace $table $last $last [list 9 [expr {7.5 * (1 - 2e-6)}] 1e-7]] \
        at_top [lreplace $table $last $last {9 7.5 1e-7}] \
        under_step [lreplace $table $last $last [list 9 [expr {7.5 * $step * (1 - 1e-6)}] 1e-7]] \
        at_step [lreplace $table $last $last [list 9 [expr {7.5 * $step}] 1e-7]] \
        at_step_reversed [lreverse [lreplace $table $last $last [list 9 [expr {7.5 * $step}] 1e-7]]] \
        level_gone [lsearch -all -inline -not -exact -real -index 0 $table 9.0]]
    lmap {name rows} $cases {
        list $name [lmap miss [copump::characterise::reverse_reach $rows $levels 11.9] {
            lassign $miss level largest top
            list $level [expr {$largest eq "" ? "none" : [format %.7g $largest]}] $top
        }]
    }
} -result {{short {{9 7.07946 7.5}}} {short_reversed {{9 7.07946 7.5}}} {under_top {{9 7.499985 7.5}}} {at_top {}} {under_step {}} {at_step {{9 9.441941 7.5}}} {at_step_reversed {{9 9.441941 7.5}}} {level_gone {{9 none 7.5}}}}

test characterise-5.8.3d {the reverse check fails without levels or on a garbled row, and reports every level of an empty table} -body {
    set levels {-0.6 0 9}
    list [characterise_test::failure {copump::characterise::reverse_reach {{9 7.94328 1e-7}} {} 11.9}] \
        [characterise_test::failure {copump::characterise::reverse_reach {{9 nan 1e-7}} $levels 11.9}] \
        [characterise_test::failure {copump::characterise::reverse_reach {{9 7.94328}} $levels 11.9}] \
        [characterise_test::failure {copump::characterise::reverse_reach {{9 -7.94328 1e-7}} $levels 11.9}] \
        [llength [copump::characterise::reverse_reach {} $levels 11.9]]
} -result {{{COPUMP FAIL} {reverse branch check: no source levels}} {{COPUMP FAIL} {reverse branch check: row '9 nan 1e-7' is not a level and a voltage above zero with its current}} {{COPUMP FAIL} {reverse branch check: row '9 7.94328' is not a level and a voltage above zero with its current}} {{COPUMP FAIL} {reverse branch check: row '9 -7.94328 1e-7' is not a level and a voltage above zero with its current}} 3}

test characterise-5.8.3e {a reverse sweep that stops a grid point short at one level, or writes nothing there, fails the run naming the level} -body {
    set params [copump::params::read [file join $characterise_test::root device params nfet_01v8_lvt_tt.tcl]]
    set sweeps [characterise_test::reverse_sweeps [dict get $params reverse]]
    set rows [dict get $sweeps reverse]
    set last [lindex [lsearch -all -exact -real -index 1 $rows 9.0] end]
    set context [characterise_test::lvt_context]
    set whole [copump::characterise::reverse_checked $sweeps $context]
    list [lsort -unique [lmap a [concat {*}[dict get $whole reverse]] b [concat {*}[dict get $params reverse]] {expr {$a == $b}}]] \
        [characterise_test::failure {copump::characterise::reverse_checked [dict replace $sweeps reverse [lreplace $rows $last $last]] $context}] \
        [characterise_test::failure {copump::characterise::reverse_checked \
            [dict replace $sweeps reverse [lsearch -all -inline -not -exact -real -index 1 $rows 9.0]] $context}]
} -result {1 {{COPUMP FAIL} {reverse branch at 9 V: the sweep ends at 7.07946 V, not within a grid step past its top of 7.5 V}} {{COPUMP FAIL} {reverse branch at 9 V: ngspice wrote no rows}}}

test characterise-5.8.4 {the triode law is fitted at every level whose threshold lies below zero, and nowhere else} -body {
    lmap corner {ss_cold tt ff_hot} {
        set params [copump::params::read [file join $characterise_test::root device params nfet_03v3_nvt_$corner.tcl]]
        set expected [lmap row [dict get $params diode] {
            expr {[copump::law::interpolate [dict get $params vth_vsb] [lindex $row 0]] < 0 ? [lindex $row 0] : [continue]}
        }]
        list $corner [expr {$expected eq [lmap row [dict get $params triode] {lindex $row 0}]}] [llength $expected] \
            [expr {[dict get $params residual triode] < 0.10}]
    }
} -result {{ss_cold 1 6 1} {tt 1 11 1} {ff_hot 1 14 1}}

# fits

test characterise-5.9 {golden fails when the minimum lies outside its bracket} -body {
    proc characterise_test::valley {centre x} {
        return [expr {log($x / $centre) ** 2}]
    }
    list [characterise_test::failure {copump::fit::golden {characterise_test::valley 50.0} 0.02 5.0 outside}] \
        [characterise_test::failure {copump::fit::golden {characterise_test::valley 0.001} 0.02 5.0 outside}] \
        [characterise_test::outside [list x [lindex [copump::fit::golden {characterise_test::valley 0.8} 0.02 5.0 inside] 0] 0.8 1e-4]]
} -match glob -result {{{COPUMP FAIL} {outside fit did not converge: *}} {{COPUMP FAIL} {outside fit did not converge: *}} {}}

test characterise-5.10 {graded returns c0, m and phi of a graded law} -body {
    set vs {0 0.1 0.25 0.5 0.75 1 1.5 2 3 5 8 11}
    set cs [lmap v $vs {expr {1.2e-3 / (1 + $v / 0.75) ** 0.42}}]
    lassign [copump::fit::graded $vs $cs junction] c0 m phi
    characterise_test::outside [list c0 $c0 1.2e-3 1e-4 m $m 0.42 1e-4 phi $phi 0.75 1e-4]
} -result {}

test characterise-5.11 {body returns gamma, kappa and phi of a threshold table} -body {
    set vsbs {0 0.25 0.5 0.75 1 1.5 2 3 5 7 9 11}
    set shifts [lmap vsb $vsbs {expr {0.42 * (sqrt(0.8 + $vsb) - sqrt(0.8)) - 0.015 * $vsb}}]
    lassign [copump::fit::body $vsbs $shifts body] gamma kappa phi
    characterise_test::outside [list gamma $gamma 0.42 1e-4 kappa $kappa -0.015 {1e-6 absolute} phi $phi 0.8 1e-4]
} -result {}

test characterise-5.12 {a line through two points is refused} -body {
    characterise_test::failure {copump::fit::line {0 1} {1 3} two}
} -result {{COPUMP FAIL} {two fit did not converge: 2 points, at least 3 needed}}

test characterise-5.13 {the weak-inversion slope factor is held to 1 to 5} -body {
    set vt 0.0258649
    set context [dict create current 1e-6 vt $vt ratio 10.0]
    lmap n {0.99 1.01 4.99 5.01} {
        set rows {}
        foreach vds {0.1 0.2 0.3 0.4 0.5} {
            for {set index 0} {$index <= 200} {incr index} {
                set vgs [expr {$index * 0.01}]
                lappend rows [list $vgs $vds [expr {1e-13 * 10 * exp($vgs / ($n * $vt)) * (1 - exp(-$vds / $vt)) * (1 + 0.3 * $vds)}]]
            }
        }
        set result [characterise_test::failure {copump::characterise::fit_weak [dict create grid $rows] $context 0}]
        if {[lindex $result 0] eq "accepted"} {
            format %.3f [dict get [lindex $result 1] n]
        } else {
            lindex $result 1
        }
    }
} -result {{weak-inversion fit did not converge: slope factor n = 0.99 is outside 1 to 5} 1.010 4.990 {weak-inversion fit did not converge: slope factor n = 5.01 is outside 1 to 5}}

test characterise-5.13a {the weak-inversion window of a small device leaves out its leakage floor} -body {
    set vt 0.0258649
    set context [dict create current 1e-7 vt $vt ratio 1.0]
    set rows {}
    foreach vds {0.1 0.2 0.3 0.4 0.5} {
        for {set index 0} {$index <= 300} {incr index} {
            set vgs [expr {-0.5 + $index * 0.005}]
            lappend rows [list $vgs $vds [expr {1e-13 * exp($vgs / (1.5 * $vt)) * (1 - exp(-$vds / $vt)) * (1 + 0.3 * $vds) + 1e-14}]]
        }
    }
    set fitted [copump::characterise::fit_weak [dict create grid $rows] $context 0]
    characterise_test::outside [list n [dict get $fitted n] 1.5 0.01 is0 [dict get $fitted is0] 1e-13 0.02]
} -result {}

test characterise-5.14 {a junction capacitance that rises with reverse voltage is refused past m = -0.01} -body {
    set vs {0 0.1 0.25 0.5 0.75 1 1.5 2 3 5 8 11}
    lmap m {-0.009 -0.011} {
        set cs [lmap v $vs {expr {1e-3 / (1 + $v / 0.75) ** $m}}]
        set result [characterise_test::failure {copump::fit::graded $vs $cs junction}]
        if {[lindex $result 0] eq "accepted"} {
            format %.4f [lindex $result 1 1]
        } else {
            lindex $result 1
        }
    }
} -result {-0.0090 {junction fit did not converge: the capacitance rises with reverse voltage (m = -0.011)}}

test characterise-5.15 {a capacitance that changes by less than 1% is taken as constant} -body {
    set vs {0 0.1 0.25 0.5 0.75 1 1.5 2 3 5 8 11}
    lmap change {0.009 0.011} {
        set m [expr {-log(1 - $change) / log(1 + 11 / 0.75)}]
        set cs [lmap v $vs {expr {1e-10 / (1 + $v / 0.75) ** $m}}]
        lassign [copump::fit::graded $vs $cs perimeter] c0 fitted phi
        list [format %.4f $fitted] [format %.3f $phi]
    }
} -result {{0.0000 1.000} {0.0040 0.750}}

# json

test characterise-6.1 {a committed parameter file prints as json with every key} -body {
    package require json
    set params [copump::params::read [file join $characterise_test::root device params nfet_03v3_nvt_ss_cold.tcl]]
    set parsed [json::json2dict [copump::report::json $params [copump::params::json_types $params]]]
    list [lsort [dict keys $parsed]] [expr {[dict get $parsed cj] == [dict get $params cj]}] \
        [llength [dict get $parsed vth_vsb]] [dict get $parsed residual body] \
        [lsort -unique [lmap row [dict get $parsed diode] {llength $row}]] \
        [lsort -unique [lmap a [concat {*}[dict get $parsed diode]] b [concat {*}[dict get $params diode]] {
            expr {$a == $b}
        }]] \
        [expr {[dict get $parsed residual diode] == [dict get $params residual diode]}]
} -result [list [lsort {device process temp models w l fingers e vt vth_current vth_vds vth is0 n lambda_sub
    mu_cox_rated vth_sat_rated lambda_sat_rated sat_vds diode diode_vfit triode_window gamma kappa phi vsb_max vth_vsb
    cov cox cj mj pbj cjsw mjsw pbsw cedge reverse triode residual}] 1 17 0.000194544 8 1 1]

test characterise-6.2 {a kit run with -json prints what it writes} -body {
    package require json
    set out [file join $characterise_test::scratch json lvt.tcl]
    file mkdir [file dirname $out]
    lassign [run_copump characterise -device nfet_01v8_lvt -process tt -temp 27 -fingers 4 \
        -dir [file join $characterise_test::scratch json run] -out $out -json] status text
    set parsed [json::json2dict $text]
    set written [copump::params::read $out]
    set committed [copump::params::read [file join $characterise_test::root device params nfet_01v8_lvt_tt.tcl]]
    list $status [expr {[format %.6g [dict get $parsed vth]] == [dict get $written vth]}] \
        [expr {[format %.6g [dict get $parsed residual weak]] == [dict get $written residual weak]}] \
        [expr {[dict get $written is0] == [dict get $committed is0]}]
} -result {0 1 1 1}

# header

test characterise-7.1 {the kit's models through a header give the committed file} -body {
    global env
    set folder [file join $characterise_test::scratch header]
    set header [characterise_test::write [file join $folder kit_tt.spice] [join [list \
        "* tt models as a signoff header holds them" \
        ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
        ".option seed=1" ".temp 27" ".param vdd=1.8"] \n]\n]
    set out [file join $folder lvt.tcl]
    lassign [run_copump characterise -device nfet_01v8_lvt -process tt -temp 27 -fingers 4 \
        -header $header -dir [file join $folder run] -out $out] status
    set built [copump::params::read $out]
    set committed [copump::params::read [file join $characterise_test::root device params nfet_01v8_lvt_tt.tcl]]
    set differ {}
    dict for {key value} $committed {
        if {$key ne "models" && [dict get $built $key] ne $value} {
            lappend differ $key
        }
    }
    list $status [expr {[dict get $built models] eq [file normalize $header]}] $differ
} -result {0 1 {}}

namespace delete characterise_test

cleanupTests
