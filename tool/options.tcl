namespace eval copump::options {
    variable kinds {number integer choice file string flag}
    variable keys {name kind required default min max choices unit help}
    variable number_pattern {^[+-]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$}
    variable integer_pattern {^[+-]?(0|[1-9][0-9]*)$}
}

proc copump::options::usage {message} {
    error $message {} {COPUMP USAGE}
}

# checks a spec written by a subcommand; a fault here is a bug, not a usage error
proc copump::options::check {spec} {
    variable kinds
    variable keys
    set names {}
    foreach entry $spec {
        if {[catch {dict size $entry}] || ![dict exists $entry name]} {
            error "option spec without a name: $entry"
        }
        set name [dict get $entry name]
        if {![regexp {^-[A-Za-z][A-Za-z0-9_-]*$} $name] || $name eq "-h"} {
            error "option spec $name: not a usable option name"
        }
        if {$name in $names} {
            error "option spec $name: defined twice"
        }
        lappend names $name
        foreach key [dict keys $entry] {
            if {$key ni $keys} {
                error "option spec $name: unknown key $key, expected one of $keys"
            }
        }
        foreach key {kind help} {
            if {![dict exists $entry $key]} {
                error "option spec $name: no $key"
            }
        }
        set kind [dict get $entry kind]
        if {$kind ni $kinds} {
            error "option spec $name: kind $kind, expected one of $kinds"
        }
        if {[dict exists $entry required] && [dict get $entry required] ni {0 1}} {
            error "option spec $name: required must be 0 or 1"
        }
        if {[dict exists $entry required] && [dict get $entry required]
                && [dict exists $entry default]} {
            error "option spec $name: required and default together"
        }
        foreach key {min max} {
            if {![dict exists $entry $key]} {
                continue
            }
            if {$kind ni {number integer}} {
                error "option spec $name: $key on a $kind option"
            }
            if {![string is double -strict [dict get $entry $key]]} {
                error "option spec $name: $key is not a number"
            }
        }
        if {[dict exists $entry min] && [dict exists $entry max]
                && [dict get $entry min] > [dict get $entry max]} {
            error "option spec $name: min above max"
        }
        if {($kind eq "choice") != [dict exists $entry choices]} {
            error "option spec $name: choices belong to choice options only, and every choice option needs them"
        }
        if {$kind eq "choice" && [llength [dict get $entry choices]] == 0} {
            error "option spec $name: no choices"
        }
        if {$kind eq "flag" && ([dict exists $entry default]
                || ([dict exists $entry required] && [dict get $entry required]))} {
            error "option spec $name: a flag takes neither a default nor required"
        }
        if {[dict exists $entry default]
                && [catch {value $entry [dict get $entry default]} message]} {
            error "option spec $name: default refused: $message"
        }
    }
    return $names
}

proc copump::options::limits {entry} {
    set unit [expr {[dict exists $entry unit] ? " [dict get $entry unit]" : ""}]
    set low [dict exists $entry min]
    set high [dict exists $entry max]
    if {$low && $high} {
        return [format "from %g to %g%s" [dict get $entry min] [dict get $entry max] $unit]
    } elseif {$low} {
        return [format "at least %g%s" [dict get $entry min] $unit]
    } elseif {$high} {
        return [format "at most %g%s" [dict get $entry max] $unit]
    }
    return ""
}

# converts and checks one value; raises a usage error naming the option and the text
proc copump::options::value {entry text} {
    variable number_pattern
    variable integer_pattern
    set name [dict get $entry name]
    if {$text eq ""} {
        usage "$name: empty value"
    }
    switch -- [dict get $entry kind] {
        number {
            # match the pattern before expr, which reads 010 as octal and 0x10 as hex
            if {![regexp $number_pattern $text]} {
                usage "$name $text: not a plain decimal number"
            }
            set number [expr {double($text)}]
            if {abs($number) > 1.7976931348623157e308} {
                usage "$name $text: not a finite number"
            }
        }
        integer {
            if {![regexp $integer_pattern $text]} {
                usage "$name $text: not a plain decimal integer"
            }
            set number [expr {$text + 0}]
        }
        choice {
            set choices [dict get $entry choices]
            if {$text ni $choices} {
                usage "$name $text: must be one of [join $choices]"
            }
            return $text
        }
        default {
            return $text
        }
    }
    if {([dict exists $entry min] && $number < [dict get $entry min])
            || ([dict exists $entry max] && $number > [dict get $entry max])} {
        usage "$name $text: must be [limits $entry]"
    }
    return $number
}

proc copump::options::parse {spec argv} {
    set names [check $spec]
    set entries [dict create]
    foreach entry $spec {
        dict set entries [dict get $entry name] $entry
    }

    # given options
    set result [dict create]
    set count [llength $argv]
    for {set i 0} {$i < $count} {incr i} {
        set word [lindex $argv $i]
        if {$word in {-h --help}} {
            error help {} {COPUMP HELP}
        }
        if {![dict exists $entries $word]} {
            if {[string match -* $word]} {
                usage "$word: unknown option, expected one of [join $names]"
            }
            usage "$word: not an option, expected one of [join $names]"
        }
        set entry [dict get $entries $word]
        set key [string range $word 1 end]
        if {[dict exists $result $key]} {
            usage "$word: given twice"
        }
        if {[dict get $entry kind] eq "flag"} {
            dict set result $key 1
            continue
        }

        # an option name in the value place means the value was left out
        incr i
        set text [lindex $argv $i]
        if {$i >= $count || [dict exists $entries $text] || $text in {-h --help}} {
            usage "$word: missing value"
        }
        dict set result $key [value $entry $text]
    }

    # options not given
    foreach entry $spec {
        set name [dict get $entry name]
        set key [string range $name 1 end]
        if {[dict exists $result $key]} {
            continue
        }
        if {[dict get $entry kind] eq "flag"} {
            dict set result $key 0
        } elseif {[dict exists $entry required] && [dict get $entry required]} {
            usage "$name: required"
        } elseif {[dict exists $entry default]} {
            dict set result $key [value $entry [dict get $entry default]]
        }
    }
    return $result
}

# for a range that depends on another option, such as a device's model range
proc copump::options::range {name value min max {unit ""}} {
    if {$value >= $min && $value <= $max} {
        return
    }
    set name -[string trimleft $name -]
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    usage [format "%s %g: must be from %g to %g%s" $name $value $min $max $unit]
}
