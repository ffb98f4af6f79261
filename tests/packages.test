package require tcltest 2
namespace import tcltest::*

namespace eval packages_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root bin packages]
    variable scratch [file join $root build tests packages]
    variable env_command [lindex [auto_execok env] 0]
    variable sh_command [lindex [auto_execok sh] 0]
    variable frontend DEBIAN_FRONTEND=noninteractive

    # fake commands, each a body for /bin/sh
    variable fakes {
        dpkg-query {
            for package; do :; done
            case " $STUB_MISSING " in
                *" $package "*) echo "dpkg-query: no packages found matching $package" >&2; exit 1 ;;
            esac
            printf 'install ok installed'
        }
        apt-get {
            echo "DEBIAN_FRONTEND=${DEBIAN_FRONTEND:-} apt-get $*" >> "$STUB_LOG"
            if [ "$1" = install ] && [ -n "$STUB_APT_FAILS" ]; then
                echo "E: Unable to locate package $4" >&2
                exit 100
            fi
        }
        sudo {
            echo "sudo $*" >> "$STUB_LOG"
            exec "$@"
        }
        id {
            echo "$STUB_UID"
        }
        tclsh {}
        magic {}
        netgen {}
        klayout {}
        ngspice {}
        signoff {}
    }
}
source [file join $packages_test::root tests child.tcl]

# a folder of fake commands, leaving out the omitted ones
proc packages_test::stub {name {omit {}}} {
    variable scratch
    variable fakes
    variable env_command
    variable sh_command
    set folder [file join $scratch $name]
    file mkdir [file join $folder bin]
    dict for {command body} $fakes {
        if {$command in $omit} {
            continue
        }
        set path [file join $folder bin $command]
        set out [open $path w]
        puts $out "#!/bin/sh\n[string trim $body]"
        close $out
        file attributes $path -permissions 0755
    }
    file link -symbolic [file join $folder bin env] $env_command
    file link -symbolic [file join $folder bin sh] $sh_command
    return $folder
}

# runs bin/packages on a stub folder in a bare environment; returns {exit status, output, apt-get and sudo calls}
proc packages_test::run {folder args} {
    variable scratch
    variable script
    variable env_command
    variable sh_command
    set log [file join $folder calls]
    file delete $log
    set settings [dict merge [dict create PATH [file join $folder bin] PDK_ROOT [file join $scratch pdk] \
        STUB_MISSING "" STUB_UID 0 STUB_APT_FAILS "" STUB_LOG $log] $args]
    set assignments [lmap {name value} $settings {string cat $name = $value}]
    set status [catch {exec $env_command -i {*}$assignments $sh_command $script < /dev/null 2>@1} output options]
    lassign [child_result packages $status $output $options] code output
    set calls {}
    if {[file exists $log]} {
        set in [open $log]
        set calls [split [string trim [read $in]] \n]
        close $in
    }
    return [list $code $output $calls]
}

file delete -force $packages_test::scratch
file mkdir [file join $packages_test::scratch pdk sky130A] [file join $packages_test::scratch bare]
set packages_test::full [packages_test::stub full]
set packages_test::no_magic [packages_test::stub no_magic magic]
set packages_test::no_sudo [packages_test::stub no_sudo sudo]
set packages_test::no_tclsh [packages_test::stub no_tclsh tclsh]

# debian packages

test packages-1.1 {with nothing missing the check is silent and apt-get is not called} -body {
    packages_test::run $packages_test::full
} -result {0 {} {}}

test packages-1.2 {one missing package is installed alone} -body {
    packages_test::run $packages_test::full STUB_MISSING tcllib
} -result [list 0 {packages: installing tcllib} [list \
    "$packages_test::frontend apt-get update -qq" \
    "$packages_test::frontend apt-get install -y -qq tcllib"]]

test packages-1.3 {two missing packages go into one apt-get install} -body {
    packages_test::run $packages_test::full STUB_MISSING {python3-pytest tcl}
} -result [list 0 {packages: installing tcl python3-pytest} [list \
    "$packages_test::frontend apt-get update -qq" \
    "$packages_test::frontend apt-get install -y -qq tcl python3-pytest"]]

test packages-1.4 {a user who is not root installs through sudo} -body {
    packages_test::run $packages_test::full STUB_MISSING python3-numpy STUB_UID 1000
} -result [list 0 {packages: installing python3-numpy} [list \
    "sudo env $packages_test::frontend apt-get update -qq" \
    "$packages_test::frontend apt-get update -qq" \
    "sudo env $packages_test::frontend apt-get install -y -qq python3-numpy" \
    "$packages_test::frontend apt-get install -y -qq python3-numpy"]]

test packages-1.5 {a user who is not root and has no sudo is told the command} -body {
    packages_test::run $packages_test::no_sudo STUB_MISSING python3-mpmath STUB_UID 1000
} -result {1 {packages: cannot install python3-mpmath without root or sudo. As root, run: apt-get update && apt-get install -y python3-mpmath} {}}

test packages-1.6 {a failing apt-get fails naming the package and the command} -body {
    lassign [packages_test::run $packages_test::full STUB_MISSING tcllib STUB_APT_FAILS 1] status output calls
    list $status [lindex [split $output \n] end] [llength $calls]
} -result {1 {packages: could not install tcllib. As root, run: apt-get update && apt-get install -y tcllib} 2}

# tools of the machine

test packages-2.1 {without magic on PATH the check fails naming magic} -body {
    packages_test::run $packages_test::no_magic
} -result {1 {packages: magic is not on PATH. It comes with the machine, and make does not install it} {}}

test packages-2.2 {a PDK_ROOT without sky130A fails naming the folder} -body {
    packages_test::run $packages_test::full PDK_ROOT [file join $packages_test::scratch bare]
} -result [list 1 "packages: no sky130A under PDK_ROOT ([file join $packages_test::scratch bare]). The SKY130 kit comes with the machine, and PDK_ROOT must point at a folder holding sky130A" {}]

test packages-2.3 {an unset PDK_ROOT fails} -body {
    packages_test::run $packages_test::full PDK_ROOT ""
} -result {1 {packages: no sky130A under PDK_ROOT (not set). The SKY130 kit comes with the machine, and PDK_ROOT must point at a folder holding sky130A} {}}

test packages-2.4 {without tclsh on PATH the check fails naming tclsh} -body {
    packages_test::run $packages_test::no_tclsh
} -result {1 {packages: tclsh is not on PATH although the Debian package tcl is installed} {}}

test packages-2.5 {a missing tool is reported after the packages are installed} -body {
    packages_test::run $packages_test::no_magic STUB_MISSING tcl
} -result [list 1 "packages: installing tcl\npackages: magic is not on PATH. It comes with the machine, and make does not install it" [list \
    "$packages_test::frontend apt-get update -qq" \
    "$packages_test::frontend apt-get install -y -qq tcl"]]

cleanupTests
