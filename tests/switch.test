package require tcltest 2.5
namespace import -force ::tcltest::*

set sar10 [file join specs sar10.tcl]
set tables [file join $root build gmid]
set scratch [file join $root build tests switch]
set sizes_path [file join $root sizes sar10.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc switch_cases {} {
    ::aquas::sizer::cases [::aquas::spec::read $::sar10] $::tables
}

proc committed_switch {} {
    dict get [::aquas::sizes::read $::sizes_path] bootstrap_switch
}

proc with_switch {role key value} {
    set sizes [::aquas::sizes::read $::sizes_path]
    dict set sizes bootstrap_switch devices $role $key $value
    return $sizes
}

# On-resistance against a direct operating point
# The deck holds the main device of the committed sizes with its gate 1 V
# above the source and 1 mV across it, at ss and 85 C, once with the bulk on
# vss and once tied to the source. Both decks run once, on the first case.
set ron_deck {* on-resistance of the main device at two input levels
.lib LIBRARY ss
.temp 85
.param vin=0.1
vg g 0 {vin + 1.0}
vs s 0 {vin}
vd d 0 {vin + 0.001}
x1 d g s BULK sky130_fd_pr__nfet_01v8_lvt w=WIDTH l=0.35 nf=FINGERS
.control
set num_threads=1
foreach level 0.1 1.0
alterparam vin = $level
reset
op
let r = 0.001 / abs(i(vd))
echo "r_$level = $&r"
end
.endc
.end
}

proc direct_ron {} {
    global direct_ron_result
    if {![info exists direct_ron_result]} {
        set code [catch {
            set main [dict get [committed_switch] devices switch]
            set width [::aquas::bootstrap_switch::total_width $main]
            set library [::aquas::ngspice::library]
            set decks [dict create]
            foreach {name bulk} {vss 0 source s} {
                dict set decks $name [string map [list LIBRARY $library BULK $bulk WIDTH $width \
                    FINGERS [dict get $main fingers]] $::ron_deck]
            }
            # The kit's own ngspice setting bins a multi-finger device by its
            # finger width, as the sign-off runs do.
            foreach name [dict keys $decks] {
                file mkdir [file join $::scratch ron $name]
                set channel [open [file join $::scratch ron $name .spiceinit] w]
                puts $channel "set ngbehavior=hsa"
                close $channel
            }
            set figures [dict create]
            dict for {name log} [::aquas::ngspice::batch $decks [file join $::scratch ron] 2] {
                foreach {- key value} [regexp -all -inline -line {^(r_\S+) = (\S+)$} $log] {
                    dict set figures $name $key $value
                }
            }
            list $width $figures
        } result]
        set direct_ron_result [list $code $result]
    }
    lassign $direct_ron_result code result
    if {$code} {
        error $result
    }
    return $result
}

proc predicted_ron {vin} {
    set main [dict get [committed_switch] devices switch]
    ::aquas::bootstrap_switch::resistance [dict get [switch_cases] ss] $main 1.0 $vin
}

test switch-ron-low {the predicted on-resistance at 0.1 V lies within 15 % of the deck} -body {
    lassign [direct_ron] width figures
    near [predicted_ron 0.1] [dict get $figures vss r_0.1] 0.15
} -result 1

test switch-ron-high {the predicted on-resistance at 1.0 V lies within 15 % of the deck} -body {
    lassign [direct_ron] width figures
    near [predicted_ron 1.0] [dict get $figures vss r_1.0] 0.15
} -result 1

# The tables read 5 % above the deck at 0.1 V and 7 % at 1.0 V, which the
# main device's fingers near the tables' width keep small. With the bulk on
# the source the body effect is gone: at 1.0 V the device reads 31 % less,
# which the 15 % above does not accept. These figures are from this deck on
# the 4 x 1.64 um main device, 663 and 920 ohm with the bulk on vss, 638 ohm
# on the source, against 699 and 989 ohm from the tables.
test switch-ron-body-on-source {a bulk tied to the source reads outside the 15 % at 1.0 V} -body {
    lassign [direct_ron] width figures
    list [near [predicted_ron 1.0] [dict get $figures source r_1.0] 0.15] \
        [expr {[dict get $figures source r_1.0] < 0.8 * [dict get $figures vss r_1.0]}]
} -result {0 1}

test switch-ron-rises {the predicted on-resistance rises with the input, as body effect makes it} -body {
    expr {[predicted_ron 1.0] > 1.2 * [predicted_ron 0.1]}
} -result 1

# Boost after charge sharing
# Three capacitors and no device: Cb 80 fF, 5 fF from top to vss and 3 fF
# from the gate to vss. In hold top is at vdd and the gate at vss; in track
# both sit at Vg, so at vdd 1.14 V and vin 0.6 V
#     80 (Vg - 0.6) + 8 Vg = 80 * 1.14 + 5 * 1.14
#     Vg = (48 + 96.9) / 88 = 1.64659 V, Vgs = 1.04659 V
proc bare_loads {wiring} {
    dict create devices {} tables {} wiring $wiring shunt_level 0.0
}

test switch-boost-divider {the boosted gate of three capacitors against a hand calculation} -body {
    set case [dict get [switch_cases] ss]
    set loads [bare_loads {top {vss 5e-15} gate {vss 3e-15} shunt {}}]
    near [::aquas::bootstrap_switch::boosted $case $loads 80e-15 0.6] 1.04659 1e-4
} -result 1

# A coupling from the gate to bot rides up with the input in track, as the
# boost capacitor does, so it takes less from the island than the same
# coupling to vss. With the 3 fF on bot
#     80 (Vg - 0.6) + 5 Vg + 3 (Vg - 0.6) = 80 * 1.14 + 5 * 1.14
#     Vg = (96.9 + 48 + 1.8) / 88 = 1.66705 V, Vgs = 1.06705 V
test switch-boost-riding {a coupling to bot lowers the boost less than one to vss} -body {
    set case [dict get [switch_cases] ss]
    set loads [bare_loads {top {vss 5e-15} gate {bot 3e-15} shunt {}}]
    near [::aquas::bootstrap_switch::boosted $case $loads 80e-15 0.6] 1.06705 1e-4
} -result 1

test switch-boost-channel {the devices' charge lowers the boost} -body {
    set case [dict get [switch_cases] ss]
    set devices [dict get [committed_switch] devices]
    set loads [::aquas::bootstrap_switch::loads $case $devices]
    set bare [dict replace $loads tables {} shunt_level 0.0]
    expr {[::aquas::bootstrap_switch::boosted $case $loads 80e-15 0.6]
        < [::aquas::bootstrap_switch::boosted $case $bare 80e-15 0.6]}
} -result 1

# The drawn boost capacitor at two MIM corners of one case: the corner with
# the lower density must give the lower gate, whichever comes first
proc mim_gates {first second} {
    set case [dict get [switch_cases] tt]
    set cases [dict create]
    foreach corner [list $first $second] {
        dict set cases $corner [dict replace $case mim [::aquas::budget::mim sky130 $corner]]
    }
    set sized [dict create devices [dict get [committed_switch] devices] boost [dict get [committed_switch] boost]]
    set spec [::aquas::spec::read $::sar10]
    dict map {corner figures} [::aquas::bootstrap_switch::predict $spec $cases $sized 1.354e-12] {
        dict get $figures vgs_high
    }
}

test switch-mim-low-first {the lower MIM density gives the lower gate when it comes first} -body {
    set gates [mim_gates low high]
    expr {[dict get $gates low] < [dict get $gates high]}
} -result 1

test switch-mim-low-second {the lower MIM density gives the lower gate when it comes second} -body {
    set gates [mim_gates high low]
    expr {[dict get $gates low] < [dict get $gates high]}
} -result 1

# Charge of the gate against the capacitance: at ss the integral of cgg up to
# the supply lies between cgg at vss and cgg at the supply times the supply
test switch-gate-charge {the gate charge table lies within the bounds of its integrand} -body {
    set case [dict get [switch_cases] ss]
    set table [::aquas::bootstrap_switch::charge_table $case nfet_01v8_lvt 0.35 1.0]
    set charge [::aquas::bootstrap_switch::gate_charge $table 1.14 0.5]
    set low [::aquas::sizer::get $case nfet_01v8_lvt cgg_w 0.35 1.0 -vgs 0 -vds 0.025 -vsb 0.5]
    set high [::aquas::sizer::get $case nfet_01v8_lvt cgg_w 0.35 1.0 -vgs 1.14 -vds 0.025 -vsb 0.5]
    list [expr {$charge > $low * 1.14}] [expr {$charge < $high * 1.14}]
} -result {1 1}

# Tracking model
# With a constant conductance each held sample is the steady response of an
# RC low-pass. With R 2 k and 10 pF (tau 20 ns) at 484.375 kHz the gain is
# 1 / sqrt(1 + (2 pi 484375 20e-9)^2) = 1 / sqrt(1.003705) = 0.998153, so
# the fundamental of the differential record of 0.5 V a side is
# 2 * 0.5 * 0.998153 = 0.998153 V, and nothing is left beside it. Twice the
# time constant would read 0.99262.
test switch-track-rc {held samples of a constant resistor against the RC gain} -body {
    set points {}
    for {set k 0} {$k < 25} {incr k} {
        lappend points [list [expr {1.2 * $k / 24.0}] 5e-4 1.0 0.0 1e6]
    }
    set p [::aquas::bootstrap_switch::track $points 10e-12 0.6 0.5 1 484375 1e-6 450e-9]
    set n [::aquas::bootstrap_switch::track $points 10e-12 0.6 0.5 -1 484375 1e-6 450e-9]
    set figures [::aquas::bootstrap_switch::distortion [lmap a $p b $n {expr {$a - $b}}] 31 2.34375e-3]
    list [near [dict get $figures amplitude] 0.998153 2e-4] [expr {[dict get $figures error_lsb] < 1e-3}]
} -result {1 1}

# A record of 0.5 V at the fundamental and 1 mV at the third harmonic, with
# 2.34375 mV a LSB: the rest is 1 mV / sqrt(2) = 0.30170 LSB rms and the
# harmonic 20 log10(0.002) = -53.979 dBc. Bin 93 folds to 29.
test switch-distortion-hand {error and third harmonic of a known record} -body {
    set record {}
    for {set n 0} {$n < 64} {incr n} {
        set phase [expr {2 * acos(-1) * 31 * $n / 64.0 + 0.3}]
        lappend record [expr {0.2 + 0.5 * sin($phase) + 1e-3 * sin(3 * $phase)}]
    }
    set figures [::aquas::bootstrap_switch::distortion $record 31 2.34375e-3]
    list [near [dict get $figures error_lsb] 0.30170 1e-3] [near [dict get $figures hd3_dbc] -53.979 1e-4]
} -result {1 1}

# Sizing
# Two cases whose on-resistance differs: ss is slower than ff, so the width
# that settles both is set by ss, in either order. The boost capacitor drawn
# for both is at least that of ss alone, so the width is no wider than that
# of ss alone.
proc settle_width {names} {
    set cases [switch_cases]
    set chosen [dict create]
    foreach name $names {
        dict set chosen $name [dict get $cases $name]
    }
    set spec [::aquas::spec::read $::sar10]
    set devices [::aquas::bootstrap_switch::least 0.42 [dict get $spec digital]]
    ::aquas::bootstrap_switch::settling_width $chosen $devices 4 $spec 16.57e-12 0.25
}

test switch-worse-first {the slower case is sized for when it comes first} -body {
    expr {[settle_width {ss ff}] <= [settle_width ss] && [settle_width {ss ff}] > [settle_width ff]}
} -result 1

test switch-worse-second {the slower case is sized for when it comes second} -body {
    expr {[settle_width {ff ss}] == [settle_width {ss ff}]}
} -result 1

test switch-worse-wider {the slower case needs the wider device} -body {
    expr {[settle_width ss] > [settle_width ff]}
} -result 1

# The committed design against its allocation and the step. The width
# search ends on the grid step that meets the 0.25 LSB allocation, so the
# worst case sits just inside it.
test switch-committed-allocation {the committed sizes predict the allocation or less at every case, and within 5 % of it at the worst} -body {
    set cell [committed_switch]
    set worst 0.0
    dict for {name figures} [dict get $cell predicted] {
        set worst [expr {max($worst, [dict get $figures error_lsb])}]
    }
    list [expr {$worst <= 0.25}] [expr {$worst >= 0.95 * 0.25}]
} -result {1 1}

test switch-committed-step {the committed sizes settle a full-swing step within a quarter LSB at every case} -body {
    set cell [committed_switch]
    set over {}
    dict for {name figures} [dict get $cell predicted] {
        if {[dict get $figures step_lsb] > 0.25} {
            lappend over $name
        }
    }
    set over
} -result {}

# MIM capacitors for a capacitance: 78.9 fF at 2 fF/um2 with 0.15 um added to
# each side is sqrt(39.45) - 0.15 = 6.131 um, snapped up to 6.14 um
test switch-mim-one {one square MIM capacitor for 78.9 fF} -body {
    ::aquas::bootstrap_switch::capacitor [::aquas::budget::mim sky130] 78.9e-15
} -result {model cap_mim_m3_1 w 6.14 l 6.14 count 1}

# The largest square holds 2e-15 * 30.15^2 = 1818 fF, so 2000 fF takes two
# of sqrt(500) - 0.15 = 22.2107 um, snapped up to 22.22 um
test switch-mim-two {two MIM capacitors past the largest square} -body {
    ::aquas::bootstrap_switch::capacitor [::aquas::budget::mim sky130] 2000e-15
} -result {model cap_mim_m3_1 w 22.22 l 22.22 count 2}

# Sizes and netlist
test switch-netlist-ports {the subcircuit has the documented port order and the MIM top plate on top} -body {
    set text [::aquas::netlist::bootstrap_switch [::aquas::sizes::read $sizes_path] test]
    regexp -line {^\.subckt bootstrap_switch (.*)$} $text -> ports
    list $ports [regexp -line {^xboost1 top bot sky130_fd_pr__cap_mim_m3_1 w=\S+ l=\S+$} $text] \
        [regexp -nocase {\sm\s*=} $text]
} -result {{clk in out vdd vss} 1 0}

test switch-netlist-wells {charge, block and connect sit in the well on top} -body {
    set text [::aquas::netlist::bootstrap_switch [::aquas::sizes::read $sizes_path] test]
    list [regexp -line {^xcharge1 top gate feed top } $text] [regexp -line {^xblock1 feed clk vdd top } $text] \
        [regexp -line {^xconnect1 gate pgate top top } $text]
} -result {1 1 1}

test switch-no-boost {a sizes dict without the boost capacitor fails} -body {
    set sizes [::aquas::sizes::read $sizes_path]
    dict unset sizes bootstrap_switch boost
    ::aquas::netlist::bootstrap_switch $sizes test
} -returnCodes error -result {bootstrap_switch: missing key 'boost'}

test switch-negative-width {a negative width fails with the device named} -body {
    ::aquas::netlist::bootstrap_switch [with_switch switch w -2.0] test
} -returnCodes error -result {bootstrap_switch switch: w '-2.0' is not a positive number}

test switch-nokit-sizes {sizes that name a device the kit lacks fail} -body {
    ::aquas::netlist::bootstrap_switch [with_switch sample model nokit] test
} -returnCodes error -result {bootstrap_switch sample: device 'nokit' is not one of nfet_01v8_lvt, pfet_01v8_lvt}

test switch-nokit-lookup {an on-resistance of a device the kit lacks fails} -body {
    ::aquas::bootstrap_switch::conductance [dict get [switch_cases] ss] nokit 0.35 2.0 1.0 0.5
} -returnCodes error -match glob -result {gmid: no table of nokit at ss in *}

test switch-mim-small {a boost capacitor side just under 2 um fails} -body {
    set sizes [::aquas::sizes::read $sizes_path]
    dict set sizes bootstrap_switch boost w 1.99
    ::aquas::netlist::bootstrap_switch $sizes test
} -returnCodes error -result {bootstrap_switch boost: w 1.99 is outside the 2.0 to 30.0 um of one MIM capacitor}

test switch-mim-large {a boost capacitor side just over 30 um fails} -body {
    set sizes [::aquas::sizes::read $sizes_path]
    dict set sizes bootstrap_switch boost l 30.01
    ::aquas::netlist::bootstrap_switch $sizes test
} -returnCodes error -result {bootstrap_switch boost: l 30.01 is outside the 2.0 to 30.0 um of one MIM capacitor}

test switch-mim-model {a boost capacitor of another model fails} -body {
    set sizes [::aquas::sizes::read $sizes_path]
    dict set sizes bootstrap_switch boost model nokit
    ::aquas::netlist::bootstrap_switch $sizes test
} -returnCodes error -result {bootstrap_switch boost: device 'nokit' is not cap_mim_m3_1}

test switch-missing-cell {a sizes dict without the switch fails} -body {
    set sizes [::aquas::sizes::read $sizes_path]
    dict unset sizes bootstrap_switch
    ::aquas::bootstrap_switch::devices $sizes
} -returnCodes error -result {sizes: no 'bootstrap_switch' cell}

# The bench drives the capacitance that the sizer sized for
test switch-bench-load {the testbench's sampling capacitance is the load of the sizes} -body {
    set channel [open [file join $root xschem switch_tracking.sch]]
    set text [read $channel]
    close $channel
    regexp {csample=([0-9.]+)p} $text -> bench
    near [expr {$bench * 1e3}] [dict get [committed_switch] load_fF] 1e-3
} -result 1

# Wiring of the boosted island: top has vss 3.0, bot 6.0, feed 0.4 and
# pgate 0.2 fF, the gate vss 1.5, out 0.25 and clk 0.03 fF, and the shunt vss
# 1.0 fF. The gate to top is inside the island and bot to vss outside it.
test switch-wiring-read {capacitors of the island by node pair} -body {
    set table [::aquas::wiring::switch_read [file join $root tests cases wiring switch.spice]]
    list [lsort [dict keys [dict get $table top]]] [near [dict get $table top bot] 6.0e-15 1e-9] \
        [near [dict get $table gate clk] 0.03e-15 1e-9] [dict exists $table gate top] [near [dict get $table shunt vss] 1e-15 1e-9]
} -result {{bot feed pgate vss} 1 1 0 1}

test switch-wiring-no-gate {an extraction with nothing on the gate fails} -body {
    ::aquas::wiring::switch_read [file join $root tests cases wiring switch_no_gate.spice]
} -returnCodes error -match glob -result {*: no capacitor on gate in subcircuit bootstrap_switch}

test switch-wiring-wrong-cell {a comparator extraction is not read as a switch} -body {
    ::aquas::wiring::switch_read [file join $root tests cases wiring extracted.spice]
} -returnCodes error -match glob -result {*: no subcircuit bootstrap_switch}

test switch-wiring-negative {a negative wiring entry fails} -body {
    ::aquas::bootstrap_switch::use_wiring {top {vss -1e-15} gate {vss 0} shunt {vss 0}}
} -returnCodes error -result {wiring: top to vss '-1e-15' is not a number of farads at or above zero}

test switch-wiring-unknown-node {a capacitor to a node the switch lacks fails} -body {
    ::aquas::bootstrap_switch::use_wiring {top {vss 1e-15} gate {nokit 1e-15} shunt {vss 0}}
} -returnCodes error -result {wiring: gate has a capacitor to 'nokit', which is not a node outside the island}

test switch-wiring-committed {the committed wiring is the extraction of the committed layout's cell} -body {
    set wiring [::aquas::sizes::read [file join $root sizes switch_wiring.tcl]]
    ::aquas::wiring::switch_node $wiring
    set top [dict get $wiring top]
    expr {[dict get $top bot] == [tcl::mathfunc::max {*}[dict values $top]]}
} -result 1

cleanupTests
