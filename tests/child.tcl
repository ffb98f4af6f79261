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
