#!/usr/bin/env tclsh
# CPU time per event of a cell in a plain clocked run: tclsh benches/runtime.tcl CELL NETLIST CORNER [EVENTS]
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aquas

proc fail {message} {
    puts stderr "runtime: $message"
    exit 1
}

lassign $argv cell netlist corner_name events
if {$events eq ""} {
    set events 200
}
if {$cell ni {comparator bootstrap_switch cdac} || $netlist eq "" || $corner_name eq ""
        || ![string is integer -strict $events] || $events < 2} {
    puts stderr "usage: runtime.tcl comparator|bootstrap_switch|cdac NETLIST CORNER \[EVENTS\]"
    exit 2
}
if {![file readable $netlist]} {
    fail "netlist $netlist cannot be read"
}
set corners [::aquas::corners::read [file join $root signoff sar10.limits.toml]]
if {![dict exists $corners $corner_name]} {
    fail "no corner '$corner_name'"
}
set corner [dict get $corners $corner_name]
set vdd [dict get $corner vdd]
set vcm [expr {$vdd / 2}]

# stimulus of each cell, one event a period
switch -- $cell {
    comparator {
        # 25 MHz clock, half a millivolt either side of the threshold on alternate decisions
        set period 40e-9
        set lines [list \
            "Vclk clk 0 pulse(0 $vdd 20n 200p 200p 19.8n 40n)" \
            "Vp inp 0 pulse([expr {$vcm + 0.5e-3}] [expr {$vcm - 0.5e-3}] 0 200p 200p 39.8n 80n)" \
            "Vn inn 0 $vcm" \
            "X1 clk inp inn outp outn vdd 0 comparator" \
            "save v(outp) v(outn)"]
    }
    bootstrap_switch {
        # 1 MHz clock, one tracking phase a period of the sine at 0.9 of
        # full scale into the sampling capacitance of the sizes
        set period 1e-6
        set load [dict get [::aquas::sizes::read [file join $root sizes sar10.tcl]] bootstrap_switch load_fF]
        set lines [list \
            "Vclk clk 0 pulse(0 $vdd 99.5n 1n 1n 499n 1u)" \
            "Vin in 0 sin($vcm [expr {0.45 * $vdd}] 484375)" \
            "X1 clk in out vdd 0 bootstrap_switch" \
            "Cs out 0 ${load}f" \
            "save v(out)"]
    }
    cdac {
        # One conversion a microsecond: every bottom plate of both sides
        # moves once, 20 ns apart, and all return at 500 ns. Each top plate
        # hangs on the common mode through 1 Gohm for its DC path.
        set period 1e-6
        set ports [::aquas::cdac::ports [::aquas::sizes::read [file join $root sizes sar10.tcl]]]
        set lines [list "Vcm cm 0 $vcm" "Rtopp topp cm 1g" "Rtopn topn cm 1g" "X1 $ports cdac" "save v(topp) v(topn)"]
        set k 0
        foreach port $ports {
            if {![string match bot* $port]} continue
            incr k
            lappend lines "V$port $port 0 pulse($vdd 0 [expr {20 * $k}]n 1n 1n [expr {500 - 20 * $k}]n 1u)"
        }
    }
}
set stop [expr {$events * $period}]

set folder [file join $root build runtime $cell $corner_name]
file mkdir $folder
set deck [file join $folder clocked.spice]
set channel [open $deck w]
puts $channel "* $cell clocked runtime"
puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $corner process]"
puts $channel ".temp [dict get $corner temp]"
puts $channel ".include [file normalize $netlist]"
puts $channel "Vdd vdd 0 $vdd"
puts $channel ".options klu"
puts $channel ".tran 0.1n $stop 0 20n"
puts $channel ".control"
puts $channel "set num_threads=1"
foreach line $lines {
    if {[string match save* $line]} {
        puts $channel $line
    }
}
puts $channel "run"
puts $channel "rusage all"
puts $channel ".endc"
foreach line $lines {
    if {![string match save* $line]} {
        puts $channel $line
    }
}
puts $channel ".end"
close $channel

if {[catch {exec ngspice -b $deck 2>@1} output]} {
    if {![string match "*Transient analysis time*" $output]} {
        fail "ngspice failed\n$output"
    }
}
foreach {label key} {
    "Transient analysis time" seconds
    "Transient iterations" iterations
    "Accepted timepoints" timepoints
} {
    if {![regexp -line "^[string map {( \\( ) \\)} $label] = (\\S+)" $output -> value]} {
        fail "no '$label' in the ngspice output"
    }
    set figure($key) $value
}
set device [expr {$cell eq "cdac" ? "cap_mim_m3_1" : "\[np\]fet_01v8_lvt"}]
set instances [regexp -all -line -nocase "^\\s*x\\S*\\s.*sky130_fd_pr__$device" [exec cat $netlist]]
if {$instances == 0} {
    fail "no [expr {$cell eq "cdac" ? "MIM unit" : "transistor"}] found in $netlist"
}
puts "instances = $instances"
puts "events = $events"
puts "timepoints_per_event = [format %.1f [expr {double($figure(timepoints)) / $events}]]"
puts "iterations_per_timepoint = [format %.2f [expr {double($figure(iterations)) / $figure(timepoints)}]]"
puts "cpu_ms_per_event = [format %.3f [expr {1e3 * $figure(seconds) / $events}]]"
puts "us_per_instance_iteration = [format %.3f [expr {1e6 * $figure(seconds) / ($figure(iterations) * $instances)}]]"
