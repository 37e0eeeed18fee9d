package require tcltest 2.5
namespace import -force ::tcltest::*

set sizes_path [file join $root sizes sar10.tcl]
set sizes [::aquas::sizes::read $sizes_path]

proc with_device {sizes role key value} {
    dict set sizes comparator devices $role $key $value
    return $sizes
}

test netlist-ports {the subcircuit has the documented port order} -body {
    set text [::aquas::netlist::comparator $sizes test]
    regexp -line {^\.subckt comparator (.*)$} $text -> ports
    set ports
} -result {clk inp inn outp outn vdd vss}

test netlist-instances {every device of every count is its own instance} -body {
    set text [::aquas::netlist::comparator $sizes test]
    set expected 0
    foreach device [::aquas::comparator::devices $sizes] {
        incr expected
    }
    list [regexp -all -line {^x\S+ } $text] [expr {$expected > 0}]
} -result [list [llength [::aquas::comparator::devices $sizes]] 1]

test netlist-no-multiplier {no instance carries m=} -body {
    regexp -nocase {\sm\s*=} [::aquas::netlist::comparator $sizes test]
} -result 0

test netlist-input-pair {inp drives mid_p and inn drives mid_n from the tail} -body {
    set text [::aquas::netlist::comparator $sizes test]
    list [regexp -line {^xinput_p1 mid_p inp tail vdd sky130_fd_pr__pfet_01v8_lvt } $text] \
        [regexp -line {^xinput_n1 mid_n inn tail vdd sky130_fd_pr__pfet_01v8_lvt } $text]
} -result {1 1}

test netlist-wrong-model {a device the kit set does not allow is named} -body {
    ::aquas::netlist::comparator [with_device $sizes tail model nokit_nfet] test
} -returnCodes error -match glob -result {comparator tail: device 'nokit_nfet' is not one of *}

test netlist-wrong-polarity {an nMOS in a pMOS position fails} -body {
    ::aquas::netlist::comparator [with_device $sizes input model nfet_01v8_lvt] test
} -returnCodes error -match glob -result {comparator input: device 'nfet_01v8_lvt' has the wrong polarity*}

test netlist-missing-key {a device without l is named with the key} -body {
    set broken $sizes
    dict unset broken comparator devices latch_p l
    ::aquas::netlist::comparator $broken test
} -returnCodes error -result {comparator latch_p: missing key 'l'}

test netlist-missing-device {a sizes dict without the reset devices fails} -body {
    set broken $sizes
    dict unset broken comparator devices reset
    ::aquas::netlist::comparator $broken test
} -returnCodes error -result {comparator: missing device 'reset'}

test netlist-unknown-device {an extra device name fails} -body {
    ::aquas::netlist::comparator [with_device $sizes spare model nfet_01v8_lvt] test
} -returnCodes error -result {comparator: unknown device 'spare'}

test netlist-short-channel {a pMOS below 0.35 um fails} -body {
    ::aquas::netlist::comparator [with_device $sizes reset l 0.34] test
} -returnCodes error -result {comparator reset: l 0.34 is below 0.35 um}

test netlist-shortest-channel {a pMOS at exactly 0.35 um passes} -body {
    regexp {xreset_p1 .* l=0.35 } [::aquas::netlist::comparator [with_device $sizes reset l 0.35] test]
} -result 1

test netlist-count {a count of zero fails} -body {
    ::aquas::netlist::comparator [with_device $sizes input count 0] test
} -returnCodes error -result {comparator input: count '0' is not a positive whole number}

test netlist-garbled-file {a sizes file that is not a dict fails} -setup {
    set path [makeFile "comparator \{ devices" garbled_sizes.tcl]
} -body {
    ::aquas::sizes::read $path
} -cleanup {
    removeFile garbled_sizes.tcl
} -returnCodes error -match glob -result {sizes file * is not a Tcl dict}

test netlist-missing-file {a sizes file that is not there fails} -body {
    ::aquas::sizes::read [file join [temporaryDirectory] absent.tcl]
} -returnCodes error -match glob -result {sizes file * cannot be read}

cleanupTests
