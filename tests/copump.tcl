source [file join [file dirname [file normalize [info script]]] child.tcl]
set copump_command [file join [file dirname [file dirname [file normalize [info script]]]] bin copump]

# runs bin/copump in a child tclsh; returns {exit status, stdout and stderr}
proc run_copump {args} {
    global copump_command
    set status [catch {exec tclsh $copump_command {*}$args < /dev/null 2>@1} output options]
    return [child_result copump $status $output $options]
}

# runs bin/copump with stdout and stderr apart; returns {exit status, stdout, stderr}
proc run_copump_apart {args} {
    global copump_command
    set errors [file tempfile error_path]
    close $errors
    set status [catch {exec tclsh $copump_command {*}$args < /dev/null 2> $error_path} output options]
    set in [open $error_path]
    set stderr [read $in]
    close $in
    file delete $error_path
    lassign [child_result copump $status $output $options] code stdout
    return [list $code $stdout [string trim $stderr]]
}
