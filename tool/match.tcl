namespace eval copump::match {
    variable pi [expr {acos(-1.0)}]
    # golden-section steps over ln L1, and the bracket around the matched L1
    variable steps 30
    variable bracket {0.5 4.0}
    # rectifier solves of the iterated optimum before it counts as not converged
    variable passes 12
    variable spec [list {*}$copump::chain_options \
        {name -q kind number help "coil Q, above zero; without it the match is lossless"} \
        {name -printed kind flag help "the matched answer from (27) and (28) as printed, for comparison"} \
        {name -optimum kind choice choices {iterated trials} default iterated help "optimum by the best coil for the rectifier's own Rin and Cin, or by 32 trial coils"} \
        {name -json kind flag help "print JSON"}]
    # the device voltages of each answer in json
    variable voltage_types {
        rated_max number rated_device number rated_pair string rated_sense string over_rating number
        vgb_peak number vgb_device number vsb_peak number vsb_device number over_breakdown number
    }
}

# (22) to (24): the shunt L1 and series C1 that present rs
proc copump::match::lossless {rin cin rs omega} {
    if {$rin <= $rs} {
        copump::fail [format "Rin %.4g ohm is not above Rs %.4g ohm, so the L-section cannot match it" $rin $rs]
    }
    set q [expr {sqrt($rin / $rs - 1)}]
    set l1 [expr {$rin / ($omega * ($q + $omega * $rin * $cin))}]
    set c1 [expr {(1 - $l1 * $cin * $omega ** 2) * ($q ** 2 + 1) / ($l1 * $omega ** 2 * $q ** 2)}]
    return [dict create l1 $l1 c1 $c1 r1 0.0]
}

# (26): parallel form of the coil
proc copump::match::parallel {l1 q omega} {
    set r1 [expr {$omega * $l1 / $q}]
    return [list $r1 [expr {$r1 * (1 + $q * $q)}] [expr {$l1 * (1 + $q * $q) / ($q * $q)}]]
}

# the matched answer in ln va, ln vo and ln l1: the set with the coil loss taken from the power, and
# rin' in parallel with rp presenting rs through (23). the power balance is linear in pav, because at
# low q nearly all of it can go into the coil, where a ratio of logs loses its digits
proc copump::match::residual {chain set q rs omega pav x} {
    lassign $x ln_va ln_vo ln_l1
    set va [expr {exp($ln_va)}]
    set vo [expr {exp($ln_vo)}]
    set l1 [expr {exp($ln_l1)}]
    if {!($va > 0 && $va < 1e300 && $vo > 0 && $vo < 1e300 && $l1 > 0 && $l1 < 1e300)} {
        copump::newton::outside "va, vo or l1 is not a finite positive number"
    }
    lassign [parallel $l1 $q $omega] r1 rp lp
    lassign [copump::model::march $chain $set $va $vo] levels power
    if {!($power > 0)} {
        copump::newton::outside "power not positive"
    }
    set rin [expr {$va * $va / (2 * $power)}]
    set both [expr {$rin * $rp / ($rin + $rp)}]
    set square [expr {$both / $rs - 1}]
    if {$square <= 0} {
        copump::newton::outside "match Q squared is not above zero"
    }
    set cin [copump::model::capacitance $chain $va $levels [copump::model::regime_of $set]]
    set target [expr {$both / ($omega * (sqrt($square) + $omega * $both * $cin))}]
    return [list [expr {([lindex $levels end] - $vo) / ([dict get $chain n] * [dict get $chain nvt])}] \
        [expr {($power + $va * $va / (2 * $rp)) / $pav - 1}] [expr {log($lp) - log($target)}]]
}

proc copump::match::matched_set {chain set q rs omega pav start iterations} {
    set command [list copump::match::residual $chain $set $q $rs $omega $pav]
    set update [expr {$set eq "high" ? "broyden" : "differences"}]
    set copump::model::recent {}
    set result [copump::newton::solve $command [lmap value $start {expr {log($value)}}] -iterations $iterations \
        -update $update]
    dict set result set $set
    if {[dict get $result converged]} {
        lassign [lmap value [dict get $result x] {expr {exp($value)}}] va vo l1
        lassign [copump::model::answer_march $chain $set $va $vo] levels power
        dict set result va $va
        dict set result vo $vo
        dict set result l1 $l1
        dict set result levels $levels
        dict set result power $power
    }
    return $result
}

# figures of an answer behind its l-section: the powers, the reflection and the parts
proc copump::match::figures {chain set va levels power l1 c1 q rs omega pav} {
    set r1 [expr {$q eq "" ? 0.0 : $omega * $l1 / $q}]
    set behind [dict replace $chain network [dict create omega $omega rs $rs l1 $l1 r1 $r1 c1 $c1 pav $pav]]
    set network [copump::model::network $behind $va $levels $power [copump::model::regime_of $set]]
    set vo [lindex $levels end]
    set pout [expr {$vo * $vo / [dict get $chain rl]}]
    return [dict merge $network [dict create l1 $l1 r1 $r1 va $va vo $vo levels $levels \
        pout $pout pce [expr {$pout / $pav}] voltages [copump::model::voltages $chain $va $levels]]]
}

# the matched answer: low set first, whose peak overdrive decides as in solve; a chain with a device
# whose threshold lies below zero takes the high-power set
proc copump::match::matched {chain q rs omega pav start iterations} {
    lassign [dict get $chain sets] low_set high_set
    set native_chain [copump::law::native [dict get $chain law] 0.0]
    if {$native_chain} {
        # its answer is never the low-power set's, whose failed search would cost hundreds of walks
        set low [dict create converged 0 reason "not solved for a chain whose first device is native" residual inf]
    } else {
        set low [matched_set $chain $low_set $q $rs $omega $pav $start $iterations]
    }
    if {![dict get $low converged] && !$native_chain} {
        copump::fail "matched answer: low-power set not converged ([dict get $low reason]), residual [format %.3g [dict get $low residual]]"
    }
    set band [expr {$copump::model::band_width * [dict get $chain nvt]}]
    set regime high
    set boundary 0
    set natives {}
    set chosen $low
    if {[dict get $low converged]} {
        set overdrives [copump::model::overdrives $chain [dict get $low va] [dict get $low levels]]
        lassign [copump::model::regime $overdrives $band] regime boundary worst
        set natives [copump::model::natives $chain [dict get $low va] [dict get $low levels]]
        set start [list [dict get $low va] [dict get $low vo] [dict get $low l1]]
    }
    if {[llength $natives] || ![dict get $low converged]} {
        set regime high
        set boundary 0
    }
    if {$regime eq "high"} {
        set high [matched_set $chain $high_set $q $rs $omega $pav $start $iterations]
        if {[dict get $high converged]} {
            set chosen $high
        } elseif {$boundary} {
            # inside the band a high-power set that did not converge leaves the low-power answer, as in solve
            set regime low
        } elseif {[llength $natives] || ![dict get $low converged]} {
            copump::fail "matched answer: a device's threshold lies below zero, so the low-power set does not apply, and the high-power set is not converged ([dict get $high reason])"
        } else {
            copump::fail "matched answer: peak overdrive [format %.4g $worst] V is above the band, and the high-power set is not converged ([dict get $high reason])"
        }
    }
    if {![dict get $low converged]} {
        set overdrives [copump::model::overdrives $chain [dict get $chosen va] [dict get $chosen levels]]
        set worst [tcl::mathfunc::max {*}$overdrives]
    }
    set l1 [dict get $chosen l1]
    set va [dict get $chosen va]
    set power [dict get $chosen power]
    lassign [parallel $l1 $q $omega] r1 rp lp
    set rin [expr {$va * $va / (2 * $power)}]
    set both [expr {$rin * $rp / ($rin + $rp)}]
    set cin [copump::model::capacitance $chain $va [dict get $chosen levels] $regime]
    set square [expr {$both / $rs - 1}]
    set c1 [expr {(1 - $lp * $cin * $omega ** 2) * ($square + 1) / ($lp * $omega ** 2 * $square)}]
    set result [figures $chain [dict get $chosen set] $va [dict get $chosen levels] $power $l1 $c1 $q $rs $omega $pav]
    return [dict merge $result [dict create regime $regime boundary $boundary overdrive $worst]]
}

# the rectifier behind a coil l1 with c1 set to cancel the reactance seen from the source
proc copump::match::behind {chain l1 q rs omega pav iterations first} {
    set r1 [expr {$omega * $l1 / $q}]
    set trial [dict replace $chain network [dict create omega $omega rs $rs l1 $l1 r1 $r1 c1 cancel pav $pav]]
    return [copump::model::solve $trial $iterations $first]
}

# power into a fixed rin and cin behind a coil l1 with its series loss and c1 cancelling the
# reactance seen from the source, over the available power; zero where the shunt is not inductive
proc copump::match::share {rin cin q rs omega l1} {
    set x [expr {1.0 / ($omega * $l1)}]
    set g [expr {1.0 / $rin + $q / ($q * $q + 1.0) * $x}]
    set b [expr {$omega * $cin - $q * $q / ($q * $q + 1.0) * $x}]
    if {$b >= 0} {
        return 0.0
    }
    set d [expr {$g * $g + $b * $b}]
    return [expr {4.0 * $rs * $d / $rin / ($rs * $d + $g) ** 2}]
}

# the coil that puts the most power into a fixed rin and cin, by golden section over ln l1 in a
# bracket wide enough for any q; the power has one peak in it
proc copump::match::best_coil {rin cin q rs omega} {
    if {!($rin > 0 && $cin > 0)} {
        copump::fail "optimum answer: Rin $rin ohm and Cin $cin F must both be above zero"
    }
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    # the coil that resonates cin sets the scale
    set center [expr {log(1.0 / ($omega * $omega * $cin))}]
    set low [expr {$center - 8.0}]
    set high [expr {$center + 3.0}]
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    set fa [share $rin $cin $q $rs $omega [expr {exp($a)}]]
    set fb [share $rin $cin $q $rs $omega [expr {exp($b)}]]
    while {$high - $low > 1e-9} {
        if {$fa >= $fb} {
            set high $b
            set b $a
            set fb $fa
            set a [expr {$high - $ratio * ($high - $low)}]
            set fa [share $rin $cin $q $rs $omega [expr {exp($a)}]]
        } else {
            set low $a
            set a $b
            set fa $fb
            set b [expr {$low + $ratio * ($high - $low)}]
            set fb [share $rin $cin $q $rs $omega [expr {exp($b)}]]
        }
    }
    return [expr {exp(($low + $high) / 2.0)}]
}

# the optimum in a few solves: for a fixed rin and cin the best coil has no rectifier in it, and the
# rectifier's state enters the delivered power only through them, so the coil that is best for the
# rin and cin it produces is the one that puts the most power into the rectifier
proc copump::match::iterated {chain q rs omega pav start iterations first} {
    variable passes
    set l1 $start
    set warm $first
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set result [behind $chain $l1 $q $rs $omega $pav $iterations $warm]
        if {![dict get $result answer]} {
            copump::fail [format "optimum answer: no answer behind L1 %.4g H: %s" $l1 [dict get $result reason]]
        }
        set warm [copump::model::first_of $result]
        set next [best_coil [dict get $result rin] [dict get $result cin] $q $rs $omega]
        set moved [expr {abs($next / $l1 - 1)}]
        set solved $l1
        set l1 $next
        if {$moved < 1e-3} {
            break
        }
    }
    if {$moved >= 1e-3} {
        copump::fail [format "optimum answer: L1 still moved by %.3g%% after %d solves" [expr {100 * $moved}] $passes]
    }
    set figures [figures $chain [dict get $result set] [dict get $result va] [dict get $result levels] \
        [dict get $result pin] $solved cancel $q $rs $omega $pav]
    return [dict merge $figures [dict create regime [dict get $result regime] boundary [dict get $result boundary] \
        overdrive [dict get $result overdrive] solves $pass]]
}

# the optimum by trial coils: golden section over ln l1, the rectifier solved at each
proc copump::match::optimum {chain q rs omega pav center iterations first} {
    variable steps
    variable bracket
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    set low [expr {log($center * [lindex $bracket 0])}]
    set high [expr {log($center * [lindex $bracket 1])}]
    set cache [dict create]
    set evaluate {{chain q rs omega pav iterations first x} {
        set result [copump::match::behind $chain [expr {exp($x)}] $q $rs $omega $pav $iterations $first]
        if {![dict get $result answer]} {
            return [list -1.0 $result]
        }
        set network [copump::model::network [dict replace $chain network [dict create omega $omega rs $rs \
            l1 [expr {exp($x)}] r1 [expr {$omega * exp($x) / $q}] c1 cancel pav $pav]] \
            [dict get $result va] [dict get $result levels] [dict get $result pin] [dict get $result regime]]
        return [list [dict get $network p_rect] $result]
    }}
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    lassign [apply $evaluate $chain $q $rs $omega $pav $iterations $first $a] fa ra
    lassign [apply $evaluate $chain $q $rs $omega $pav $iterations $first $b] fb rb
    for {set step 0} {$step < $steps} {incr step} {
        if {$fa >= $fb} {
            set high $b
            set b $a
            set fb $fa
            set rb $ra
            set a [expr {$high - $ratio * ($high - $low)}]
            set warm [expr {[dict get $rb answer] ? [list [dict get $rb va] [dict get $rb vo]] : $first}]
            lassign [apply $evaluate $chain $q $rs $omega $pav $iterations $warm $a] fa ra
        } else {
            set low $a
            set a $b
            set fa $fb
            set ra $rb
            set b [expr {$low + $ratio * ($high - $low)}]
            set warm [expr {[dict get $ra answer] ? [list [dict get $ra va] [dict get $ra vo]] : $first}]
            lassign [apply $evaluate $chain $q $rs $omega $pav $iterations $warm $b] fb rb
        }
    }
    lassign [expr {$fa >= $fb ? [list $a $fa $ra] : [list $b $fb $rb]}] best power result
    if {$power <= 0} {
        copump::fail "optimum answer: the rectifier has no answer anywhere in the search"
    }
    set edge [expr {log($center)}]
    if {abs($best - log($center * [lindex $bracket 0])) < 1e-3 || abs($best - log($center * [lindex $bracket 1])) < 1e-3} {
        copump::fail [format "optimum answer: the most power lies at the end of the search, L1 %.4g H" [expr {exp($best)}]]
    }
    set l1 [expr {exp($best)}]
    set figures [figures $chain [dict get $result set] [dict get $result va] [dict get $result levels] \
        [dict get $result pin] $l1 cancel $q $rs $omega $pav]
    return [dict merge $figures [dict create regime [dict get $result regime] boundary [dict get $result boundary] \
        overdrive [dict get $result overdrive]]]
}

proc copump::match::setup {options} {
    set point [copump::solve::setup [dict replace $options high derived]]
    if {[dict exists $options q] && !([dict get $options q] > 0)} {
        copump::solve::usage "-q [format %g [dict get $options q]]: must be above zero"
    }
    return $point
}

proc copump::match::answer {point options} {
    variable pi
    set chain [dict get $point chain]
    set omega [expr {2 * $pi * [dict get $point f]}]
    set rs [dict get $point rs]
    set pav [dict get $point pin]
    set iterations [dict get $options iterations]

    # lossless: the rectifier takes all the available power
    set plain [copump::model::solve $chain $iterations]
    if {![dict get $plain answer]} {
        copump::fail "no answer: [dict get $plain reason]"
    }
    set lossless [lossless [dict get $plain rin] [dict get $plain cin] $rs $omega]
    set result [dict create lossless [dict merge $lossless [dict create va [dict get $plain va] \
        vo [dict get $plain vo] rin [dict get $plain rin] cin [dict get $plain cin] levels [dict get $plain levels] \
        regime [dict get $plain regime] boundary [dict get $plain boundary] p_rect $pav p_coil 0.0 p_reflected 0.0 \
        reflection 0.0 pout [dict get $plain pout] pce [expr {[dict get $plain pout] / $pav}] \
        voltages [dict get $plain voltages]]]]
    if {![dict exists $options q]} {
        return $result
    }

    # lossy: the matched answer from the lossless one, then the optimum around it
    set q [dict get $options q]
    set start_l1 [expr {[dict get $lossless l1] * $q * $q / (1 + $q * $q)}]
    set start [list [dict get $plain va] [dict get $plain vo] $start_l1]
    set matched_chain $chain
    if {[dict get $options printed]} {
        dict set matched_chain sets {printed_low printed}
        dict set matched_chain printed_exponent [expr {2.0 / 3.0}]
    }
    dict set result matched [matched $matched_chain $q $rs $omega $pav $start $iterations]
    set matched_l1 [dict get $result matched l1]
    set first [list [dict get $result matched va] [dict get $result matched vo]]
    if {[dict get $options optimum] eq "iterated" && [dict get $result matched regime] eq "high"} {
        # the matched answer's state starts the high-power set of the first solve too
        lappend first {*}$first
    }
    if {[dict get $options optimum] eq "trials"} {
        dict set result optimum [optimum $chain $q $rs $omega $pav $matched_l1 $iterations $first]
    } else {
        # the matched answer's own rin and cin give the first coil
        set start [best_coil [dict get $result matched rin] [dict get $result matched cin] $q $rs $omega]
        dict set result optimum [iterated $chain $q $rs $omega $pav $start $iterations $first]
    }
    return $result
}

proc copump::match::answer_type {} {
    variable voltage_types
    return [list object [list \
        l1 number c1 number r1 number va number vo number rin number cin number regime string boundary number \
        p_rect number p_coil number p_reflected number reflection number pout number pce number nodes numbers \
        {*}$voltage_types]]
}

proc copump::match::answer_value {answer} {
    variable voltage_types
    set value [dict create]
    foreach key {l1 c1 r1 va vo rin cin regime boundary p_rect p_coil p_reflected reflection pout pce} {
        dict set value $key [dict get $answer $key]
    }
    dict set value nodes [dict get $answer levels]
    foreach {key kind} $voltage_types {
        dict set value $key [dict get $answer voltages $key]
    }
    return $value
}

proc copump::match::record {point options result} {
    set chain [dict get $point chain]
    set value [dict create device [dict get $point device] params [dict get $point path] \
        n [dict get $chain n] w [dict get $chain w] l [dict get $chain l] rl [dict get $chain rl] \
        pav_dbm [dict get $point pav] pav [dict get $point pin] f [dict get $point f] rs [dict get $point rs] \
        rating [dict get $chain rating] breakdown [dict get $chain breakdown]]
    set type {device string params string n number w number l number rl number pav_dbm number pav number f number rs number
        rating number breakdown number}
    set top [dict get $result lossless]
    if {[dict exists $result optimum]} {
        dict set value q [dict get $options q]
        lappend type q number
        set top [dict get $result optimum]
    }
    set top_value [answer_value $top]
    set value [dict merge $value $top_value]
    lappend type {*}[dict get [answer_type] object]
    dict set value lossless [answer_value [dict get $result lossless]]
    lappend type lossless [answer_type]
    if {[dict exists $result matched]} {
        dict set value matched [answer_value [dict get $result matched]]
        lappend type matched [answer_type]
    }
    return [list $value [list object $type]]
}

proc copump::match::report {value} {
    set title [format "%s from %s, N %d, W %g m, L %g m, RL %g ohm, %g dBm available at %g Hz from Rs %g ohm" \
        [dict get $value device] [dict get $value params] [dict get $value n] [dict get $value w] \
        [dict get $value l] [dict get $value rl] [dict get $value pav_dbm] [dict get $value f] [dict get $value rs]]
    set answers [list lossless [dict get $value lossless]]
    if {[dict exists $value q]} {
        append title ", coil Q [format %g [dict get $value q]]"
        lappend answers matched [dict get $value matched] optimum $value
    }
    set rows {}
    foreach {label unit scale key} {
        L1 nH 1e9 l1 C1 fF 1e15 c1 R1 ohm 1 r1 Va V 1 va Vo V 1 vo Rin kohm 1e-3 rin Cin fF 1e15 cin
        "P rectifier" uW 1e6 p_rect "P coil" uW 1e6 p_coil "P reflected" uW 1e6 p_reflected PCE % 100 pce
    } {
        set row [list $label $unit]
        foreach {name answer} $answers {
            lappend row [format %.4g [expr {[dict get $answer $key] * $scale}]]
        }
        lappend rows $row
    }
    set row [list regime {}]
    foreach {name answer} $answers {
        lappend row "[dict get $answer regime][expr {[dict get $answer boundary] ? " (boundary)" : ""}]"
    }
    lappend rows $row

    # device voltages
    set rated [list "rated peak" V]
    set at [list "rated at" {}]
    set over [list "over [format %g [dict get $value rating]] V rating" {}]
    set vgb [list "Vgb peak" V]
    set vsb [list "Vsb peak" V]
    set breakdown [list "over [format %g [dict get $value breakdown]] V breakdown" {}]
    foreach {name answer} $answers {
        lappend rated [format %.4g [dict get $answer rated_max]]
        lappend at "[dict get $answer rated_sense] [dict get $answer rated_pair], device [dict get $answer rated_device]"
        lappend over [copump::solve::flag [dict get $answer over_rating]]
        lappend vgb [format %.4g [dict get $answer vgb_peak]]
        lappend vsb [format %.4g [dict get $answer vsb_peak]]
        lappend breakdown [copump::solve::flag [dict get $answer over_breakdown]]
    }
    lappend rows $rated $at $over $vgb $vsb $breakdown
    return "$title\n\n[copump::report::table [list quantity unit {*}[dict keys $answers]] $rows]"
}

# the answer furthest over the rating, as one line, or nothing
proc copump::match::rating_warning {value} {
    set answers [list lossless [dict get $value lossless]]
    if {[dict exists $value q]} {
        lappend answers matched [dict get $value matched] optimum $value
    }
    set worst ""
    foreach {name answer} $answers {
        if {[dict get $answer over_rating] && ($worst eq "" || [dict get $answer rated_max] > [dict get [lindex $worst 1] rated_max])} {
            set worst [list $name $answer]
        }
    }
    if {$worst eq ""} {
        return ""
    }
    lassign $worst name answer
    return "$name answer: [copump::solve::rating_warning [dict merge $answer [dict create rating [dict get $value rating]]] [dict get $value device]]"
}

proc copump::match::run {options} {
    set point [setup $options]
    set result [answer $point $options]
    lassign [record $point $options $result] value type
    if {[dict get $options json]} {
        puts [copump::report::json $value $type]
    } else {
        puts [report $value]
        set warning [rating_warning $value]
        if {$warning ne ""} {
            copump::complain match $warning
        }
    }
}

copump::register match "L1 and C1 of the L-section: lossless, or with -q the optimum and the matched answer" \
    $copump::match::spec copump::match::run
