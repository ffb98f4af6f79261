# RING_LAYOUTS="a.mag b.mag" magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/check_ring.tcl
# exits 0 when every ring passes, 1 when one fails, 2 on bad input or any tcl error

namespace eval ring {
    variable reach_um 5.0
    variable net VSS

    variable gate_types {
        nmos scnmos npd npass pmos scpmos scpmoshvt ppu nnmos mvnmos mvpmos mvnnmos
        mvnmosesd mvpmosesd varactor mvvaractor pmoslvt pmosmvt pmoshvt nmoslvt
        varactorhvt nsonos sramnvar srampvar
    }
    variable tap_types {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
    variable li_types {locali viali psubdiffcont mvpsubdiffcont}
    variable m1_types {metal1 viali via1}
    variable licon_types {psubdiffcont mvpsubdiffcont}
    variable mcon_types {viali}

    variable scratch_dir /tmp/copump_ring_[pid]
    variable keywords {tech magscale timestamp version use array transform box rlabel flabel label port string parameters}
}

proc ring::bail {message} {
    variable scratch_dir
    file delete -force $scratch_dir
    foreach line [split $message \n] {
        puts "ring check: error: $line"
    }
    puts "ring check: FAIL"
    exit 2
}

# input files

proc ring::layouts {} {
    if {![info exists ::env(RING_LAYOUTS)]} {
        error "RING_LAYOUTS is not set"
    }
    set paths [regexp -all -inline {\S+} $::env(RING_LAYOUTS)]
    if {[llength $paths] == 0} {
        error "RING_LAYOUTS is empty"
    }
    return $paths
}

# magic reads a cell once, from the folder named in its first use line (relative to the
# parent's file) or else beside the parent; later uses of that name follow the first
proc ring::validate {path {cells {}}} {
    variable keywords
    set path [file normalize $path]
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such readable file"
    }
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding binary
        set text [read $channel]
        close $channel
    } message]} {
        error "$path: cannot read: $message"
    }
    set lines [split [string trimright $text] \n]
    if {[lindex $lines 0] ne "magic"} {
        error "$path: not a Magic layout (first line is not \"magic\")"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        error "$path: garbled or truncated (no \"<< end >>\" line)"
    }
    if {[lsearch -exact $lines "tech sky130A"] < 0} {
        error "$path: not a sky130A layout"
    }
    set number 0
    foreach line [lrange $lines 1 end] {
        incr number
        if {$line eq "" || [regexp {^<< \S+ >>$} $line]} {
            continue
        }
        if {[regexp {^rect -?\d+ -?\d+ -?\d+ -?\d+$} $line]
                || [regexp {^tri -?\d+ -?\d+ -?\d+ -?\d+ \S+$} $line]} {
            continue
        }
        set keyword [lindex [split $line] 0]
        if {$keyword ni $keywords} {
            error "$path: garbled line [expr {$number + 1}]: [string range $line 0 40]"
        }
        if {$keyword eq "use"} {
            set fields [regexp -all -inline {\S+} $line]
            set child [lindex $fields 1]
            if {[dict exists $cells $child]} {
                continue
            }
            set folder [file dirname $path]
            if {[llength $fields] > 3} {
                set folder [file join $folder [lindex $fields 3]]
            }
            set child_path [file join $folder $child.mag]
            if {![file isfile $child_path]} {
                error "$path: subcell $child not found at $child_path"
            }
            dict set cells $child $child_path
            set cells [validate $child_path $cells]
        }
    }
    return $cells
}

# magic session

# magic keeps one cell of each name and, on a clash, may decide from timestamps and git
# that two files are the same cell; drop every cell before a layout so all are read anew
proc ring::purge {} {
    if {"ring_blank" ni [cellname list allcells]} {
        cellname create ring_blank
    }
    load ring_blank
    set rounds [llength [cellname list allcells]]
    for {set round 0} {$round < $rounds} {incr round} {
        foreach cell [cellname list top] {
            if {$cell ni {(UNNAMED) ring_blank}} {
                cellname delete $cell -noprompt
            }
        }
    }
    set left [lsort [cellname list allcells]]
    if {$left ne [lsort {(UNNAMED) ring_blank}]} {
        error "cannot clear cells [join $left { }] before the next layout"
    }
}

proc ring::flatten_to_file {path} {
    variable scratch_dir
    purge
    load $path
    set cell [cellname list self]
    flatten ring_flat
    load ring_flat
    set flat_path [file join $scratch_dir ring_flat.mag]
    file delete -force $flat_path
    save $flat_path
    return [list $cell $flat_path]
}

proc ring::read_rects {flat_path} {
    set channel [open $flat_path r]
    set text [read $channel]
    close $channel
    set rects [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^tri (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects "tri $layer" [list $x1 $y1 $x2 $y2]
        }
    }
    return $rects
}

proc ring::gather {rects types} {
    set result {}
    foreach type $types {
        if {[dict exists $rects $type]} {
            lappend result {*}[dict get $rects $type]
        }
    }
    return $result
}

# geometry

proc ring::clip {rects window} {
    lassign $window wx1 wy1 wx2 wy2
    set result {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set x1 [expr {max($x1, $wx1)}]
        set y1 [expr {max($y1, $wy1)}]
        set x2 [expr {min($x2, $wx2)}]
        set y2 [expr {min($y2, $wy2)}]
        if {$x1 < $x2 && $y1 < $y2} {
            lappend result [list $x1 $y1 $x2 $y2]
        }
    }
    return $result
}

proc ring::intersect {first second} {
    set result {}
    foreach a $first {
        lappend result {*}[clip $second $a]
    }
    return $result
}

proc ring::devices {gates} {
    set count [llength $gates]
    for {set i 0} {$i < $count} {incr i} {
        set root($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $gates $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $gates $j] bx1 by1 bx2 by2
            set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$dx >= 0 && $dy >= 0 && $dx + $dy > 0} {
                set ri $i
                while {$root($ri) != $ri} { set ri $root($ri) }
                set rj $j
                while {$root($rj) != $rj} { set rj $root($rj) }
                set root($rj) $ri
            }
        }
    }
    set boxes [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set r $i
        while {$root($r) != $r} { set r $root($r) }
        lassign [lindex $gates $i] x1 y1 x2 y2
        if {[dict exists $boxes $r]} {
            lassign [dict get $boxes $r] bx1 by1 bx2 by2
            set x1 [expr {min($x1, $bx1)}]
            set y1 [expr {min($y1, $by1)}]
            set x2 [expr {max($x2, $bx2)}]
            set y2 [expr {max($y2, $by2)}]
        }
        dict set boxes $r [list $x1 $y1 $x2 $y2]
    }
    return [lsort -command ring::by_position [dict values $boxes]]
}

proc ring::by_position {a b} {
    foreach k {1 0} {
        set d [expr {[lindex $a $k] - [lindex $b $k]}]
        if {$d != 0} {
            return [expr {$d < 0 ? -1 : 1}]
        }
    }
    return 0
}

# grid of distinct edges

proc ring::grid {window device shapes} {
    set xs [list [lindex $window 0] [lindex $window 2] [lindex $device 0] [lindex $device 2]]
    set ys [list [lindex $window 1] [lindex $window 3] [lindex $device 1] [lindex $device 3]]
    foreach rects $shapes {
        foreach r $rects {
            lappend xs [lindex $r 0] [lindex $r 2]
            lappend ys [lindex $r 1] [lindex $r 3]
        }
    }
    return [list [lsort -integer -unique $xs] [lsort -integer -unique $ys]]
}

proc ring::mark {var xs ys rects bit} {
    upvar 1 $var cells
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set i1 [lsearch -sorted -integer -exact $xs $x1]
        set i2 [lsearch -sorted -integer -exact $xs $x2]
        set j1 [lsearch -sorted -integer -exact $ys $y1]
        set j2 [lsearch -sorted -integer -exact $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                if {[info exists cells($i,$j)]} {
                    set cells($i,$j) [expr {$cells($i,$j) | $bit}]
                } else {
                    set cells($i,$j) $bit
                }
            }
        }
    }
}

# flood the free cells from the window border; steps go diagonally too, so that
# ring pieces touching only at a corner, which magic does not connect, leave a gap
proc ring::reached {nx ny wallvar} {
    upvar 1 $wallvar wall
    set queue {}
    for {set i 0} {$i < $nx} {incr i} {
        foreach j [list 0 [expr {$ny - 1}]] {
            if {![info exists wall($i,$j)] && ![info exists seen($i,$j)]} {
                set seen($i,$j) 1
                lappend queue $i $j
            }
        }
    }
    for {set j 0} {$j < $ny} {incr j} {
        foreach i [list 0 [expr {$nx - 1}]] {
            if {![info exists wall($i,$j)] && ![info exists seen($i,$j)]} {
                set seen($i,$j) 1
                lappend queue $i $j
            }
        }
    }
    set head 0
    while {$head < [llength $queue]} {
        set i [lindex $queue $head]
        set j [lindex $queue [expr {$head + 1}]]
        incr head 2
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} {
                continue
            }
            if {[info exists wall($a,$b)] || [info exists seen($a,$b)]} {
                continue
            }
            set seen($a,$b) 1
            lappend queue $a $b
        }
    }
    return [array get seen]
}

proc ring::touches {outside i1 j1 i2 j2} {
    array set seen $outside
    for {set i $i1} {$i < $i2} {incr i} {
        for {set j $j1} {$j < $j2} {incr j} {
            if {[info exists seen($i,$j)]} {
                return 1
            }
        }
    }
    return 0
}

proc ring::components {blockedvar} {
    upvar 1 $blockedvar blocked
    set pieces {}
    foreach key [array names blocked] {
        if {[info exists owner($key)]} {
            continue
        }
        set id [llength $pieces]
        set owner($key) $id
        set members [list $key]
        set queue [list $key]
        set head 0
        while {$head < [llength $queue]} {
            lassign [split [lindex $queue $head] ,] i j
            incr head
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set next [expr {$i + $di}],[expr {$j + $dj}]
                if {[info exists blocked($next)] && ![info exists owner($next)]} {
                    set owner($next) $id
                    lappend members $next
                    lappend queue $next
                }
            }
        }
        lappend pieces $members
    }
    return $pieces
}

proc ring::net_of {probe} {
    variable net
    lassign $probe x1 y1 x2 y2 layer
    select clear
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    select area $layer
    select net
    set names {}
    foreach label [lindex [what -list] 1] {
        lappend names [lindex $label 0]
    }
    select clear
    return [lsort -unique $names]
}

# one device

proc ring::check_device {device rects scale netcache} {
    variable reach_um
    variable tap_types
    variable li_types
    variable m1_types
    variable licon_types
    variable mcon_types
    variable net
    upvar 1 $netcache nets

    set reach [expr {round($reach_um * $scale)}]
    lassign $device dx1 dy1 dx2 dy2
    set window [list [expr {$dx1 - $reach}] [expr {$dy1 - $reach}] \
            [expr {$dx2 + $reach}] [expr {$dy2 + $reach}]]

    # tap under li under met1
    set tap [clip [gather $rects $tap_types] $window]
    set li [clip [gather $rects $li_types] $window]
    set m1 [clip [gather $rects $m1_types] $window]
    set ring [intersect [intersect $tap $li] $m1]
    set licon [intersect [clip [gather $rects $licon_types] $window] $ring]
    set mcon [intersect [clip [gather $rects $mcon_types] $window] $ring]

    lassign [grid $window $device [list $ring $licon $mcon]] xs ys
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    mark cells $xs $ys $ring 1
    mark cells $xs $ys $licon 2
    mark cells $xs $ys $mcon 4
    array set blocked {}
    foreach key [array names cells] {
        if {$cells($key) & 1} {
            set blocked($key) 1
        }
    }

    set i1 [lsearch -sorted -integer -exact $xs $dx1]
    set i2 [lsearch -sorted -integer -exact $xs $dx2]
    set j1 [lsearch -sorted -integer -exact $ys $dy1]
    set j2 [lsearch -sorted -integer -exact $ys $dy2]
    set missing "no closed ring within $reach_um um"

    if {[touches [reached $nx $ny blocked] $i1 $j1 $i2 $j2]} {
        return $missing
    }

    # pieces that enclose the device on their own
    set reasons {}
    foreach piece [components blocked] {
        set pi1 $nx
        set pj1 $ny
        set pi2 -1
        set pj2 -1
        foreach key $piece {
            lassign [split $key ,] i j
            set pi1 [expr {min($pi1, $i)}]
            set pj1 [expr {min($pj1, $j)}]
            set pi2 [expr {max($pi2, $i)}]
            set pj2 [expr {max($pj2, $j)}]
        }
        if {$pi1 >= $i1 || $pj1 >= $j1 || $pi2 < $i2 || $pj2 < $j2} {
            continue
        }
        array unset wall
        foreach key $piece {
            set wall($key) 1
        }
        if {[touches [reached $nx $ny wall] $i1 $j1 $i2 $j2]} {
            continue
        }

        # contacts count only straight beside the device, within its own x or y span
        array set found {left 0 right 0 bottom 0 top 0}
        foreach key $piece {
            lassign [split $key ,] i j
            set side ""
            if {$j >= $j1 && $j < $j2} {
                if {$i < $i1} {
                    set side left
                } elseif {$i >= $i2} {
                    set side right
                }
            } elseif {$i >= $i1 && $i < $i2} {
                if {$j < $j1} {
                    set side bottom
                } elseif {$j >= $j2} {
                    set side top
                }
            }
            if {$side ne ""} {
                set found($side) [expr {$found($side) | $cells($key)}]
            }
        }
        set lacking {}
        foreach side {left right bottom top} {
            if {!($found($side) & 2)} {
                lappend lacking "no licon on the $side side"
            }
            if {!($found($side) & 4)} {
                lappend lacking "no mcon on the $side side"
            }
        }
        if {[llength $lacking] > 0} {
            lappend reasons "ring has [join $lacking {, }]"
            continue
        }

        # net from a met1 point on the piece
        set probe {}
        foreach layer {metal1 viali via1} {
            if {![dict exists $rects $layer]} {
                continue
            }
            foreach key $piece {
                lassign [split $key ,] i j
                set cell [list [lindex $xs $i] [lindex $ys $j] \
                        [lindex $xs [expr {$i + 1}]] [lindex $ys [expr {$j + 1}]]]
                set hit [clip [dict get $rects $layer] $cell]
                if {[llength $hit] > 0} {
                    set probe [list {*}[lindex $hit 0] $layer]
                    break
                }
            }
            if {[llength $probe] > 0} {
                break
            }
        }
        if {![dict exists $nets $probe]} {
            dict set nets $probe [net_of $probe]
        }
        set names [dict get $nets $probe]
        if {$net in $names} {
            return ""
        }
        if {[llength $names] == 0} {
            lappend reasons "ring on an unlabelled net, not on $net"
        } else {
            lappend reasons "ring on net [join $names {, }], not on $net"
        }
    }
    if {[llength $reasons] == 0} {
        return $missing
    }
    return [join $reasons "; "]
}

# one layout

# a triangle of a gate layer counts by its bounding box, and one of a ring layer not at all
proc ring::check_layout {path} {
    variable gate_types
    lassign [flatten_to_file $path] cell flat_path
    box values 0 0 1um 1um
    set scale [lindex [box values] 2]
    set rects [read_rects $flat_path]
    set gates [gather $rects $gate_types]
    foreach type $gate_types {
        lappend gates {*}[gather $rects [list "tri $type"]]
    }
    set devices [devices $gates]
    if {[llength $devices] == 0} {
        return [list 0 "$cell ($path): FAIL, no MOS device in the cell"]
    }
    set nets [dict create]
    set failures [dict create]
    foreach device $devices {
        set reason [check_device $device $rects $scale nets]
        if {$reason ne ""} {
            lassign $device x1 y1 x2 y2
            dict lappend failures $reason [format "(%.2f, %.2f)" \
                    [expr {($x1 + $x2) / 2.0 / $scale}] [expr {($y1 + $y2) / 2.0 / $scale}]]
        }
    }
    set count [llength $devices]
    if {[dict size $failures] == 0} {
        return [list 1 "$cell ($path): pass, $count devices"]
    }
    set failed 0
    set parts {}
    dict for {reason places} $failures {
        incr failed [llength $places]
        lappend parts "$reason at [join $places {, }] um"
    }
    return [list 0 "$cell ($path): FAIL, $failed of $count devices: [join $parts {; }]"]
}

proc ring::main {} {
    variable scratch_dir
    set paths {}
    set problems {}
    foreach path [layouts] {
        if {[catch {validate $path} message]} {
            lappend problems $message
        }
        lappend paths [file normalize $path]
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }
    file delete -force $scratch_dir
    file mkdir $scratch_dir
    units internal
    snap internal
    set all 1
    foreach path $paths {
        lassign [check_layout $path] good line
        puts $line
        set all [expr {$all && $good}]
    }
    file delete -force $scratch_dir
    if {$all} {
        puts "ring check: pass"
        return 0
    }
    puts "ring check: FAIL"
    return 1
}

if {[catch {ring::main} status]} {
    ring::bail $status
}
exit $status
