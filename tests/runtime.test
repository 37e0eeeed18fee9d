package require tcltest 2.5
namespace import -force ::tcltest::*

set script [file join $root benches runtime.tcl]

# exit code and first line of the output of one run
proc runtime {args} {
    set code [catch {exec tclsh $::script {*}$args 2>@1} output options]
    set first [lindex [split $output \n] 0]
    if {$code} {
        return "[lindex [dict get $options -errorcode] 2] $first"
    }
    return "0 $first"
}

test runtime-cell {a cell without a stimulus is refused with the usage} -body {
    runtime nokit [file join $root cells comparator.spice] tt 10
} -match glob -result {2 usage: runtime.tcl comparator|bootstrap_switch|cdac NETLIST CORNER*}

test runtime-events {a single event is refused with the usage} -body {
    runtime comparator [file join $root cells comparator.spice] tt 1
} -match glob -result {2 usage:*}

test runtime-netlist {a netlist that is not there fails} -body {
    runtime bootstrap_switch [file join [temporaryDirectory] absent.spice] tt 10
} -match glob -result {1 runtime: netlist * cannot be read}

test runtime-corner {a corner the limits do not name fails} -body {
    runtime bootstrap_switch [file join $root cells bootstrap_switch.spice] nokit 10
} -result {1 runtime: no corner 'nokit'}

# the array is counted by its MIM units, 512 a side
test runtime-cdac-units {the array's run counts the 1024 MIM units of the committed netlist} -body {
    runtime cdac [file join $root cells cdac.spice] tt 2
} -result {0 instances = 1024}

cleanupTests
