namespace eval copump::report {}

# columns of numbers are right aligned, others left aligned
proc copump::report::table {headings rows} {
    set columns [llength $headings]
    set widths {}
    set numeric {}
    foreach heading $headings {
        lappend widths [string length $heading]
        lappend numeric 1
    }
    foreach row $rows {
        if {[llength $row] > $columns} {
            error "table row has [llength $row] cells for $columns headings: $row"
        }
        for {set c 0} {$c < [llength $row]} {incr c} {
            set cell [lindex $row $c]
            if {[string length $cell] > [lindex $widths $c]} {
                lset widths $c [string length $cell]
            }
            if {$cell ne "" && ![string is double -strict $cell]} {
                lset numeric $c 0
            }
        }
    }
    if {[llength $rows] == 0} {
        set numeric [lrepeat $columns 0]
    }

    set rule {}
    foreach width $widths {
        lappend rule [string repeat - $width]
    }
    set lines {}
    foreach row [list $headings $rule {*}$rows] {
        set cells {}
        for {set c 0} {$c < $columns} {incr c} {
            set width [lindex $widths $c]
            if {[lindex $numeric $c]} {
                lappend cells [format %*s $width [lindex $row $c]]
            } else {
                lappend cells [format %-*s $width [lindex $row $c]]
            }
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    return [join $lines \n]
}

proc copump::report::number {value where} {
    if {![string is double -strict $value]} {
        error "json$where: not a number: $value"
    }
    if {[string is entier -strict $value]} {
        return [expr {$value + 0}]
    }
    if {[catch {expr {double($value)}} number] || abs($number) > 1.7976931348623157e308} {
        error "json$where: not a finite number: $value"
    }
    return $number
}

proc copump::report::write {value type where} {
    switch -- $type {
        number {
            return [number $value $where]
        }
        string {
            return [json::write string $value]
        }
        numbers {
            set items {}
            set i 0
            foreach item $value {
                lappend items [number $item $where.$i]
                incr i
            }
            return [json::write array {*}$items]
        }
        strings {
            set items {}
            foreach item $value {
                lappend items [json::write string $item]
            }
            return [json::write array {*}$items]
        }
        table {
            set rows {}
            set i 0
            foreach row $value {
                lappend rows [write $row numbers $where.$i]
                incr i
            }
            return [json::write array {*}$rows]
        }
    }
    if {![catch {dict size $type}] && [dict size $type] == 1 && [dict exists $type list]} {
        set items {}
        set i 0
        foreach item $value {
            lappend items [write $item [dict get $type list] $where.$i]
            incr i
        }
        return [json::write array {*}$items]
    }
    if {[catch {dict size $type}] || [dict size $type] != 1 || ![dict exists $type object]} {
        error "json$where: unknown type $type"
    }
    set fields [dict get $type object]
    if {[catch {dict size $value}]} {
        error "json$where: not a dict: $value"
    }
    foreach key [dict keys $value] {
        if {![dict exists $fields $key]} {
            error "json$where: key $key is not in the type, expected [join [dict keys $fields]]"
        }
    }
    set members {}
    dict for {key field} $fields {
        if {![dict exists $value $key]} {
            error "json$where: missing key $key"
        }
        lappend members $key [write [dict get $value $key] $field $where.$key]
    }
    return [json::write object {*}$members]
}

# errors name the path to the bad value, such as json.corners.0
proc copump::report::json {value type} {
    json::write indented 1
    return [write $value $type ""]
}
