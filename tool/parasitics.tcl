package require math::linearalgebra

namespace eval copump::parasitics {
    variable mim_model sky130_fd_pr__cap_mim_m3_1
    variable devices {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_03v3_nvt}
}

# area capacitance and width offset of the mim capacitor, from the kit's nominal parameters
proc copump::parasitics::mim_values {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        copump::fail "PDK_ROOT is not set, so the kit's mim capacitance cannot be read"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_nom.spice]
    if {![file readable $path]} {
        copump::fail "no kit capacitor parameters at $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set values {}
    foreach key {sw_cap_mim_ca sw_cap_mim_dw} {
        set pattern [string map [list KEY $key] {^\.param\s+KEY\s*=\s*\{?\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)}]
        if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
            copump::fail "$path: no value of $key"
        }
        lappend values $value
    }
    return $values
}

# the capacitors of a flat extracted netlist as {net net farads}, chain devices passed over
proc copump::parasitics::capacitors {path n} {
    variable mim_model
    variable devices
    if {![file readable $path]} {
        copump::fail "-parasitics $path: cannot be read"
    }
    set in [open $path]
    set lines [copump::spice::joined [read $in]]
    close $in

    set known [list rf out vss]
    for {set k 1} {$k < $n} {incr k} {
        lappend known n$k
    }
    set scales [dict create {} 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    set mim ""
    set capacitors {}
    set nets {}
    set count 0
    set depth 0
    foreach line $lines {
        incr count
        set line [string tolower [string trim $line]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set first [lindex $fields 0]
        switch -glob -- $first {
            .subckt {
                incr depth
                if {$depth > 1} {
                    copump::fail "-parasitics $path line $count: a nested subcircuit, but the netlist must be flat"
                }
                continue
            }
            .ends {
                incr depth -1
                continue
            }
            .end {
                continue
            }
            c* {
                if {[llength $fields] != 4
                        || ![regexp {^([0-9]+(\.[0-9]*)?(e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} [lindex $fields 3] -> number - - scale]} {
                    copump::fail "-parasitics $path line $count: '$line' is not a capacitor with two nets and a value"
                }
                # scan reads 010 as ten, where expr would read it as octal
                set value [expr {[scan $number %g] * [dict get $scales $scale]}]
                set pair [lrange $fields 1 2]
            }
            x* {
                set model [lsearch -inline -regexp [lrange $fields 1 end] {^sky130_}]
                if {$model in $devices} {
                    continue
                }
                if {$model ne $mim_model || [lindex $fields 3] ne $mim_model} {
                    copump::fail "-parasitics $path line $count: '$first' is neither a chain device nor a $mim_model"
                }
                set size [dict create]
                foreach field [lrange $fields 4 end] {
                    if {![regexp {^([wl])=([0-9]+(\.[0-9]*)?(e[-+]?[0-9]+)?)$} $field -> key number]} {
                        copump::fail "-parasitics $path line $count: '$field' is not a width or length"
                    }
                    dict set size $key [scan $number %g]
                }
                if {[dict size $size] != 2} {
                    copump::fail "-parasitics $path line $count: the capacitor needs w and l"
                }
                if {$mim eq ""} {
                    set mim [mim_values]
                }
                lassign $mim area offset
                # w and l in um, as the kit's subcircuit reads them
                set value [expr {$area * ([dict get $size w] + $offset * 1e6) * ([dict get $size l] + $offset * 1e6)}]
                set pair [lrange $fields 1 2]
            }
            default {
                copump::fail "-parasitics $path line $count: '$first' is not a capacitor or a chain device"
            }
        }
        foreach net $pair {
            if {$net ni $known} {
                copump::fail "-parasitics $path line $count: a capacitor on net $net, which is not RF, OUT, VSS or n1 to n[expr {$n - 1}]"
            }
            lappend nets $net
        }
        lappend capacitors [list {*}$pair $value]
    }
    foreach net $known {
        if {$net ni $nets} {
            copump::fail "-parasitics $path: no capacitor on [expr {$net in {rf out vss} ? [string toupper $net] : $net}]"
        }
    }
    return $capacitors
}

# rf amplitude of every chain node per volt at RF, with OUT and VSS at ac ground
proc copump::parasitics::network {capacitors n} {
    set count [expr {$n - 1}]
    set matrix [math::linearalgebra::mkMatrix $count $count 0.0]
    set drive [math::linearalgebra::mkVector $count 0.0]
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        set ends {}
        foreach net [list $first $second] {
            lappend ends [expr {[regexp {^n([0-9]+)$} $net -> k] ? $k - 1 : $net}]
        }
        lassign $ends i j
        foreach {row other} [list $i $j $j $i] {
            if {![string is integer -strict $row]} {
                continue
            }
            lset matrix $row $row [expr {[lindex $matrix $row $row] + $value}]
            if {[string is integer -strict $other]} {
                lset matrix $row $other [expr {[lindex $matrix $row $other] - $value}]
            } elseif {$other eq "rf"} {
                lset drive $row [expr {[lindex $drive $row] + $value}]
            }
        }
    }
    if {[catch {math::linearalgebra::solveGauss $matrix $drive} amplitudes]} {
        copump::fail "-parasitics: the capacitor network leaves a chain node floating"
    }
    set rf_charge 0.0
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        if {$first eq "rf" || $second eq "rf"} {
            set other [expr {$first eq "rf" ? $second : $first}]
            set level [expr {[regexp {^n([0-9]+)$} $other -> k] ? [lindex $amplitudes $k-1] : ($other eq "rf" ? 1.0 : 0.0)}]
            set rf_charge [expr {$rf_charge + $value * (1.0 - $level)}]
        }
    }
    set full [list 0.0 {*}$amplitudes 0.0]
    set ratios {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend ratios [expr {abs([lindex $full $k] - [lindex $full $k-1])}]
    }
    return [dict create amplitudes $amplitudes ratios $ratios cin $rf_charge]
}

namespace eval copump::parasitics {
    # the per-leaf table's classes, in farads, as the tiler's two rows place them: the couplers and the
    # other rail's small capacitor of each node, the fold where the rows turn at node n/2, node to node
    # along the chain, the rows facing each other (k and n-k) and across one place (k and n+1-k), and
    # the rails
    variable leaf_classes {coupler_rf coupler_vss odd_vss first_vss even_rf adjacent fold_coupler_rf
        fold_coupler_vss fold_odd_vss fold_even_rf fold_adjacent facing diagonal out_rf rf_vss_leaf out_vss}
}

# the class of a capacitor between two nets of an n chain, or "" for one the table does not hold
proc copump::parasitics::leaf_class {first second n} {
    set ends [lsort [list $first $second]]
    set index {}
    foreach net $ends {
        if {[regexp {^n([0-9]+)$} $net -> k]} {
            lappend index $k
        } elseif {$net eq "out"} {
            lappend index $n
        }
    }
    set fold [expr {$n / 2}]
    if {[llength $index] == 2} {
        lassign [lsort -integer $index] i j
        if {$j == $i + 1} {
            return [expr {$i == $fold ? "fold_adjacent" : "adjacent"}]
        }
        if {$i + $j == $n} {
            return facing
        }
        if {$i + $j == $n + 1} {
            return diagonal
        }
        return ""
    }
    if {$ends eq {rf vss}} {
        return rf_vss_leaf
    }
    if {$ends eq {out vss}} {
        return out_vss
    }
    if {$ends eq {out rf}} {
        return out_rf
    }
    if {[llength $index] != 1 || [lindex $index 0] == $n} {
        return ""
    }
    set k [lindex $index 0]
    set rail [lindex [lsearch -all -inline -not -regexp $ends {^n[0-9]+$}] 0]
    set odd [expr {$k % 2}]
    set prefix [expr {$k == $fold || $k == $fold + 1 ? "fold_" : ""}]
    if {$odd && $rail eq "rf"} {
        return ${prefix}coupler_rf
    }
    if {!$odd && $rail eq "vss"} {
        return ${prefix}coupler_vss
    }
    if {!$odd && $rail eq "rf"} {
        return ${prefix}even_rf
    }
    if {$k == 1} {
        return first_vss
    }
    return ${prefix}odd_vss
}

# the per-leaf table of a drawn chain's capacitors {net net farads}: the median of each class, the rf
# rail's capacitance to vss per leaf, and the storage capacitor
proc copump::parasitics::leaf_table {capacitors n} {
    variable leaf_classes
    if {![string is integer -strict $n] || $n < 4 || $n % 2} {
        copump::fail "leaf table: n $n must be even and at least 4"
    }
    # capacitors in parallel first, so that a coupler is its mim and its wiring together
    set pairs [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        dict set pairs [lsort [list $first $second]] \
            [expr {[dict exists $pairs [lsort [list $first $second]]] ? [dict get $pairs [lsort [list $first $second]]] + $value : $value}]
    }
    set values [dict create]
    dict for {pair value} $pairs {
        set class [leaf_class {*}$pair $n]
        if {$class eq ""} {
            copump::fail "leaf table: a capacitor between [join $pair { and }] of an n = $n chain has no class"
        }
        dict lappend values $class $value
    }
    set table [dict create]
    foreach class $leaf_classes {
        if {![dict exists $values $class]} {
            copump::fail "leaf table: the chain has no $class capacitor"
        }
        set sorted [lsort -real [dict get $values $class]]
        set median [lindex $sorted [expr {[llength $sorted] / 2}]]
        if {[llength $sorted] % 2 == 0} {
            set median [expr {($median + [lindex $sorted [expr {[llength $sorted] / 2 - 1}]]) / 2.0}]
        }
        dict set table $class $median
    }
    dict set table rf_vss_leaf [expr {([join [dict get $values rf_vss_leaf] +]) / double($n)}]
    return $table
}

proc copump::parasitics::check_leaf {table} {
    variable leaf_classes
    if {[catch {dict size $table}]} {
        copump::fail "leaf table: not a dict of classes and values"
    }
    foreach class $leaf_classes {
        if {![dict exists $table $class]} {
            copump::fail "leaf table: no $class"
        }
        set value [dict get $table $class]
        if {![string is double -strict $value] || !($value >= 0) || $value > 1e-9} {
            copump::fail "leaf table: $class '$value' is not a capacitance from 0 to 1 nF"
        }
    }
    foreach class [dict keys $table] {
        if {$class ni $leaf_classes} {
            copump::fail "leaf table: unknown class $class"
        }
    }
}

# the capacitors {net net farads} of an undrawn n chain from the per-leaf table, as leaf_table reads them
proc copump::parasitics::from_leaf {table n} {
    check_leaf $table
    if {![string is integer -strict $n] || $n < 2 || $n % 2} {
        copump::fail "leaf table: n $n must be even and at least 2"
    }
    set capacitors {}
    for {set k 1} {$k < $n} {incr k} {
        if {$k % 2} {
            lappend capacitors [list n$k rf] [list n$k vss]
        } else {
            lappend capacitors [list n$k vss] [list n$k rf]
        }
    }
    for {set k 1} {$k < $n} {incr k} {
        lappend capacitors [list n$k [node [expr {$k + 1}] $n]]
    }
    for {set k 1} {2 * $k < $n} {incr k} {
        lappend capacitors [list n$k n[expr {$n - $k}]]
    }
    for {set k 1} {2 * $k < $n + 1} {incr k} {
        if {$n + 1 - $k != $k + 1} {
            lappend capacitors [list n$k [node [expr {$n + 1 - $k}] $n]]
        }
    }
    lappend capacitors {out rf} {rf vss} {out vss}
    return [lmap pair $capacitors {
        lassign $pair first second
        set class [leaf_class $first $second $n]
        set value [dict get $table $class]
        if {$class eq "rf_vss_leaf"} {
            set value [expr {$value * $n}]
        }
        list $first $second $value
    }]
}

proc copump::parasitics::node {k n} {
    return [expr {$k == $n ? "out" : "n$k"}]
}

# the committed per-leaf table, class and farads a line
proc copump::parasitics::read_leaf {path} {
    if {![file readable $path]} {
        copump::fail "leaf table $path cannot be read"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set table [dict create]
    set count 0
    foreach line [split $text \n] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            copump::fail "leaf table $path line $count: '$line' is not a class and a value"
        }
        lassign $line class value
        if {[dict exists $table $class]} {
            copump::fail "leaf table $path line $count: $class given twice"
        }
        dict set table $class $value
    }
    check_leaf $table
    return $table
}
