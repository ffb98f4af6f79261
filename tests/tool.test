package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests copump.tcl]
lappend auto_path [file join $root tool]
package require copump
set scratch [file join $root build tests tool]
file mkdir $scratch

# scratch subcommand
set scratch_spec {
    {name -w kind number min 0.42 max 100 unit um default 10 help {gate width}}
    {name -temp kind number min -40 max 125 unit C default 27 help temperature}
    {name -process kind choice choices {tt ss ff sf fs} default tt help {process corner}}
    {name -n kind integer min 2 max 64 help {devices in the chain}}
    {name -x kind number help {any number}}
    {name -out kind file required 1 help {result file}}
    {name -label kind string help {run label}}
    {name -json kind flag help {write json}}
}
set real_commands [lsort [dict keys $copump::commands]]

proc scratch_command {options} {
    set ::scratch_options $options
    switch -- [dict get $options out] {
        fail {
            copump::fail "cannot write fail"
        }
        range {
            copump::options::range w [dict get $options w] 1 2 um
        }
        bug {
            return $undefined
        }
    }
}
copump::register scratch {checks options} $scratch_spec scratch_command

proc scratch_parse {args} {
    return [copump::options::parse $::scratch_spec $args]
}

# returns {error code, message} of a refused parse, or {accepted, parsed dict}
proc scratch_refusal {args} {
    if {[catch {copump::options::parse $::scratch_spec $args} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list accepted $message]
}

# command line

test tool-1.1 {bare copump prints the usage and exits 2} -body {
    lassign [run_copump] status output
    list $status [string match "usage: copump SUBCOMMAND*" $output]
} -result {2 1}

test tool-1.2 {every help form prints the subcommand table and exits 0} -body {
    set result {}
    foreach form {--help -h help {help help}} {
        lassign [run_copump {*}$form] status output
        if {$status != 0 || ![regexp {\nsubcommand +does\n-+ +-+\nhelp +lists the subcommands} $output]} {
            lappend result $form $status $output
        }
    }
    set result
} -result {}

test tool-1.3 {an unknown subcommand is a usage error} -body {
    run_copump nosuch -w 1
} -match glob -result {2 {copump nosuch: unknown subcommand, expected one of help*}}

test tool-1.4 {help for an unknown subcommand is a usage error} -body {
    run_copump help nosuch
} -match glob -result {2 {copump nosuch: unknown subcommand, expected one of help*}}

test tool-1.5 {help with two names is a usage error} -body {
    run_copump help a b
} -result {2 {copump help: expected at most one subcommand name}}

test tool-1.6 {help goes to stdout and errors to stderr} -body {
    set help [exec tclsh $copump_command help 2>/dev/null]
    catch {exec tclsh $copump_command nosuch 2>/dev/null} error
    list [string match "usage: copump*" $help] $error
} -result {1 {child process exited abnormally}}

test tool-1.7 {the script runs from another directory and through a symlink} -setup {
    set link [file join $scratch copump]
    file delete $link
    file link -symbolic $link $copump_command
    set saved [pwd]
    cd /
} -body {
    list [string match "usage: copump*" [exec $copump_command help]] \
        [string match "usage: copump*" [exec $link help]]
} -cleanup {
    cd $saved
} -result {1 1}

test tool-1.8 {every registered subcommand prints its options} -body {
    set result {}
    foreach name $real_commands {
        lassign [run_copump $name --help] status output
        if {$status != 0 || ![string match "usage: copump $name OPTIONS*option*value*" $output]} {
            lappend result $name $status $output
        }
    }
    set result
} -result {}

# numbers

test tool-2.1 {plain decimal numbers are accepted as doubles} -body {
    set result {}
    foreach {form value} {
        1e6 1000000.0  0.15e-6 1.5e-7  -40 -40.0  27 27.0  0 0.0  2.5 2.5
        +3 3.0  1E3 1000.0  -0 0.0  0.5e+2 50.0
    } {
        set parsed [scratch_refusal -out o -x $form]
        if {$parsed ne [list accepted [dict create out o x $value w 10.0 temp 27.0 process tt json 0]]} {
            lappend result $form $parsed
        }
    }
    set result
} -result {}

test tool-2.2 {other number forms are refused} -body {
    set result {}
    foreach form {010 0x10 nan NaN inf Inf 1e .5 1. 1,5 +-1 1e1.5 { 1} {1 } 1_000 0b11 00} {
        set parsed [scratch_refusal -out o -x $form]
        if {$parsed ne [list {COPUMP USAGE} "-x $form: not a plain decimal number"]} {
            lappend result $form $parsed
        }
    }
    set result
} -result {}

test tool-2.3 {an empty number is refused} -body {
    scratch_refusal -out o -x ""
} -result {{COPUMP USAGE} {-x: empty value}}

test tool-2.4 {a number beyond double range is refused} -body {
    list [scratch_refusal -out o -x 1e999] [scratch_refusal -out o -x -1e999]
} -result {{{COPUMP USAGE} {-x 1e999: not a finite number}} {{COPUMP USAGE} {-x -1e999: not a finite number}}}

test tool-2.5 {a number that underflows reads as zero} -body {
    dict get [scratch_parse -out o -x 1e-999] x
} -result 0.0

test tool-2.6 {plain decimal integers are accepted as integers} -body {
    set result {}
    foreach {form value} {2 2  64 64  +7 7  10 10} {
        set parsed [scratch_refusal -out o -n $form]
        if {$parsed ne [list accepted [dict create out o n $value w 10.0 temp 27.0 process tt json 0]]} {
            lappend result $form $parsed
        }
    }
    set result
} -result {}

test tool-2.7 {other integer forms are refused} -body {
    set result {}
    foreach form {010 0x10 2.0 1e1 nan +-2 3. .3 { 3}} {
        set parsed [scratch_refusal -out o -n $form]
        if {$parsed ne [list {COPUMP USAGE} "-n $form: not a plain decimal integer"]} {
            lappend result $form $parsed
        }
    }
    set result
} -result {}

# ranges

test tool-3.1 {a number just outside its range is refused} -body {
    list [scratch_refusal -out o -temp -40.001] [scratch_refusal -out o -temp 125.001] \
        [scratch_refusal -out o -w 0.4199]
} -result {{{COPUMP USAGE} {-temp -40.001: must be from -40 to 125 C}} {{COPUMP USAGE} {-temp 125.001: must be from -40 to 125 C}} {{COPUMP USAGE} {-w 0.4199: must be from 0.42 to 100 um}}}

test tool-3.2 {a number at either end of its range is accepted} -body {
    list [dict get [scratch_parse -out o -temp -40] temp] [dict get [scratch_parse -out o -temp 125] temp] \
        [dict get [scratch_parse -out o -w 0.42] w] [dict get [scratch_parse -out o -w 100] w] \
        [dict get [scratch_parse -out o -temp -4e1] temp]
} -result {-40.0 125.0 0.42 100.0 -40.0}

test tool-3.3 {an integer just outside its range is refused} -body {
    list [scratch_refusal -out o -n 1] [scratch_refusal -out o -n 65]
} -result {{{COPUMP USAGE} {-n 1: must be from 2 to 64}} {{COPUMP USAGE} {-n 65: must be from 2 to 64}}}

test tool-3.4 {an integer at either end of its range is accepted} -body {
    list [dict get [scratch_parse -out o -n 2] n] [dict get [scratch_parse -out o -n 64] n]
} -result {2 64}

test tool-3.5 {a one-sided range names its bound} -body {
    set one_sided {
        {name -v kind number min 0 unit V help supply}
        {name -k kind integer max 9 help count}
    }
    list [catch {copump::options::parse $one_sided {-v -0.1}} message] $message \
        [catch {copump::options::parse $one_sided {-k 10}} message] $message \
        [copump::options::parse $one_sided {-v 0 -k -5}]
} -result {1 {-v -0.1: must be at least 0 V} 1 {-k 10: must be at most 9} {v 0.0 k -5}}

test tool-3.6 {a range set by another option is checked} -body {
    list [copump::options::range -w 1.5 1 2 um] \
        [catch {copump::options::range w 3 1 2 um} message options] $message \
        [dict get $options -errorcode] \
        [catch {copump::options::range -l 0.1e-6 0.15e-6 8e-6} message] $message
} -result {{} 1 {-w 3: must be from 1 to 2 um} {COPUMP USAGE} 1 {-l 1e-07: must be from 1.5e-07 to 8e-06}}

# option list

test tool-4.1 {a value missing at the end is refused} -body {
    scratch_refusal -out o -w
} -result {{COPUMP USAGE} {-w: missing value}}

test tool-4.2 {an option in place of a value is a missing value} -body {
    scratch_refusal -w -out o
} -result {{COPUMP USAGE} {-w: missing value}}

test tool-4.3 {a missing required option is refused} -body {
    scratch_refusal -w 5
} -result {{COPUMP USAGE} {-out: required}}

test tool-4.4 {an unknown option is refused with the known ones} -body {
    scratch_refusal -out o -foo 1
} -result {{COPUMP USAGE} {-foo: unknown option, expected one of -w -temp -process -n -x -out -label -json}}

test tool-4.5 {a bare word is refused} -body {
    scratch_refusal -out o extra
} -result {{COPUMP USAGE} {extra: not an option, expected one of -w -temp -process -n -x -out -label -json}}

test tool-4.6 {an option given twice is refused} -body {
    list [scratch_refusal -out o -w 1 -w 1] [scratch_refusal -out o -json -json]
} -result {{{COPUMP USAGE} {-w: given twice}} {{COPUMP USAGE} {-json: given twice}}}

test tool-4.7 {a flag yields 1 when given and 0 otherwise} -body {
    list [dict get [scratch_parse -json -out o] json] [dict get [scratch_parse -out o] json]
} -result {1 0}

test tool-4.8 {a choice outside its list is refused} -body {
    list [scratch_refusal -out o -process xx] [scratch_refusal -out o -process TT]
} -result {{{COPUMP USAGE} {-process xx: must be one of tt ss ff sf fs}} {{COPUMP USAGE} {-process TT: must be one of tt ss ff sf fs}}}

test tool-4.9 {defaults fill options not given and others stay absent} -body {
    scratch_parse -out o -process ss
} -result {out o process ss w 10.0 temp 27.0 json 0}

test tool-4.10 {files and strings are returned as given} -body {
    scratch_parse -out {a dir/missing file.json} -label {tt run} -w 1
} -result {out {a dir/missing file.json} label {tt run} w 1.0 temp 27.0 process tt json 0}

test tool-4.11 {an empty string is refused} -body {
    list [scratch_refusal -out o -label ""] [scratch_refusal -out ""]
} -result {{{COPUMP USAGE} {-label: empty value}} {{COPUMP USAGE} {-out: empty value}}}

test tool-4.12 {help among the options is its own error code} -body {
    list [scratch_refusal -out o --help] [scratch_refusal -h]
} -result {{{COPUMP HELP} help} {{COPUMP HELP} help}}

test tool-4.13 {a faulty spec is an internal error, not a usage error} -body {
    set result {}
    foreach entry {
        {name -a kind number defualt 1 help a}
        {name -a kind choice help a}
        {name -a kind string min 1 help a}
        {name -a kind number min 2 max 1 help a}
        {name -a kind number max 5 default 6 help a}
        {name -a kind flag default 1 help a}
        {name -a kind number required 1 default 1 help a}
        {name -a kind real help a}
        {name -h kind flag help a}
        {name a kind flag help a}
        {name -a kind flag}
    } {
        if {![catch {copump::options::parse [list $entry] {}} message options]} {
            lappend result $entry accepted
        } elseif {[dict get $options -errorcode] ne "NONE"} {
            lappend result $entry [dict get $options -errorcode]
        }
    }
    set result
} -result {}

# dispatch in process

test tool-5.1 {a subcommand gets the parsed options} -body {
    list [copump::main {scratch -out o -n 8}] $scratch_options
} -result {0 {out o n 8 w 10.0 temp 27.0 process tt json 0}}

test tool-5.2 {a usage error exits 2 with one line} -body {
    copump::main {scratch -out o -w 0x10}
} -errorOutput "copump scratch: -w 0x10: not a plain decimal number\n" -result 2

test tool-5.3 {a subcommand failure exits 1} -body {
    copump::main {scratch -out fail}
} -errorOutput "copump scratch: cannot write fail\n" -result 1

test tool-5.4 {a range error raised by a subcommand exits 2} -body {
    copump::main {scratch -out range}
} -errorOutput "copump scratch: -w 10: must be from 1 to 2 um\n" -result 2

test tool-5.5 {a tcl error in a subcommand is an internal error} -body {
    copump::main {scratch -out bug}
} -match glob -errorOutput "copump scratch: internal error: can't read \"undefined\": no such variable\n*" -result 1

test tool-5.6 {subcommand help lists every option} -body {
    copump::main {scratch -w 1 --help}
} -output {usage: copump scratch OPTIONS

checks options

option    value    unit  range                default   meaning
--------  -------  ----  -------------------  --------  --------------------
-w        number   um    from 0.42 to 100 um  10        gate width
-temp     number   C     from -40 to 125 C    27        temperature
-process  choice         tt ss ff sf fs       tt        process corner
-n        integer        from 2 to 64                   devices in the chain
-x        number                                        any number
-out      file                                required  result file
-label    string                                        run label
-json     flag                                          write json
} -result 0

test tool-5.7 {help with a subcommand name prints its usage} -body {
    copump::main {help scratch}
} -match glob -output "usage: copump scratch OPTIONS\n*" -result 0

test tool-5.8 {the subcommand table lists registered subcommands} -body {
    copump::main {help}
} -match regexp -output {\nscratch +checks options\n} -result 0

test tool-5.9 {a subcommand name is registered once} -body {
    list [catch {copump::register scratch again $scratch_spec scratch_command} message] $message \
        [catch {copump::register help again $scratch_spec scratch_command} message] $message
} -result {1 {cannot register subcommand scratch: registered twice} 1 {cannot register subcommand help: not a usable name}}

# reports

test tool-6.1 {json writes a nested object in the order of its type} -body {
    copump::report::json {
        pce 0.3125 vout {1 2.5 1e-7} corner tt
        curve {{0 0.5} {1 0.75}} match {l 1.2e-08 c 3e-12 name lsection}
    } {object {
        corner string vout numbers pce number curve table
        match {object {name string l number c number}}
    }}
} -result {{
    "corner" : "tt",
    "vout"   : [1,2.5,1e-7],
    "pce"    : 0.3125,
    "curve"  : [[0,0.5],[1,0.75]],
    "match"  : {
        "name" : "lsection",
        "l"    : 1.2e-8,
        "c"    : 3e-12
    }
}}

test tool-6.2 {json writes numbers in canonical form} -body {
    list [copump::report::json 1e6 number] [copump::report::json 42 number] \
        [copump::report::json {a b} strings] [copump::report::json {} numbers] \
        [copump::report::json "say \"hi\"" string]
} -result {1000000.0 42 {["a","b"]} {[]} {"say \"hi\""}}

test tool-6.3 {json refuses nan and infinity} -body {
    list [catch {copump::report::json {pce NaN} {object {pce number}}} message] $message \
        [catch {copump::report::json {1 Inf} numbers} message] $message \
        [catch {copump::report::json {{1 2} {3 -Inf}} table} message] $message \
        [catch {copump::report::json abc number} message] $message
} -result {1 {json.pce: not a finite number: NaN} 1 {json.1: not a finite number: Inf} 1 {json.1.1: not a finite number: -Inf} 1 {json: not a number: abc}}

test tool-6.4 {json refuses a missing key and a key outside the type} -body {
    list [catch {copump::report::json {a 1} {object {a number b {object {c number}}}}} message] $message \
        [catch {copump::report::json {a 1 b {c 2 d 3}} {object {a number b {object {c number}}}}} message] $message \
        [catch {copump::report::json {a 1} {array number}} message] $message
} -result {1 {json: missing key b} 1 {json.b: key d is not in the type, expected c} 1 {json: unknown type array number}}

test tool-6.7 {json writes a list of one type and names a bad item by its index} -body {
    json::write indented 0
    list [copump::report::write {{a 1} {a 2.5}} {list {object {a number}}} ""] \
        [catch {copump::report::json {{a 1} {a x}} {list {object {a number}}}} message] $message
} -result {{[{"a":1},{"a":2.5}]} 1 {json.1.a: not a number: x}}

test tool-6.5 {table aligns text left and numbers right} -body {
    copump::report::table {corner vout pce note} {
        {tt 1.25 0.31 nominal}
        {ss 0.9 -0.2}
        {ffff 12 1e-3 {}}
    }
} -result {corner  vout   pce  note
------  ----  ----  -------
tt      1.25  0.31  nominal
ss       0.9  -0.2
ffff      12  1e-3}

test tool-6.6 {table refuses a row longer than its headings} -body {
    copump::report::table {a b} {{1 2 3}}
} -returnCodes error -result {table row has 3 cells for 2 headings: 1 2 3}

test tool-6.7 {table with no rows prints its headings} -body {
    copump::report::table {corner vout} {}
} -result "corner  vout\n------  ----"

# later test files share this interpreter
dict unset copump::commands scratch

cleanupTests
