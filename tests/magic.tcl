source [file join [file dirname [file normalize [info script]]] child.tcl]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# runs a project magic script from the root with extra environment; returns {exit status, output}
proc run_magic {script settings} {
    global env magicrc
    lappend settings MAGIC_SCRIPT $script
    set saved {}
    foreach {name value} $settings {
        if {[info exists env($name)]} {
            lappend saved $name $env($name)
        }
        set env($name) $value
    }
    set status [catch {
        exec -ignorestderr magic -dnull -noconsole -rcfile $magicrc layout/batch.tcl < /dev/null 2>@1
    } output options]
    foreach {name value} $settings {
        unset env($name)
    }
    foreach {name value} $saved {
        set env($name) $value
    }
    return [child_result magic $status $output $options]
}
