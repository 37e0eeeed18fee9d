#!/usr/bin/env tclsh
# A bench of sar10 at one crossing of the specified ranges, on the extracted cells
#
#   tclsh benches/crossing.tcl BENCH PROCESS TEMP VDD
#
# Signoff holds sar10 on its schematic until the converter is laid out, and
# runs the rows at the locked corners only. This runs the bench deck that
# `make benches` wrote, with every cell that has an extraction in
# build/extracted/ taken from it and the rest from cells/, the process's
# passives at its locked corner (tt typical, ss high, ff low), then the
# bench's post script. The run folder is build/crossings/BENCH_PROCESS_TEMP_VDD.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aquas

proc fail {message} {
    puts stderr "crossing: $message"
    exit 1
}

if {$argc != 4} {
    fail "usage: tclsh benches/crossing.tcl BENCH PROCESS TEMP VDD"
}
lassign $argv bench process temp vdd
if {![string is double -strict $temp]} {
    fail "temperature '$temp' is not a number"
}
if {![string is double -strict $vdd] || $vdd <= 0} {
    fail "supply '$vdd' is not a positive number"
}
set passives [dict create tt "" ss high ff low]
if {![dict exists $passives $process]} {
    fail "process '$process' is not one of [join [dict keys $passives] {, }]"
}
set deck [file join $root build benches $bench.spice]
set post [file join $root benches $bench.tcl]
foreach path [list $deck $post] {
    if {![file readable $path]} {
        fail "$path cannot be read; run make first"
    }
}

# the kit's section of the process, with the passives swapped in as signoff does
if {[catch {::aquas::ngspice::library} library]} {
    fail $library
}
set channel [open $library r]
set text [read $channel]
close $channel
set start [string first "\n.lib $process\n" $text]
set end [string first "\n.endl" $text [expr {$start + 1}]]
if {$start < 0 || $end < 0} {
    fail "$library has no section $process"
}
set section [string range $text $start $end]
set folder [file dirname $library]
set models {}
foreach line [split $section \n] {
    if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
        lappend models ".include [file join $folder $file]"
    } elseif {[string match .param* $line]} {
        lappend models $line
    }
}
set models [join $models \n]
set corner [dict get $passives $process]
if {$corner ne ""} {
    set models [string map [list res_nom res_$corner cap_nom cap_$corner \
        res_typical__cap_typical res_${corner}__cap_$corner] $models]
}

# cells, extracted where a layout exists
set cells {}
foreach cell {comparator bootstrap_switch cdac sar_logic dac_drivers sar10} {
    set extracted [file join $root build extracted $cell.spice]
    if {[file readable $extracted]} {
        lappend cells ".include $extracted"
    } else {
        lappend cells ".include [file join $root cells $cell.spice]"
    }
}

set name [format "%s_%s_%g_%g" $bench $process $temp $vdd]
set run [file join $root build crossings $name]
file delete -force $run
file mkdir $run
set channel [open $deck r]
set body [read $channel]
close $channel
set channel [open [file join $run run.sp] w]
puts $channel "* $bench at $process, $vdd V, $temp C, on the extracted cells\n$models\n.temp $temp\n.param vdd=$vdd"
puts $channel [join $cells \n]
puts $channel [join [lrange [split $body \n] 1 end] \n]
close $channel
set channel [open [file join $run .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $channel

cd $run
if {[catch {exec ngspice -b run.sp > run.log 2>@1} message]} {
    fail "ngspice failed at $name, see [file join $run run.log]: $message"
}
set ::env(SIGNOFF_DIR) $run
cd $root
if {[catch {exec tclsh $post 2>@1} figures]} {
    fail "the post script failed at $name: $figures"
}
puts "$name: [join [split [string trim $figures] \n] {, }]"
