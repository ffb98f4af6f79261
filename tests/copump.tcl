source [file join [file dirname [file normalize [info script]]] child.tcl]
set copump_command [file join [file dirname [file dirname [file normalize [info script]]]] bin copump]

# runs bin/copump in a child tclsh; returns {exit status, stdout and stderr}
proc run_copump {args} {
    global copump_command
    set status [catch {exec tclsh $copump_command {*}$args < /dev/null 2>@1} output options]
    return [child_result copump $status $output $options]
}
