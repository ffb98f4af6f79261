namespace eval copump::solve {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable spec [list {*}$copump::chain_options \
        {name -l1 kind number unit H help "shunt coil of a given L-section in front of the chain"} \
        {name -c1 kind number unit F help "series capacitor of that L-section"} \
        {name -cancel kind flag help "with -l1 and no -c1, the series capacitor that cancels the reactance seen from the source"} \
        {name -q kind number help "coil Q of that L-section, above zero; without it the coil is lossless"} \
        {name -high kind choice choices {derived printed} default derived help "high-power set rederived from (11), or (12) and (13) as printed"} \
        {name -json kind flag help "print JSON"}]
    variable swept {pav rl n w l f}
    # the device voltages of an answer in json
    variable voltage_types {
        rating number rated_max number rated_device number rated_pair string rated_sense string
        over_rating number vgb_peak number vgb_device number vsb_peak number vsb_device number
        vsb_min number breakdown number over_breakdown number
        vds_forward numbers vds_reverse numbers vgs_peaks numbers vgd_peaks numbers vgb_peaks numbers
        vsb_peaks numbers vsb_troughs numbers
    }
    # engineering units of the table, as match prints them
    variable swept_units {pav {dBm 1} rl {kohm 1e-3} n {{} 1} w {um 1e6} l {um 1e6} f {MHz 1e-6}}
}

proc copump::solve::usage {message} {
    error $message {} {COPUMP USAGE}
}

proc copump::solve::params_path {options device} {
    variable root
    set corner [dict exists $options corner]
    set file [dict exists $options params]
    if {$corner && $file} {
        usage "-corner and -params: give one of them"
    }
    if {!$corner && !$file} {
        usage "-corner or -params: one of them is required"
    }
    if {$file} {
        return [list [dict get $options params] [dict get $options params]]
    }
    set name [dict get $options corner]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        usage "-corner $name: not a corner name"
    }
    set relative [file join device params [copump::device::short $device]_$name.tcl]
    if {![file exists [file join $root $relative]]} {
        usage "-corner $name: no committed parameter file $relative"
    }
    return [list [file join $root $relative] $relative]
}

# every check before any work; returns the point with its parameters
proc copump::solve::setup {options} {
    set device [copump::device::lookup [dict get $options device]]
    lassign [params_path $options $device] path shown
    set n [dict get $options n]
    if {$n % 2 != 0} {
        usage "-n $n: must be even"
    }
    set rl [dict get $options rl]
    if {!($rl > 0)} {
        usage "-rl [format %g $rl]: must be above zero"
    }
    copump::options::range -w [dict get $options w] [copump::device::get $device wmin] \
        [copump::device::get $device wmax] m
    copump::options::range -l [dict get $options l] [copump::device::get $device lmin] \
        [copump::device::get $device lmax] m

    if {[catch {copump::params::read $path} params details]} {
        if {[lrange [dict get $details -errorcode] 0 1] eq {COPUMP FAIL}} {
            copump::fail "[expr {[dict exists $options params] ? "-params" : "-corner"}]: $params"
        }
        return -options $details $params
    }
    if {[dict get $params device] ne [copump::device::short $device]} {
        copump::fail "-params $path: characterises [dict get $params device], not [copump::device::short $device]"
    }
    set length [dict get $options l]
    if {abs($length - [dict get $params l]) > 1e-6 * [dict get $params l]} {
        usage "-l [format %g $length]: the parameter file $shown was fitted at L = [format %g [dict get $params l]] m, so characterise that length first"
    }

    if {[dict exists $options f]} {
        set f [dict get $options f]
    } else {
        set corner [expr {[dict exists $options corner] ? [dict get $options corner] : ""}]
        set f [copump::limits::condition f_rf $corner]
    }
    if {[dict exists $options rs]} {
        set rs [dict get $options rs]
    } else {
        set corner [expr {[dict exists $options corner] ? [dict get $options corner] : ""}]
        set rs [copump::limits::condition rs_ohm $corner]
    }
    foreach key {rs l1 c1 q} {
        if {[dict exists $options $key] && !([dict get $options $key] > 0)} {
            usage "-$key [format %g [dict get $options $key]]: must be above zero"
        }
    }
    set section [expr {[dict exists $options l1] + [dict exists $options c1]}]
    set cancel [expr {[dict exists $options cancel] && [dict get $options cancel]}]
    if {$cancel} {
        if {![dict exists $options l1] || [dict exists $options c1]} {
            usage "-cancel: give -l1 and no -c1"
        }
        set section 2
    } elseif {$section == 1} {
        usage "-l1 and -c1: give both or neither"
    }
    set pin [expr {1e-3 * 10 ** ([dict get $options pav] / 10.0)}]
    set settings [dict create n $n w [dict get $options w] l $length \
        rl $rl pin $pin form [dict get $options form] high [dict get $options high]]
    set network ""
    if {[dict exists $options parasitics] && [dict exists $options leaf]} {
        usage "-parasitics and -leaf: give one or neither"
    }
    if {[dict exists $options leaf]} {
        set path [dict get $options leaf]
        set network [copump::parasitics::network [copump::parasitics::from_leaf [copump::parasitics::read_leaf $path] $n] $n]
        dict set network file $path
        dict set settings ratios [dict get $network ratios]
        dict set settings amplitudes [dict get $network amplitudes]
        dict set settings cin_network [dict get $network cin]
    } elseif {[dict exists $options parasitics]} {
        set path [dict get $options parasitics]
        set network [copump::parasitics::network [copump::parasitics::capacitors $path $n] $n]
        dict set network file $path
        dict set settings ratios [dict get $network ratios]
        dict set settings amplitudes [dict get $network amplitudes]
        dict set settings cin_network [dict get $network cin]
    }
    set chain [copump::model::chain $params $settings]
    if {[dict get $options high] eq "printed" && [dict get $options form] ne "single"} {
        usage "-high printed: the printed set has one threshold, so it needs -form single"
    }
    if {$section == 2} {
        set omega [expr {2 * acos(-1.0) * $f}]
        set l1 [dict get $options l1]
        set r1 [expr {[dict exists $options q] ? $omega * $l1 / [dict get $options q] : 0.0}]
        set c1 [expr {$cancel ? "cancel" : [dict get $options c1]}]
        dict set chain network [dict create omega $omega rs $rs l1 $l1 r1 $r1 c1 $c1 pav $pin]
    }
    return [dict create device [copump::device::short $device] path $shown params $params \
        chain $chain f $f pav [dict get $options pav] pin $pin rs $rs network $network]
}

# the answer, or a failure that says why there is none
proc copump::solve::answer {point iterations} {
    set result [copump::model::solve [dict get $point chain] $iterations]
    if {![dict get $result answer]} {
        copump::fail "no answer: [dict get $result reason]"
    }
    set chain [dict get $point chain]
    set pi [expr {acos(-1.0)}]
    dict set result q_in [expr {2 * $pi * [dict get $point f] * [dict get $result rin] * [dict get $result cin]}]
    dict set result pce [expr {[dict get $result pout] / [dict get $point pin]}]
    if {[dict exists $chain network]} {
        set network [copump::model::network $chain [dict get $result va] [dict get $result levels] \
            [dict get $result pin] [dict get $result regime]]
        dict set result section [dict create l1 [dict get $chain network l1] c1 [dict get $network c1] \
            r1 [dict get $chain network r1] p_rect [dict get $network p_rect] p_coil [dict get $network p_coil] \
            p_reflected [dict get $network p_reflected] reflection [dict get $network reflection]]
    }
    return $result
}

# a set whose law does not hold for the chain is withheld, with the devices that it does not hold for
proc copump::solve::set_summary {result {withheld {}}} {
    set summary [dict create converged [dict get $result converged] iterations [dict get $result iterations]]
    if {[llength $withheld]} {
        dict set summary withheld "threshold below zero at device [join $withheld {, }]"
        return $summary
    }
    # a start outside the domain has no residual to give
    if {[string is double -strict [dict get $result residual]] && [dict get $result residual] < 1e300} {
        dict set summary residual [dict get $result residual]
    }
    if {[dict get $result converged]} {
        dict set summary va [dict get $result va]
        dict set summary vo [dict get $result vo]
    } else {
        dict set summary reason [dict get $result reason]
    }
    return $summary
}

proc copump::solve::set_type {summary} {
    set type {converged number iterations number}
    if {[dict exists $summary withheld]} {
        return [list object [list {*}$type withheld string]]
    }
    if {[dict exists $summary residual]} {
        lappend type residual number
    }
    if {[dict get $summary converged]} {
        lappend type va number vo number
    } else {
        lappend type reason string
    }
    return [list object $type]
}

proc copump::solve::record {point result} {
    variable voltage_types
    set chain [dict get $point chain]
    set low [set_summary [dict get $result low] [dict get $result natives]]
    set high [set_summary [dict get $result high]]
    set value [dict create device [dict get $point device] params [dict get $point path] \
        form [dict get $chain form] high_form [dict get $chain high] \
        n [dict get $chain n] w [dict get $chain w] l [dict get $chain l] rl [dict get $chain rl] \
        pav_dbm [dict get $point pav] pin [dict get $result pin] f [dict get $point f] rs [dict get $point rs] \
        va [dict get $result va] vo [dict get $result vo] rin [dict get $result rin] \
        cin [dict get $result cin] q_in [dict get $result q_in] pout [dict get $result pout] \
        pce [dict get $result pce] regime [dict get $result regime] boundary [dict get $result boundary] \
        overdrive [dict get $result overdrive] band [dict get $result band] \
        nodes [dict get $result levels] overdrives [dict get $result overdrives] \
        vsb_outside [dict get $result vsb_outside] vsb_max [dict get $chain vsb_max] \
        reverse_outside [dict get $result reverse_outside] reverse_max [dict get $chain law reverse_top] \
        native [dict get $result native] law_changes [dict get $result law_changes] laws [dict get $result laws] \
        low $low high $high]
    foreach {key kind} $voltage_types {
        dict set value $key [dict get $result voltages $key]
    }
    set type [list object [list device string params string form string high_form string \
        n number w number l number rl number pav_dbm number pin number f number rs number \
        va number vo number rin number cin number q_in number pout number pce number \
        regime string boundary number overdrive number band number nodes numbers overdrives numbers \
        vsb_outside number vsb_max number reverse_outside number reverse_max number \
        native number law_changes number laws strings \
        low [set_type $low] high [set_type $high] {*}$voltage_types]]
    if {[dict get $point network] ne ""} {
        dict set value parasitics [dict get $point network]
        lset type 1 [list {*}[lindex $type 1] parasitics {object {
            file string amplitudes numbers ratios numbers cin number
        }}]
    }
    if {[dict exists $result section]} {
        dict set value section [dict get $result section]
        lset type 1 [list {*}[lindex $type 1] section {object {
            l1 number c1 number r1 number p_rect number p_coil number p_reflected number reflection number
        }}]
    }
    return [list $value $type]
}

proc copump::solve::set_text {summary} {
    if {[dict exists $summary withheld]} {
        return "withheld: [dict get $summary withheld]"
    }
    if {[dict get $summary converged]} {
        return [format "Vo %.4g V, Va %.4g V" [dict get $summary vo] [dict get $summary va]]
    }
    if {[dict exists $summary residual]} {
        return "not converged, residual [format %.3g [dict get $summary residual]]"
    }
    return "not converged: [dict get $summary reason]"
}

# where the largest rated voltage lies, such as "reverse Vds of device 8"
proc copump::solve::rated_at {value} {
    return "[dict get $value rated_sense] [dict get $value rated_pair] of device [dict get $value rated_device]"
}

proc copump::solve::flag {over} {
    return [expr {$over ? "yes" : "no"}]
}

proc copump::solve::rating_warning {value device} {
    return [format "%s peaks at %.4g V, over the %g V rating of %s" [rated_at $value] \
        [dict get $value rated_max] [dict get $value rating] $device]
}

proc copump::solve::report {value} {
    set n [dict get $value n]
    set title [format "%s from %s, N %d, W %g m, L %g m, RL %g ohm, %g dBm at %g Hz, %s form, high-power set %s" \
        [dict get $value device] [dict get $value params] $n [dict get $value w] [dict get $value l] \
        [dict get $value rl] [dict get $value pav_dbm] [dict get $value f] [dict get $value form] \
        [dict get $value high_form]]
    set regime [dict get $value regime]
    if {[dict get $value boundary]} {
        append regime " (boundary)"
    }
    set rows [list \
        [list Va [format %.5g [dict get $value va]] V "input amplitude"] \
        [list Vo [format %.5g [dict get $value vo]] V "output voltage"] \
        [list Pin [format %.5g [expr {1e6 * [dict get $value pin]}]] uW "power into the rectifier"] \
        [list Rin [format %.5g [expr {1e-3 * [dict get $value rin]}]] kohm "Va^2/(2 Pin)"] \
        [list Cin [format %.5g [expr {1e15 * [dict get $value cin]}]] fF "input capacitance, (18) or (19)"] \
        [list Qin [format %.4g [dict get $value q_in]] {} "2 pi f Rin Cin"] \
        [list PCE [format %.4g [expr {100 * [dict get $value pce]}]] % "Vo^2/RL over available power"] \
        [list regime $regime {} "from the low-power set's peak overdrive; high wherever a device is on the native law"] \
        [list overdrive [format %.4g [dict get $value overdrive]] V "largest peak overdrive, low-power set"] \
        [list band [format %.4g [dict get $value band]] V "boundary band either side of zero"] \
        [list "low-power set" [set_text [dict get $value low]] {} {}] \
        [list "high-power set" [set_text [dict get $value high]] {} {}] \
        [list "rated peak" [format %.5g [dict get $value rated_max]] V "largest |Vds|, |Vgs| or |Vgd|, the [rated_at $value]"] \
        [list "over rating" [flag [dict get $value over_rating]] {} "against the [format %g [dict get $value rating]] V rating of [dict get $value device]"] \
        [list "Vgb peak" [format %.5g [dict get $value vgb_peak]] V "largest |Vgb|, device [dict get $value vgb_device], not rated because the body is VSS"] \
        [list "Vsb peak" [format %.5g [dict get $value vsb_peak]] V "largest |Vsb|, device [dict get $value vsb_device], not rated because the body is VSS"] \
        [list "over breakdown" [flag [dict get $value over_breakdown]] {} "Vsb peak against the [format %g [dict get $value breakdown]] V source junction breakdown"] \
        [list "Vsb outside fit" [dict get $value vsb_outside] {} "devices whose source swings above [format %g [dict get $value vsb_max]] V or below [format %g [dict get $value vsb_min]] V over the period"] \
        [list "reverse outside table" [dict get $value reverse_outside] {} "devices whose peak reverse voltage is above [format %g [dict get $value reverse_max]] V"] \
        [list "triode law" [dict get $value native] {} "devices whose threshold lies below zero at their source level"] \
        [list "law changes" [dict get $value law_changes] {} "devices whose source swings across the level where that threshold crosses zero"]]
    if {[dict exists $value parasitics]} {
        set network [dict get $value parasitics]
        lappend rows [list "Cin network" [format %.5g [expr {1e15 * [dict get $network cin]}]] fF "charge per volt that RF gives the capacitors of [dict get $network file]"]
    }
    if {[dict exists $value section]} {
        set section [dict get $value section]
        lappend rows \
            [list L1 [format %.5g [expr {1e9 * [dict get $section l1]}]] nH "shunt coil"] \
            [list R1 [format %.5g [dict get $section r1]] ohm "series loss of the coil"] \
            [list C1 [format %.5g [expr {1e15 * [dict get $section c1]}]] fF "series capacitor"] \
            [list "P coil" [format %.5g [expr {1e6 * [dict get $section p_coil]}]] uW "lost in R1"] \
            [list "P reflected" [format %.5g [expr {1e6 * [dict get $section p_reflected]}]] uW "reflection [format %.4g [dict get $section reflection]] in magnitude"]
    }
    set nodes {}
    set below 0.0
    set k 0
    set headings {node level_V step_V peak_overdrive_V vds_forward_V vds_reverse_V vgb_V vsb_V law}
    if {[dict exists $value parasitics]} {
        lappend headings rf_amplitude device_swing
        set amplitudes [list {*}[dict get $value parasitics amplitudes] 0.0]
        set ratios [dict get $value parasitics ratios]
    }
    foreach level [dict get $value nodes] overdrive [dict get $value overdrives] law [dict get $value laws] \
            forward [dict get $value vds_forward] reverse [dict get $value vds_reverse] \
            vgb [dict get $value vgb_peaks] vsb [dict get $value vsb_peaks] {
        set name [expr {$k + 1 == $n ? "OUT" : "n[expr {$k + 1}]"}]
        set row [list $name [format %.4f $level] [format %.4f [expr {$level - $below}]] [format %.4f $overdrive] \
            [format %.4f $forward] [format %.4f $reverse] [format %.4f $vgb] [format %.4f $vsb] $law]
        if {[dict exists $value parasitics]} {
            lappend row [format %.4f [lindex $amplitudes $k]] [format %.4f [lindex $ratios $k]]
        }
        lappend nodes $row
        set below $level
        incr k
    }
    return [join [list $title "" \
        [copump::report::table {quantity value unit meaning} $rows] "" \
        [copump::report::table $headings $nodes]] \n]
}

proc copump::solve::coil_check {options} {
    if {[dict exists $options q] && ![dict exists $options l1]} {
        usage "-q: a coil Q needs -l1 and -c1 here; copump match sizes the coil"
    }
}

proc copump::solve::run {options} {
    coil_check $options
    set point [setup $options]
    set result [answer $point [dict get $options iterations]]
    lassign [record $point $result] value type
    if {[dict get $options json]} {
        puts [copump::report::json $value $type]
    } else {
        puts [report $value]

        # the benches read the json with stderr merged, so there the over_rating key alone carries the flag
        if {[dict get $value over_rating]} {
            copump::complain solve [rating_warning $value [dict get $value device]]
        }
    }
}

# sweep: the options of solve, one of them a list
proc copump::solve::sweep_spec {} {
    variable spec
    variable swept
    return [lmap entry $spec {
        if {[string range [dict get $entry name] 1 end] in $swept} {
            dict set entry kind string
            dict unset entry min
            dict unset entry max
        }
        set entry
    }]
}

proc copump::solve::law_note {changes} {
    if {$changes == 0} {
        return ""
    }
    return "law changes in $changes device[expr {$changes == 1 ? "" : "s"}]"
}

proc copump::solve::run_sweep {options} {
    variable spec
    variable swept
    variable swept_units
    coil_check $options
    set entries [dict create]
    foreach entry $spec {
        dict set entries [string range [dict get $entry name] 1 end] $entry
    }

    # every value checked before the first solve
    set name ""
    foreach key $swept {
        if {![dict exists $options $key]} {
            continue
        }
        set words [dict get $options $key]
        if {[catch {llength $words}]} {
            usage "-$key $words: not a list of numbers"
        }
        if {[llength $words] > 1} {
            if {$name ne ""} {
                usage "-$name and -$key: only one option can be a list"
            }
            set name $key
        }
        if {[llength $words] == 0} {
            usage "-$key: empty value"
        }
        dict set options $key [lmap word $words {copump::options::value [dict get $entries $key] $word}]
    }
    if {$name eq ""} {
        usage "no option is given as a list; give one of [join [lmap key $swept {string cat - $key}]] as several values"
    }
    set points {}
    foreach value [dict get $options $name] {
        set single [dict replace $options $name $value]
        lappend points [list $value [setup $single]]
    }

    lassign [dict get $swept_units $name] unit scale
    set answered {}
    set failed {}
    set rows {}
    set starred 0
    set over ""
    foreach pair $points {
        lassign $pair value point
        set shown [format %g [expr {$value * $scale}]]
        if {[catch {answer $point [dict get $options iterations]} result details]} {
            if {[lrange [dict get $details -errorcode] 0 1] ne {COPUMP FAIL}} {
                return -options $details $result
            }
            lappend failed [dict create value $value reason $result]
            lappend rows [list $shown - - - - - - - - - - - - "$result"]
            continue
        }
        lassign [record $point $result] record type
        lappend answered [list $record $type]
        set low [dict get $record low]
        set high [dict get $record high]
        if {[dict get $record boundary]} {
            incr starred
        }
        if {[dict get $record over_rating] && ($over eq "" || [dict get $record rated_max] > [dict get [lindex $over 1] rated_max])} {
            set over [list $value $record]
        }
        lappend rows [list $shown [format %.4g [dict get $record va]] [format %.4g [dict get $record vo]] \
            [expr {[dict exists $low vo] ? [format %.4g [dict get $low vo]] : "-"}] \
            [expr {[dict get $high converged] ? [format %.4g [dict get $high vo]] : "-"}] \
            "[dict get $record regime][expr {[dict get $record boundary] ? "*" : ""}]" \
            [format %.4g [expr {1e-3 * [dict get $record rin]}]] [format %.4g [expr {1e15 * [dict get $record cin]}]] \
            [format %.4g [expr {100 * [dict get $record pce]}]] \
            [format %.4g [dict get $record rated_max]] [flag [dict get $record over_rating]] \
            [dict get $record vsb_outside] [dict get $record reverse_outside] \
            [law_note [dict get $record law_changes]]]
    }
    if {[dict get $options json]} {
        # the set summaries differ in keys between points, so each point carries its own type
        json::write indented 1
        set items {}
        foreach pair $answered {
            lassign $pair record type
            lappend items [copump::report::write $record $type .points.[llength $items]]
        }
        puts [json::write object swept [json::write string $name] points [json::write array {*}$items] \
            failed [copump::report::write $failed {list {object {value number reason string}}} .failed]]
    } else {
        set heading [expr {$unit eq "" ? $name : "${name}_$unit"}]
        puts [copump::report::table [list $heading Va_V Vo_V low_Vo_V high_Vo_V regime Rin_kohm Cin_fF PCE_% \
            rated_V over_rating vsb_outside reverse_outside note] $rows]
        if {$starred} {
            puts "* boundary: inside the band of the regime rule, where the row holds the high-power answer, or the low-power answer (low*) where the high-power set did not converge"
        }
        if {$over ne ""} {
            lassign $over value record
            set count [llength [lsearch -all -exact [lmap pair $answered {dict get [lindex $pair 0] over_rating}] 1]]
            copump::complain sweep "$count of [llength $points] points over rating, the highest at -$name [format %g $value]:\
                [rating_warning $record [dict get $record device]]"
        }
    }
    if {[llength $failed]} {
        copump::fail "[llength $failed] of [llength $points] points have no answer"
    }
}

copump::register solve "Va, Vo, regime, Rin, Cin and node levels of a chain for an available power and load" \
    $copump::solve::spec copump::solve::run
copump::register sweep "solve over a list of values of one option (-pav, -rl, -n, -w, -l or -f)" \
    [copump::solve::sweep_spec] copump::solve::run_sweep
