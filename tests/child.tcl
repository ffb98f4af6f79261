# exit status and output of an exec caught with options; a program that did not run is an error
proc child_result {program status output options} {
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "$program did not run: $output"
    }
    return [list [lindex $code 2] [regsub {\n?child process exited abnormally$} $output ""]]
}

# long children start side by side at the top of a file, and each test waits for its own;
# stderr goes to a file, so only stdout is read back
proc child_start {name errors args} {
    global child_runs
    dict set child_runs $name [list [open |[list {*}$args < /dev/null 2> $errors] r] $errors]
}

# {exit status, stdout, stderr} of a child started by child_start
proc child_finish {name} {
    global child_runs
    lassign [dict get $child_runs $name] channel errors
    dict unset child_runs $name
    set output [string trimright [read $channel] \n]
    set status [catch {close $channel} message options]
    if {$status} {
        set output [string cat $output \n $message]
    } else {
        set options {}
    }
    set in [open $errors]
    set stderr [string trim [read $in]]
    close $in
    lassign [child_result $name $status $output $options] code stdout
    return [list $code $stdout $stderr]
}

# name = value lines of bench/point.tcl, each with an optional unit, as a dict; a line with an
# equals sign that does not parse is an error
proc point_figures {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[string first = $line] < 0} {
            continue
        }
        if {![regexp {^([a-z0-9_]+) = (\S+)(?: (?:V|W|F|Hz|ohm|dBm|%))?$} $line -> name value]} {
            error "unparsed line '$line'"
        }
        dict set values $name $value
    }
    return $values
}
