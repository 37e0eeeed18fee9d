package require tcltest 2.5
namespace import -force ::tcltest::*

set xschem_cases [file join $root tests cases xschem]

# Batch netlist as the Makefile runs it: {exit_code netlist_written output}
proc batch_netlist {schematic} {
    global root
    set folder [file join [temporaryDirectory] xschem_[file rootname [file tail $schematic]]]
    file delete -force $folder
    file mkdir $folder
    set home [file join $folder home]
    file mkdir $home
    set name [file rootname [file tail $schematic]].spice
    set code [catch {
        exec env HOME=$home xschem --pipe -q --no_x -s --rcfile [file join $root xschem xschemrc] \
            -o $folder -N $name --script [file join $root xschem netlist.tcl] $schematic </dev/null 2>@1
    } output]
    set written [file exists [file join $folder $name]]
    return [list $code $written $output]
}

test xschem-bench {the noise testbench netlists with no message and holds the hold resistors} -body {
    lassign [batch_netlist [file join $root xschem comparator_noise.sch]] code written output
    set folder [file join [temporaryDirectory] xschem_comparator_noise]
    set channel [open [file join $folder comparator_noise.spice]]
    set deck [read $channel]
    close $channel
    list $code $written [regexp -line {^rhold_p xdut\.mid_p 0 \{hold\} noisy=0$} $deck] \
        [regexp {xschem:} $output]
} -result {0 1 1 0}

test xschem-bench-resolution {the noise testbench takes its bits and split from the specification} -body {
    set channel [open [file join $root xschem comparator_noise.sch]]
    set schematic [read $channel]
    close $channel
    set spec [::aquas::spec::read [file join $root specs sar10.tcl]]
    list [regexp -line {^\.param bits=(\d+) split=(\d+) } $schematic -> bits split] \
        [expr {$bits == [dict get $spec resolution]}] [expr {$split == [dict get $spec cdac split]}]
} -result {1 1 1}

test xschem-open-net {a resistor with one end open fails and leaves no netlist} -body {
    lassign [batch_netlist [file join $xschem_cases open_net.sch]] code written output
    list $code $written [string match {*open net*} $output]
} -result {1 0 1}

test xschem-missing-symbol {a symbol that cannot be found fails} -body {
    lassign [batch_netlist [file join $xschem_cases missing_symbol.sch]] code written output
    list $code $written [string match {*missing symbol*} $output]
} -result {1 0 1}

test xschem-garbled {a file that is not a schematic fails} -body {
    lassign [batch_netlist [file join $xschem_cases garbled.sch]] code written
    list $code $written
} -result {1 0}

test xschem-no-file {a schematic that does not exist fails} -body {
    lassign [batch_netlist [file join $xschem_cases no_such.sch]] code written output
    list $code $written [string match {*cannot read*} $output]
} -result {1 0 1}

foreach folder [glob -nocomplain -directory [temporaryDirectory] xschem_*] {
    file delete -force $folder
}
cleanupTests
