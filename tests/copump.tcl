set copump_command [file join [file dirname [file dirname [file normalize [info script]]]] bin copump]

# runs bin/copump in a child tclsh; returns {exit status, stdout and stderr}
proc run_copump {args} {
    global copump_command
    set status [catch {exec tclsh $copump_command {*}$args < /dev/null 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "copump did not run: $output"
    }
    return [list [lindex $code 2] [regsub {\n?child process exited abnormally$} $output ""]]
}
