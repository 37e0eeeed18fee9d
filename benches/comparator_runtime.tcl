#!/usr/bin/env tclsh
# CPU time per decision of the comparator in a plain clocked run: tclsh benches/comparator_runtime.tcl NETLIST CORNER [DECISIONS]
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aquas

lassign $argv netlist corner_name decisions
if {$decisions eq ""} {
    set decisions 200
}
if {$netlist eq "" || $corner_name eq "" || ![string is integer -strict $decisions] || $decisions < 2} {
    puts stderr "usage: comparator_runtime.tcl NETLIST CORNER \[DECISIONS\]"
    exit 2
}
if {![file readable $netlist]} {
    puts stderr "comparator_runtime: netlist $netlist cannot be read"
    exit 1
}
set corners [::aquas::corners::read [file join $root signoff sar10.limits.toml]]
if {![dict exists $corners $corner_name]} {
    puts stderr "comparator_runtime: no corner '$corner_name'"
    exit 1
}
set corner [dict get $corners $corner_name]
set vdd [dict get $corner vdd]
set vcm [expr {$vdd / 2}]

# 25 MHz clock, half a millivolt either side of the threshold on alternate decisions
set period 40e-9
set stop [expr {$decisions * $period}]
set folder [file join $root build runtime $corner_name]
file mkdir $folder
set deck [file join $folder clocked.spice]
set channel [open $deck w]
puts $channel "* comparator clocked runtime"
puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $corner process]"
puts $channel ".temp [dict get $corner temp]"
puts $channel ".include [file normalize $netlist]"
puts $channel "Vdd vdd 0 $vdd"
puts $channel "Vclk clk 0 pulse(0 $vdd 20n 200p 200p 19.8n 40n)"
puts $channel "Vp inp 0 pulse([expr {$vcm + 0.5e-3}] [expr {$vcm - 0.5e-3}] 0 200p 200p 39.8n 80n)"
puts $channel "Vn inn 0 $vcm"
puts $channel "X1 clk inp inn outp outn vdd 0 comparator"
puts $channel ".options klu"
puts $channel ".tran 0.1n $stop 0 20n"
puts $channel ".control"
puts $channel "set num_threads=1"
puts $channel "save v(outp) v(outn)"
puts $channel "run"
puts $channel "rusage all"
puts $channel ".endc"
puts $channel ".end"
close $channel

if {[catch {exec ngspice -b $deck 2>@1} output]} {
    if {![string match "*Transient analysis time*" $output]} {
        puts stderr "comparator_runtime: ngspice failed\n$output"
        exit 1
    }
}
foreach {label key} {
    "Transient analysis time" seconds
    "Transient iterations" iterations
    "Accepted timepoints" timepoints
} {
    if {![regexp -line "^[string map {( \\( ) \\)} $label] = (\\S+)" $output -> value]} {
        puts stderr "comparator_runtime: no '$label' in the ngspice output"
        exit 1
    }
    set figure($key) $value
}
set instances [regexp -all -line -nocase {^\s*x\S*\s.*sky130_fd_pr__[np]fet_01v8_lvt} [exec cat $netlist]]
if {$instances == 0} {
    puts stderr "comparator_runtime: no transistor found in $netlist"
    exit 1
}
puts "instances = $instances"
puts "decisions = $decisions"
puts "timepoints_per_decision = [format %.1f [expr {double($figure(timepoints)) / $decisions}]]"
puts "iterations_per_timepoint = [format %.2f [expr {double($figure(iterations)) / $figure(timepoints)}]]"
puts "cpu_ms_per_decision = [format %.3f [expr {1e3 * $figure(seconds) / $decisions}]]"
puts "us_per_instance_iteration = [format %.3f [expr {1e6 * $figure(seconds) / ($figure(iterations) * $instances)}]]"
