namespace eval copump::device {
    # model ranges are per instance, from the bins of the kit's continuous models
    variable table {
        sky130_fd_pr__nfet_01v8_lvt {
            short nfet_01v8_lvt rating 1.8 breakdown 11.9
            wmin 0.42e-6 wmax 1.01e-3 lmin 0.15e-6 lmax 20.2e-6
        }
        sky130_fd_pr__nfet_03v3_nvt {
            short nfet_03v3_nvt rating 3.3 breakdown 12.69
            wmin 0.42e-6 wmax 1.01e-4 lmin 0.5e-6 lmax 0.908e-6
        }
    }
}

proc copump::device::names {} {
    variable table
    return [dict keys $table]
}

# full kit name, from the full or the short name
proc copump::device::lookup {name} {
    variable table
    if {[dict exists $table $name]} {
        return $name
    }
    dict for {full facts} $table {
        if {[dict get $facts short] eq $name} {
            return $full
        }
    }
    set known {}
    dict for {full facts} $table {
        lappend known [dict get $facts short]
    }
    error "-device $name: not a kit device that copump models; expected one of [join $known {, }]" {} {COPUMP USAGE}
}

proc copump::device::get {name key} {
    variable table
    return [dict get $table [lookup $name] $key]
}

proc copump::device::short {name} {
    return [get $name short]
}
