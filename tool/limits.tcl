namespace eval copump::limits {
    # no leading zeros, since expr reads 010 as octal
    variable decimal {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$}
}

proc copump::limits::value {path count text} {
    variable decimal
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> word]} {
        return $word
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[regexp $decimal $text]} {
        return [expr {double($text)}]
    }
    copump::fail "$path line $count: '$text' is neither a quoted word nor a decimal number"
}

# every [[TABLE]] entry of a limits file as a dict: an inline table becomes a dict and an array of
# quoted words or numbers a list; the keys in inline must be inline tables
proc copump::limits::tables {path table {inline {}}} {
    if {![file readable $path]} {
        copump::fail "limits file $path cannot be read"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in

    set entries {}
    set inside 0
    set count 0
    foreach line $lines {
        incr count
        set line [string trim [regsub {^([^"#]*("[^"]*"[^"#]*)*)#.*$} $line {\1}]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?([a-z_]+)\]\]?$} $line]} {
            if {$inside} {
                lappend entries $entry
            }
            set inside [expr {$line eq "\[\[$table\]\]"}]
            set entry [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key text]} {
            copump::fail "$path line $count: '$line' is not a key = value line"
        }
        set text [string trim $text]
        if {[regexp {^\{(.*)\}$} $text -> inner]} {
            set items [dict create]
            foreach item [split $inner ,] {
                if {![regexp {^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$} $item -> name number]} {
                    copump::fail "$path line $count: $key entry '[string trim $item]' is not name = number"
                }
                dict set items $name [value $path $count $number]
            }
            dict set entry $key $items
        } elseif {$key in $inline} {
            copump::fail "$path line $count: $key is not an inline table"
        } elseif {[regexp {^\[(.*)\]$} $text -> inner]} {
            dict set entry $key [lmap item [split $inner ,] {value $path $count $item}]
        } else {
            dict set entry $key [value $path $count $text]
        }
    }
    if {$inside} {
        lappend entries $entry
    }
    return $entries
}

# the corners of a locked limits file: name, process, temp and the specification's conditions
proc copump::limits::corners {path} {
    set corners [tables $path corner params]
    if {[llength $corners] == 0} {
        copump::fail "limits file $path holds no corner"
    }
    foreach corner $corners {
        foreach key {name process temp params} {
            if {![dict exists $corner $key]} {
                copump::fail "limits file $path: a corner has no $key"
            }
        }
    }
    return $corners
}

namespace eval copump::limits {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc copump::limits::default_path {} {
    variable root
    return [file join $root signoff rectifier.limits.toml]
}

# a condition of the specification: signoff's SIGNOFF_ variable, else the corner's params in the limits file
proc copump::limits::condition {key {corner ""} {path ""}} {
    variable decimal
    global env
    set name SIGNOFF_[string toupper $key]
    if {[info exists env($name)]} {
        set text $env($name)
        if {![regexp $decimal $text]} {
            copump::fail "$name '$text' is not a plain decimal number"
        }
        return [expr {double($text)}]
    }
    if {$path eq ""} {
        set path [default_path]
    }
    set values {}
    foreach entry [corners $path] {
        if {$corner ne "" && [dict get $entry name] ne $corner} {
            continue
        }
        if {![dict exists $entry params $key]} {
            copump::fail "limits file $path: corner [dict get $entry name] has no $key in its params"
        }
        lappend values [dict get $entry params $key]
    }
    if {[llength $values] == 0} {
        copump::fail "limits file $path has no corner $corner"
    }
    if {[llength [lsort -unique -real $values]] > 1} {
        copump::fail "limits file $path: $key differs between corners, so a corner must be named"
    }
    return [lindex $values 0]
}

# the [[spec]] rows of a limits file, each a dict of its keys
proc copump::limits::specs {path} {
    return [tables $path spec]
}

# one key of a named spec row, which must be there
proc copump::limits::spec {path name key} {
    foreach row [specs $path] {
        if {[dict exists $row name] && [dict get $row name] eq $name} {
            if {![dict exists $row $key]} {
                copump::fail "limits file $path: spec $name has no $key"
            }
            return [dict get $row $key]
        }
    }
    copump::fail "limits file $path has no spec $name"
}
