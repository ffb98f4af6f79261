set metal_layers {metal1 metal2 metal3 metal4 metal5}

# reads the top cell of a .mag file: paint rects by layer and labels
proc read_mag {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    if {[lindex $lines 0] ne "magic"} {
        error "$path is not a magic layout"
    }
    set paint [dict create]
    set labels {}
    set section ""
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        switch -regexp -matchvar match -- $line {
            {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} {
                if {$section in {"" labels properties end}} {
                    error "$path:$number: rect outside a layer section"
                }
                dict lappend paint $section [lrange $match 1 4]
            }
            {^flabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) -?\d+ \S+ \d+ -?\d+ -?\d+ -?\d+ (\S+)$} -
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) -?\d+ (\S+)$} {
                lappend labels [lindex $match 6] [lindex $match 1] [lrange $match 2 5]
            }
            {^(magic|tech \S+|magscale \d+ \d+|timestamp \d+|port \d+ \S+)$} -
            {^(use \S+ +\S+( \S+)?|transform( -?\d+){6}|box( -?\d+){4}|array( -?\d+){6})$} -
            {^string } -
            {^$} {}
            default {
                error "$path:$number: cannot parse '$line'"
            }
        }
    }
    if {$section ne "end"} {
        error "$path ends before << end >>"
    }
    return [list $paint $labels]
}

# names that must be labelled on metal paint in the top cell of a chain of n devices
proc chain_names {stages} {
    set names {RF OUT VSS}
    for {set k 1} {$k < $stages} {incr k} {
        lappend names n$k
    }
    return $names
}

# every problem with the labels of a chain layout, empty when all are on metal
proc check_labels {path} {
    global metal_layers
    if {![regexp {copump_n(\d+)\.mag$} $path -> stages]} {
        error "$path is not named copump_nN.mag"
    }
    lassign [read_mag $path] paint labels
    set problems {}
    foreach name [chain_names $stages] {
        set found 0
        foreach {text layer box} $labels {
            if {$text ne $name || $layer ni $metal_layers} {
                continue
            }
            lassign $box x1 y1 x2 y2
            set cx [expr {($x1 + $x2) / 2.0}]
            set cy [expr {($y1 + $y2) / 2.0}]
            if {![dict exists $paint $layer]} {
                continue
            }
            foreach r [dict get $paint $layer] {
                lassign $r rx1 ry1 rx2 ry2
                if {$cx >= $rx1 && $cx <= $rx2 && $cy >= $ry1 && $cy <= $ry2} {
                    set found 1
                }
            }
        }
        if {!$found} {
            lappend problems "$name is not labelled on metal paint in the top cell"
        }
    }
    return $problems
}
