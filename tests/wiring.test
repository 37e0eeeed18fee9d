package require tcltest 2.5
namespace import -force ::tcltest::*

# Run alone as tclsh tests/wiring.test from the project's root, or through
# tests/all.tcl, which has loaded the package already.
set wiring_alone [expr {![info exists root]}]
if {$wiring_alone} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path $root
    package require aquas
}

set wiring_cases [file join $root tests cases wiring]
set wiring_scratch [file join $root build tests wiring]
file mkdir $wiring_scratch

# ports of tests/cases/wiring/cdac.spice, and the sums of its C lines by node pair
set array_ports {topp topn botp_1 botp_2 botn_1 botn_2 vss}
set array_table {
    topp {botp_1 3.5e-15 topn 0.3e-15 vss 40e-15}
    topn {botn_1 3.5e-15 topp 0.3e-15 vss 41e-15}
    botp_1 {botp_2 0.5e-15 topp 3.5e-15 vss 10e-15}
    botp_2 {botp_1 0.5e-15 vss 20e-15}
    botn_1 {topn 3.5e-15 vss 11e-15}
    botn_2 {vss 21e-15}
}

# 1 when both tables hold the same nodes with values within a relative tolerance
proc same_table {table expected tolerance} {
    if {[lsort [dict keys $table]] ne [lsort [dict keys $expected]]} {
        return 0
    }
    dict for {node others} $expected {
        if {[lsort [dict keys [dict get $table $node]]] ne [lsort [dict keys $others]]} {
            return 0
        }
        dict for {other value} $others {
            if {abs([dict get $table $node $other] - $value) > $tolerance * abs($value)} {
                return 0
            }
        }
    }
    return 1
}

proc array_variant {args} {
    set table $::array_table
    foreach {keys value} $args {
        dict set table {*}$keys $value
    }
    return $table
}

test wiring-cdac-read {parasitic capacitors of the array by node pair, summed and listed at both ends} -body {
    set table [::aquas::wiring::cdac_read [file join $wiring_cases cdac.spice]]
    list [dict keys $table] [same_table $table $array_table 1e-12]
} -result {{topp topn botp_1 botp_2 botn_1 botn_2} 1}

test wiring-cdac-read-checked {the table read from the extraction passes the check on the array's ports} -body {
    set table [::aquas::wiring::cdac_read [file join $wiring_cases cdac.spice]]
    same_table [::aquas::wiring::cdac_node $table $array_ports] $array_table 1e-12
} -result 1

test wiring-cdac-cell {an extraction of the array is known as cdac} -body {
    ::aquas::wiring::cell [file join $wiring_cases cdac.spice]
} -result cdac

test wiring-cdac-no-plate {an extraction with nothing on a bottom-plate wire fails} -body {
    ::aquas::wiring::cdac_read [file join $wiring_cases cdac_no_plate.spice]
} -returnCodes error -result "[file join $wiring_cases cdac_no_plate.spice]: no capacitor on botn_2 in subcircuit cdac"

test wiring-cdac-bad-value {a value that is not a capacitance fails with its line number} -body {
    ::aquas::wiring::cdac_read [file join $wiring_cases cdac_bad_value.spice]
} -returnCodes error -result "[file join $wiring_cases cdac_bad_value.spice]:4: '2.0e-15x' is not a capacitance"

test wiring-cdac-inner-net {a capacitor to a net that is not a port fails} -body {
    ::aquas::wiring::cdac_read [file join $wiring_cases cdac_inner_net.spice]
} -returnCodes error -match glob -result {*cdac_inner_net.spice: a capacitor joins topp to 'a_120_340#', which is not a port of subcircuit cdac}

test wiring-cdac-wrong-cell {a comparator extraction is not read as the array} -body {
    ::aquas::wiring::cdac_read [file join $wiring_cases extracted.spice]
} -returnCodes error -match glob -result {*extracted.spice: no subcircuit cdac}

test wiring-cdac-node {a complete symmetric table is returned as it is} -body {
    expr {[::aquas::wiring::cdac_node $array_table $array_ports] eq $array_table}
} -result 1

test wiring-cdac-node-not-dict {a table that is not a dict fails} -body {
    ::aquas::wiring::cdac_node {topp} $array_ports
} -returnCodes error -result {wiring: the array's table is not a dict}

test wiring-cdac-node-missing {a table without one bottom-plate wire fails} -body {
    ::aquas::wiring::cdac_node [dict remove $array_table botn_2] $array_ports
} -returnCodes error -result {wiring: no entry 'botn_2'}

test wiring-cdac-node-garbled {a value that is not a number fails} -body {
    ::aquas::wiring::cdac_node [array_variant {topp vss} 40e-15x] $array_ports
} -returnCodes error -result {wiring: topp to vss '40e-15x' is not a number of farads at or above zero}

test wiring-cdac-node-negative {a negative capacitance fails} -body {
    ::aquas::wiring::cdac_node [array_variant {botp_2 vss} -20e-15] $array_ports
} -returnCodes error -result {wiring: botp_2 to vss '-20e-15' is not a number of farads at or above zero}

test wiring-cdac-node-nan {a capacitance that is not a number at all fails} -body {
    ::aquas::wiring::cdac_node [array_variant {botn_2 vss} NaN] $array_ports
} -returnCodes error -result {wiring: botn_2 to vss 'NaN' is not a number of farads at or above zero}

test wiring-cdac-node-unknown {a capacitor to a node the array lacks fails} -body {
    ::aquas::wiring::cdac_node [array_variant {topn nokit} 1e-15] $array_ports
} -returnCodes error -result {wiring: topn has a capacitor to 'nokit', which is not another port of the array}

test wiring-cdac-node-itself {a capacitor from a node to itself fails} -body {
    ::aquas::wiring::cdac_node [array_variant {botp_1 botp_1} 1e-15] $array_ports
} -returnCodes error -result {wiring: botp_1 has a capacitor to 'botp_1', which is not another port of the array}

test wiring-cdac-node-extra {an entry for a node that is not a port but vss fails} -body {
    ::aquas::wiring::cdac_node [array_variant {vss topp} 40e-15] $array_ports
} -returnCodes error -result {wiring: 'vss' is not a port of the array other than vss}

test wiring-cdac-node-asymmetric {a pair with two different values fails} -body {
    ::aquas::wiring::cdac_node [array_variant {botp_2 botp_1} 0.6e-15] $array_ports
} -returnCodes error -result {wiring: botp_1 to botp_2 is 0.5e-15 F, and botp_2 to botp_1 is 0.6e-15 F}

test wiring-cdac-node-one-sided {a pair listed at one end only fails} -body {
    ::aquas::wiring::cdac_node [array_variant {topp botn_2} 0.1e-15] $array_ports
} -returnCodes error -result {wiring: topp to botn_2 is 0.1e-15 F, and botn_2 has no entry for topp}

test wiring-cdac-write {the written table reads back as the same table} -body {
    set path [file join $wiring_scratch cdac_wiring.tcl]
    ::aquas::wiring::cdac_write $array_table $path "tests/wiring.test"
    set table [::aquas::dict_file $path "wiring table"]
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    list $first [same_table $table $array_table 0] [dict keys $table] \
        [expr {[::aquas::wiring::cdac_node $table $array_ports] eq $table}]
} -result {{# Generated by tests/wiring.test; do not edit.} 1 {topp topn botp_1 botp_2 botn_1 botn_2} 1}

test wiring-cdac-command {bin/aquas wiring writes the array's table where -o says} -body {
    set path [file join $wiring_scratch cdac_command.tcl]
    file delete $path
    exec [info nameofexecutable] [file join $root bin aquas] wiring [file join $wiring_cases cdac.spice] -o $path
    same_table [::aquas::dict_file $path "wiring table"] $array_table 1e-4
} -result 1

test wiring-cdac-committed {the committed table fits the ports of the committed array} -body {
    set ports [::aquas::cdac::ports [::aquas::sizes::read [file join $root sizes sar10.tcl]]]
    set table [::aquas::wiring::cdac_node [::aquas::dict_file [file join $root sizes cdac_wiring.tcl] "wiring table"] $ports]
    expr {[dict size $table] == [llength $ports] - 1}
} -result 1

if {$wiring_alone} {
    set wiring_failed $::tcltest::numTests(Failed)
    cleanupTests
    exit [expr {$wiring_failed > 0}]
}
cleanupTests
