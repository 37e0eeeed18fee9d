package require tcltest 2.5
namespace import -force ::tcltest::*

set sizes [::aquas::sizes::read [file join $root sizes sar10.tcl]]
set wiring_cases [file join $root tests cases wiring]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Figures of a deck for gamma 1.5, gm 150 uS and ID 8 uA a side, 35 fF of
# devices and 29 fF of load on the node, and a 0.62 V latch threshold.
# The output density is sqrt(2 * 4kT * gamma * gm) * 10 ohm at 27 C.
set figures {input_gm 1.5e-4 input_id 8e-6 latch_vth 0.62 load_cgg 29e-15
    node_capacitance 35e-15 onoise 2.7311595e-11}
set wiring {mid_p 10e-15 mid_n 9e-15 mid_pair 1e-15}

# sigma^2 = 4 * 1.380649e-23 * 300.15 * 1.5 / (18 * 45e-15 * 0.6) gives 0.2262 mV
test noise-sigma-hand {the integrated noise formula at one point} -body {
    near [::aquas::noise::sigma 1.5 18 45e-15 0.6 27] 0.22619e-3 1e-3
} -result 1

test noise-sigma-zero-capacitance {a node of no capacitance fails} -body {
    ::aquas::noise::sigma 1.5 18 0 0.6 27
} -returnCodes error -result {noise: capacitance '0' is not a positive number}

# Hand calculation: node 35 + 10 + 1 = 46 fF (the pair counts twice), share
# 29 / 46, sigma 0.2156 mV, halved node 31.5 fF and 0.2606 mV.
test noise-predict-hand {node, share and both sigmas of one corner} -body {
    set prediction [::aquas::noise::predict $figures $wiring 27]
    list [near [dict get $prediction node_ff] 46 1e-6] [near [dict get $prediction share] 0.63043 1e-4] \
        [near [dict get $prediction gamma] 1.5 1e-4] [near [dict get $prediction gm_over_id] 18.75 1e-6] \
        [near [dict get $prediction sigma_mv] 0.21563 1e-3] [near [dict get $prediction halved_mv] 0.26058 1e-3]
} -result {1 1 1 1 1 1}

test noise-predict-missing {a deck figure that is missing fails} -body {
    ::aquas::noise::predict [dict remove $figures latch_vth] $wiring 27
} -returnCodes error -result {noise: figure 'latch_vth' is missing}

test noise-predict-negative {a negative deck figure fails} -body {
    ::aquas::noise::predict [dict replace $figures load_cgg -29e-15] $wiring 27
} -returnCodes error -result {noise: figure load_cgg '-29e-15' is not a positive number}

test noise-wiring-missing {a wiring table without the pair coupling fails} -body {
    ::aquas::wiring::node {mid_p 1e-15 mid_n 1e-15} mid
} -returnCodes error -result {wiring: no entry 'mid_pair'}

test noise-wiring-larger-side {the larger mid node sets the wiring, in either order} -body {
    list [::aquas::wiring::node {mid_p 3e-15 mid_n 2e-15 mid_pair 1e-15} mid] \
        [::aquas::wiring::node {mid_p 2e-15 mid_n 3e-15 mid_pair 1e-15} mid]
} -result {4e-15 4e-15}

test noise-worst-first {the noisier corner is picked when it comes first} -body {
    ::aquas::noise::worst {ss {sigma_mv 0.25} tt {sigma_mv 0.21}}
} -result ss

test noise-worst-last {the noisier corner is picked when it comes last} -body {
    ::aquas::noise::worst {tt {sigma_mv 0.21} ss {sigma_mv 0.25}}
} -result ss

test noise-worst-empty {no prediction at all fails} -body {
    ::aquas::noise::worst {}
} -returnCodes error -result {noise: no prediction to choose from}

test noise-no-load {sizes without a load capacitor fail} -body {
    set unloaded $sizes
    ::aquas::noise::deck [dict unset unloaded comparator load] nokit.lib {process tt vdd 1.2 temp 27}
} -returnCodes error -result {comparator: missing key 'load'}

test noise-negative-load {sizes with a negative load width fail} -body {
    set negative $sizes
    ::aquas::noise::deck [dict set negative comparator load w -2.0] nokit.lib {process tt vdd 1.2 temp 27}
} -returnCodes error -result {comparator load: w '-2.0' is not a positive number}

# an input device of the committed sizes, 2.63 um wide: ad = 2.63 * 0.29 = 0.7627 um2,
# pd = 2 * (2.63 + 0.29) = 5.84 um
test noise-deck-junctions {the prediction deck gives every device its junctions} -body {
    set deck [::aquas::noise::deck $sizes nokit.lib {process tt vdd 1.2 temp 27}]
    list [regexp -line {^xinput_p1 .* w=2.63 l=0.35 nf=1 ad=0.7627 as=0.7627 pd=5.84 ps=5.84$} $deck] \
        [expr {[regexp -all -line {^x\S+ .* ad=} $deck] == [llength [::aquas::comparator::devices $sizes]]}]
} -result {1 1}

test noise-cases-hot {the fast corner is added at the hottest temperature of the range} -body {
    set cases [::aquas::corners::cases {tt {process tt vdd 1.2 temp 27} ff {process ff vdd 1.26 temp -40}
        ss {process ss vdd 1.14 temp 85}}]
    list [dict keys $cases] [dict get $cases ff_hot]
} -result {{tt ff ss ff_hot ss_cold} {process ff vdd 1.26 temp 85}}

test noise-parse {every figure of a log is read} -body {
    ::aquas::noise::parse "input_gm = 1.5e-04\ninput_id = 8e-06\nload_cgg = 2.9e-14\nlatch_vth = 6.2e-01\nnode_capacitance = 3.5e-14\nonoise = 2.7e-11\n"
} -result {input_gm 1.5e-04 input_id 8e-06 load_cgg 2.9e-14 latch_vth 6.2e-01 node_capacitance 3.5e-14 onoise 2.7e-11}

test noise-parse-missing {a log without the noise figure fails} -body {
    ::aquas::noise::parse "input_gm = 1.5e-04\ninput_id = 8e-06\nload_cgg = 2.9e-14\nlatch_vth = 6.2e-01\nnode_capacitance = 3.5e-14\n"
} -returnCodes error -result {noise: the deck printed no 'onoise'}

test noise-parse-garbled {a figure that is not a number fails} -body {
    ::aquas::noise::parse "input_gm = nan\n"
} -returnCodes error -result {noise: figure input_gm 'nan' is not a number}

test noise-parse-twice {a figure printed twice fails} -body {
    ::aquas::noise::parse "onoise = 1e-11\nonoise = 2e-11\n"
} -returnCodes error -result {noise: figure 'onoise' is printed twice}

test wiring-read {capacitors on the mid nodes add up, the pair counted on both} -body {
    set totals [::aquas::wiring::read [file join $wiring_cases extracted.spice]]
    list [near [dict get $totals mid_p] 3.5e-15 1e-9] [near [dict get $totals mid_n] 3.5e-15 1e-9] \
        [near [dict get $totals mid_pair] 0.5e-15 1e-9]
} -result {1 1 1}

test wiring-read-inputs {the inputs add up with their pair, and the tail leaves out its coupling to them} -body {
    set totals [::aquas::wiring::read [file join $wiring_cases extracted.spice]]
    list [near [dict get $totals inp] 1.1e-15 1e-9] [near [dict get $totals inn] 1.1e-15 1e-9] \
        [near [dict get $totals in_pair] 0.8e-15 1e-9] [near [dict get $totals tail] 0.4e-15 1e-9]
} -result {1 1 1 1}

test wiring-read-outputs {the first inverters' outputs add up with their pair, and the clock's complement takes every capacitor on it} -body {
    set totals [::aquas::wiring::read [file join $wiring_cases extracted.spice]]
    list [near [dict get $totals outb_p] 1.6e-15 1e-9] [near [dict get $totals outb_n] 1.3e-15 1e-9] \
        [near [dict get $totals outb_pair] 0.1e-15 1e-9] [near [dict get $totals clkb] 4.0e-15 1e-9] \
        [near [dict get $totals outp] 0.7e-15 1e-9] [near [dict get $totals outn] 0.9e-15 1e-9] \
        [near [dict get $totals out_pair] 0.2e-15 1e-9]
} -result {1 1 1 1 1 1 1}

test wiring-single-missing {a table without the clock's complement fails} -body {
    ::aquas::wiring::single {tail 1e-15} clkb
} -returnCodes error -result {wiring: no entry 'clkb'}

test wiring-single-negative {a negative single entry fails} -body {
    ::aquas::wiring::single {clkb -1e-15} clkb
} -returnCodes error -result {wiring: clkb '-1e-15' is not a number of farads at or above zero}

test wiring-inputs-missing {a table without the tail fails} -body {
    ::aquas::wiring::inputs {inp 1e-15 inn 1e-15 in_pair 0.5e-15}
} -returnCodes error -result {wiring: no entry 'tail'}

test wiring-inputs-negative {a negative input entry fails} -body {
    ::aquas::wiring::inputs {inp 1e-15 inn -1e-15 in_pair 0.5e-15 tail 1e-15}
} -returnCodes error -result {wiring: inn '-1e-15' is not a number of farads at or above zero}

test wiring-inputs-garbled {a garbled input entry fails} -body {
    ::aquas::wiring::inputs {inp 1e-15x inn 1e-15 in_pair 0.5e-15 tail 1e-15}
} -returnCodes error -result {wiring: inp '1e-15x' is not a number of farads at or above zero}

test wiring-inputs-pair-larger {a pair larger than one of its nodes fails} -body {
    ::aquas::wiring::inputs {inp 1e-15 inn 0.4e-15 in_pair 0.5e-15 tail 1e-15}
} -returnCodes error -result {wiring: in_pair 0.5e-15 is more than all of inn, 0.4e-15}

test wiring-garbled {a capacitor line without a value fails with its line number} -body {
    ::aquas::wiring::read [file join $wiring_cases garbled.spice]
} -returnCodes error -match glob -result {*garbled.spice:4: cannot read capacitor line 'C1 clk mid_p'}

test wiring-bad-value {a value that is not a capacitance fails} -body {
    ::aquas::wiring::read [file join $wiring_cases bad_value.spice]
} -returnCodes error -match glob -result {*bad_value.spice:4: 'fast' is not a capacitance}

test wiring-no-node {an extraction with nothing on a mid node fails} -body {
    ::aquas::wiring::read [file join $wiring_cases no_mid_n.spice]
} -returnCodes error -match glob -result {*: no capacitor on mid_n in subcircuit comparator}

test wiring-missing {a missing extraction fails} -body {
    ::aquas::wiring::read [file join $wiring_cases absent.spice]
} -returnCodes error -match glob -result {extracted netlist * cannot be read}

# The kit is simulated from here on, and a missing kit or ngspice fails.
test noise-simulate-no-library {a model library that does not exist fails the run} -body {
    set folder [file join [temporaryDirectory] noise_nokit]
    ::aquas::noise::simulate $sizes {tt {process tt vdd 1.2 temp 27}} /nonexistent/nokit.lib.spice $folder 1
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {noise: *}

# The bench read 0.2946, 0.3033 and 0.2968 mV at tt on the extracted
# comparator, 0.2982 mV on the mean (signoff sim signoff/sar10.toml
# comparator_noise --corner tt, in the work tree of the change to the pMOS
# pair on top of commit addcda5). The deck's plain formula leaves out the
# latch phase and reads 0.450 mV, 51 % above it, so this case is a listed
# miss. A factor of 2 either way still falls outside 35 %. The deck counts
# only the intrinsic gate capacitance of the loads, 14 % of the node, so a
# share swapped with the core's 86 %, or a node without its loads, falls
# outside.
test noise-against-bench {the prediction at tt lies within 35 % of the bench} -body {
    set folder [file join [temporaryDirectory] noise_tt]
    set wiring_table [::aquas::sizes::read [file join $root sizes comparator_wiring.tcl]]
    set corner [dict get [::aquas::corners::read [file join $root signoff sar10.limits.toml]] tt]
    set figures [::aquas::noise::simulate $sizes [dict create tt $corner] [::aquas::ngspice::library] $folder 1]
    set prediction [::aquas::noise::predict [dict get $figures tt] $wiring_table 27]
    set share [dict get $prediction share]
    list [near [dict get $prediction sigma_mv] 0.2982 0.35] [expr {$share > 0.08 && $share < 0.16}]
} -cleanup {
    file delete -force $folder
} -result {1 1}

cleanupTests
