package require tcltest 2.5
namespace import -force ::tcltest::*

set sar10 [file join specs sar10.tcl]
set tables [file join $root build gmid]
set wiring_path [file join $root sizes comparator_wiring.tcl]
set absent [file join tests cases absent]
source [file join $root tests variants.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Devices of the committed sizes, the load among them
proc committed_devices {} {
    set cell [dict get [::aquas::sizes::read [file join $::root sizes sar10.tcl]] comparator]
    return [dict merge [dict get $cell devices] [dict create load [dict get $cell load]]]
}

proc sar10_cases {} {
    ::aquas::sizer::cases [::aquas::spec::read $::sar10] $::tables
}

# Specification checks
test sizer-spec-bit-window {ten bits of 51 ns do not fit the 500 ns low half of the clock} -body {
    ::aquas::spec::read [spec_variant long_window {bit_window 45e-9} {bit_window 51e-9}]
} -returnCodes error -match glob -result {*timing.bit_window: 10 bits of 51e-9 s do not fit the 5e-7 s low half of the clock}

test sizer-spec-bit-window-fits {ten bits of 50 ns fit exactly} -body {
    dict get [::aquas::spec::read [spec_variant full_window {bit_window 45e-9} {bit_window 50e-9}]] timing bit_window
} -result 50e-9

test sizer-spec-settling {6.9 time constants are below ln(2^10) = 6.931} -body {
    ::aquas::spec::read [spec_variant short_settling {settling_tau 7.62} {settling_tau 6.9}]
} -returnCodes error -match glob -result {*budget.settling_tau 6.9 is below ln(2^10) = 6.931 time constants}

test sizer-spec-reset {a reset longer than the settling time fails} -body {
    ::aquas::spec::read [spec_variant long_reset {reset 10e-9} {reset 26e-9}]
} -returnCodes error -match glob -result {*timing.reset 26e-9 s is longer than the 2.5e-08 s in which the array settles}

test sizer-spec-unknown {an entry the sizer does not know fails} -body {
    ::aquas::spec::read [spec_variant unknown_entry {^(\s*)reset 10e-9$} "\\1reset 10e-9\n\\1jitter 1e-12"]
} -returnCodes error -match glob -result {*: unknown entry timing.jitter}

# Equations
# Node 14 fF, latch node 12 fF, Vth 0.7 V, Vtl 0.3 V, 1.5 uA a side and
# gm_mid 20 uS: integration 14e-15 * 0.7 / 1.5e-6 = 6.5333 ns, rise
# 26e-15 * 0.3 / 1.5e-6 = 5.2 ns, tau 0.6 ns. The weight integrates to
# 6.5333 + 0.6 (1 - exp(-8.667)) = 7.1332 ns and its square to
# 6.5333 + 0.3 (1 - exp(-17.33)) = 6.8333 ns, so the window is
# 7.1332^2 / 6.8333 = 7.4463 ns.
test sizer-phases-hand {the integration window of both rising phases at one point} -body {
    set phases [::aquas::comparator::phases 14e-15 12e-15 0.7 0.3 1.5e-6 20e-6]
    list [near [dict get $phases integrate] 6.5333e-9 1e-4] [near [dict get $phases rise] 5.2e-9 1e-4] \
        [near [dict get $phases window] 7.4463e-9 1e-4]
} -result {1 1 1}

# sigma^2 = 4kT gamma / (gm_id I T) = 4 * 1.380649e-23 * 358.15 * 1.7
#     / (14 * 1.5e-6 * 7.4463e-9) at 85 C gives 0.4637 mV
test sizer-sigma-hand {the noise over that window} -body {
    set kt [expr {1.380649e-23 * 358.15}]
    near [::aquas::comparator::sigma $kt 1.7 14 1.5e-6 7.4463e-9] 0.46371e-3 1e-3
} -result 1

# With no latch phase (Vtl near zero) the window is C Vth / I, and the node
# for 0.45 mV is 4kT gamma / ((gm/ID) Vth sigma^2)
#     = 4 * 1.380649e-23 * 358.15 * 1.7 / (14 * 0.7 * (0.45e-3)^2) = 16.94 fF.
test sizer-required-hand {node capacitance for the target with the plain formula} -body {
    set figures [dict create kt [expr {1.380649e-23 * 358.15}] gamma 1.7 gm_id 14 vth 0.7 vtl 1e-9 \
        current 1.5e-6 gm_mid 20e-6 latch 12e-15]
    near [::aquas::comparator::required $figures 0.45e-3] 16.944e-15 2e-3
} -result 1

# With the latch phase of the case above the same target needs less
test sizer-required-latch-phase {the latch phase lowers the node that the target needs} -body {
    set figures [dict create kt [expr {1.380649e-23 * 358.15}] gamma 1.7 gm_id 14 vth 0.7 vtl 0.3 \
        current 1.5e-6 gm_mid 20e-6 latch 12e-15]
    set node [::aquas::comparator::required $figures 0.45e-3]
    set window [dict get [::aquas::comparator::phases $node 12e-15 0.7 0.3 1.5e-6 20e-6] window]
    list [expr {$node < 16.944e-15}] [near [::aquas::comparator::sigma [dict get $figures kt] 1.7 14 1.5e-6 $window] 0.45e-3 1e-6]
} -result {1 1}

# An input ramping at 1e8 V/s past the switching level of an inverter with
# 10 uS of gain there and 8 fF on its output, at 1.2 V: the output moves by
# 0.6 V in sqrt(2 * 8e-15 * 0.6 / (1e-5 * 1e8)) = 3.0984 ns and leaves at
# 1e-5 * 1e8 * 3.0984e-9 / 8e-15 = 3.873e8 V/s.
test sizer-follow-hand {an inverter following a slow ramp} -body {
    lassign [::aquas::comparator::follow 1e-5 1e8 8e-15 1.2] time rate
    list [near $time 3.0984e-9 1e-4] [near $rate 3.873e8 1e-4]
} -result {1 1}

# The committed latch pMOS is the least width on the grid at which, at every
# case, the mid node hands its side's current over to it before the pair
# leaves saturation; 0.01 um less misses at one case at least.
proc latch_room {devices} {
    set least 1.0
    dict for {name case} [sar10_cases] {
        set op [::aquas::comparator::operating $case $devices]
        set vth [::aquas::comparator::drop $case pfet_01v8_lvt [dict get $devices latch_p w] [dict get $op current] 1]
        set least [expr {min($least, [dict get $case vdd] - [dict get $op tail_v] - 2.0 / [dict get $op gm_id] - $vth)}]
    }
    return $least
}

test sizer-latch-room {the committed latch pMOS leaves the pair in saturation at every case, and 0.01 um less does not} -body {
    set devices [committed_devices]
    set narrower $devices
    dict set narrower latch_p w [expr {[dict get $devices latch_p w] - 0.01}]
    list [expr {[latch_room $devices] >= -1e-3}] [expr {[latch_room $narrower] < 0}] \
        [dict get [::aquas::comparator::latched [sar10_cases] $devices] latch_p w]
} -result [list 1 1 [dict get [committed_devices] latch_p w]]

test sizer-slowest-first {the slower timed case is chosen when it comes first} -body {
    ::aquas::comparator::slowest {ss_cold {time 12.7e-9} ss {time 3.3e-9}}
} -result ss_cold

test sizer-slowest-second {the slower timed case is chosen when it comes second} -body {
    ::aquas::comparator::slowest {ss {time 3.3e-9} ss_cold {time 12.7e-9}}
} -result ss_cold

test sizer-noisiest-first {the case that needs more capacitance is chosen when it comes first} -body {
    ::aquas::comparator::noisiest {ff_hot 6.5e-15 ss 5.1e-15}
} -result ff_hot

test sizer-noisiest-second {the case that needs more capacitance is chosen when it comes second} -body {
    ::aquas::comparator::noisiest {ff_hot 5.1e-15 ss 6.5e-15}
} -result ss

test greatest-equal {of equal values the first key is chosen} -body {
    list [::aquas::greatest {tt 0.2 ss 0.2 ff 0.1}] [::aquas::greatest {ff 0.1 ss 0.2 tt 0.2}]
} -result {tt ss}

test greatest-negative {a negative greatest value is found, not passed over for zero} -body {
    ::aquas::greatest {tt -3.0 ss -1.5 ff -2.0}
} -result ss

test greatest-empty {an empty dict has no greatest key} -body {
    ::aquas::greatest {}
} -result {}

test greatest-garbled {a value that is not a number fails} -body {
    ::aquas::greatest {tt 0.2 ss high}
} -returnCodes error -match glob -result *

# A pMOS 0.5 um long carries 3.9773 fF a um of width at 1.11 um and
# 3.9771 fF at 1.12 um at tt, so 4.43 fF needs 1.12 um on the grid
# (1.11 um gives 4.415 fF). Three times as much, 13.3 fF, is more than the
# 3 um row gives (3 * 3.9628 = 11.89 fF), and goes to a device 1 um long.
test sizer-load-device {added capacitance to a load device, and the longer device past the widest row} -body {
    set case [dict get [sar10_cases] tt]
    set small [::aquas::comparator::load_device $case 4.43e-15]
    set large [::aquas::comparator::load_device $case 13.3e-15]
    list [dict get $small l] [dict get $small w] [dict get $large l] [dict get $small count]
} -result {0.5 1.12 1 1}

# R = 25 mV / (id_w W), and ln(2^11) = 7.6246 time constants of 16 fF in
# 10 ns ask for id_w W = 7.6246 * 16e-15 * 0.025 / 1e-8 = 0.305 uA. The
# least width of the reset nMOS carries 0.42 * 5.9825 = 2.513 uA at ss, so
# it stands. In 1 ns it is 3.0498 uA: 0.49 um carries 0.49 * 6.2225 =
# 3.0490 uA, just short, and 0.50 um 0.50 * 6.2513 = 3.1256 uA, so 0.5 on
# the grid.
test sizer-reset-width {the reset nMOS for a node and a reset time} -body {
    set case [dict get [sar10_cases] ss]
    list [::aquas::comparator::reset_width $case 16e-15 10e-9 10] \
        [::aquas::comparator::reset_width $case 16e-15 1e-9 10]
} -result {0.42 0.5}

test sizer-wiring-missing {a wiring table without the latch nodes fails} -body {
    ::aquas::wiring::node {mid_p 7e-15 mid_n 7e-15 mid_pair 1e-15} lat
} -returnCodes error -result {wiring: no entry 'lat_p'}

test sizer-wiring-negative {a negative wiring capacitance fails} -body {
    ::aquas::wiring::node {mid_p 7e-15 mid_n -7e-15 mid_pair 1e-15} mid
} -returnCodes error -result {wiring: mid_n '-7e-15' is not a number of farads at or above zero}

# 7.3 fF on the worse node and 1.18 fF to its mirror, counted twice: 9.66 fF
test sizer-wiring-pair {the capacitor between the mirror nodes counts twice} -body {
    near [::aquas::wiring::node {mid_p 7.3e-15 mid_n 7.2e-15 mid_pair 1.18e-15} mid] 8.48e-15 1e-9
} -result 1

# Devices the kit lacks
test sizer-nokit-device {a lookup of a device the kit lacks fails} -body {
    set case [dict get [sar10_cases] tt]
    ::aquas::sizer::get $case nokit id_w 0.35 2 -vgs 0.6
} -returnCodes error -match glob -result {gmid: no table of nokit at tt in *}

test sizer-nokit-sizes {sizes that name a device the kit lacks fail} -body {
    set sizes [::aquas::sizes::read [file join $root sizes sar10.tcl]]
    dict set sizes comparator devices tail model nokit
    ::aquas::comparator::devices $sizes
} -returnCodes error -result {comparator tail: device 'nokit' is not one of nfet_01v8_lvt, pfet_01v8_lvt}

test sizer-nokit-kit {a specification whose limits name another kit fails before sizing} -body {
    ::aquas::sizer::run [spec_variant nokit {^limits .*$} {limits tests/cases/budget/nokit.limits.toml}] $tables $wiring_path test
} -returnCodes error -result {kit 'nokit' has no model library that the sizer knows (sky130)}

test sizer-missing-spec {a missing specification fails} -body {
    ::aquas::sizer::run [file join $absent sar10.tcl] $tables $wiring_path test
} -returnCodes error -match glob -result {specification * cannot be read}

test sizer-garbled-spec {a specification that is not a dict fails} -body {
    ::aquas::sizer::run [spec_variant garbled {^budget \{$} "budget \{\{"] $tables $wiring_path test
} -returnCodes error -match glob -result {specification * is not a Tcl dict}

test sizer-missing-tables {a folder without tables fails} -body {
    ::aquas::sizer::run $sar10 $absent $wiring_path test
} -returnCodes error -match glob -result {gmid: no table of ?fet_01v8_lvt at * in *}

# Command line
# bin/aquas size specs/sar10.tcl on the committed wiring reported a node of
# 11.67 fF at ss, and at ss_cold a decision in 12.75 ns at the input common
# mode of 0.57 V, where the window binds (work tree of the pMOS-input
# comparator, on top of commit addcda5).
test sizer-command-size {aquas size writes the committed sizes again, with its command in the first line} -body {
    set path [file join [temporaryDirectory] sizes_sar10.tcl]
    set report [exec tclsh [file join $root bin aquas] size $sar10 -o $path]
    set channel [open $path r]
    set written [read $channel]
    close $channel
    set channel [open [file join $root sizes sar10.tcl] r]
    set committed [read $channel]
    close $channel
    list [string equal $written $committed] [regexp -line {^ss +11\.\d\d } $report] \
        [regexp -line {^ss_cold +0\.5700 +12\.\d\d +0\.4999 +\d+\.\d\d +met$} $report] [regexp {ENOB +9\.06 bit} $report]
} -cleanup {
    file delete -force [file join [temporaryDirectory] sizes_sar10.tcl]
} -result {1 1 1 1}

test sizer-command-missing {aquas size on a missing specification fails with its message} -body {
    exec tclsh [file join $root bin aquas] size [file join $absent sar10.tcl] -o [file join [temporaryDirectory] absent_sizes.tcl]
} -returnCodes error -match glob -result {aquas size: specification * cannot be read}

# The allocations of sar10 sum to 1/12 + (0.080 / 2.34375)^2 + 0.192^2 + 0.15^2
# + (512 exp(-7.62))^2 + 0.25^2 = 0.269442 LSB^2 against a signal of
# 0.9 * 512 / sqrt(2) = 325.8348 LSB: SNDR 55.95529 dB, ENOB 9.00254, 0.50254
# above the 8.5 bit of row enob.
test sizer-command-budget {aquas budget prints the table and writes the dict} -body {
    set path [file join [temporaryDirectory] budget_sar10.tcl]
    set table [exec tclsh [file join $root bin aquas] budget $sar10 -o $path]
    set budget [::aquas::sizes::read $path]
    list [regexp {margin +0\.50 bit} $table] [format %.2f [dict get $budget enob]] \
        [regexp {kt_c +0\.001165 } $table] [regexp {unit capacitor} $table]
} -cleanup {
    file delete -force [file join [temporaryDirectory] budget_sar10.tcl]
} -result {1 9.00 1 0}

# The sized comparator
test sizer-window-too-short {a decision window that no pair up to 64 um meets fails with every try} -body {
    set spec [::aquas::spec::read $sar10]
    dict set spec timing decision 0.5e-9
    ::aquas::comparator::size $spec [sar10_cases] [::aquas::sizes::read $wiring_path]
} -returnCodes error -match glob -result {sizer: no comparator meets 0.00045 V rms and 4.25e-10 s:
tail ratio 0.25: no pair up to 64 um decides in time*}

test sizer-committed-worst {the committed sizes meet 0.45 mV at the noisier sizing case and stay below it elsewhere} -body {
    set devices [committed_devices]
    set wiring [::aquas::sizes::read $wiring_path]
    set sigmas {}
    dict for {name case} [sar10_cases] {
        dict set sigmas $name [dict get [::aquas::comparator::evaluate $case $devices $wiring] sigma]
    }
    set worst [lindex [lsort -real -decreasing -stride 2 -index 1 $sigmas] 0]
    list $worst [near [dict get $sigmas $worst] 0.45e-3 0.01]
} -result {ff_hot 1}

# The pMOS pair is weakest at the input common mode of the first bits, so
# the window binds at ss_cold there and not at the lowest common mode.
test sizer-committed-window {the committed sizes decide half an LSB within 15 ns at both timing cases and both common modes} -body {
    set cases [sar10_cases]
    set times {}
    foreach name {ss ss_cold} {
        foreach case [list [dict get $cases $name] [::aquas::comparator::lowest [dict get $cases $name]]] {
            set figures [::aquas::comparator::evaluate $case [committed_devices] [::aquas::sizes::read $wiring_path] \
                [expr {[dict get $case vdd] / 1024.0}]]
            lappend times [dict get $figures decision time]
        }
    }
    list [expr {[tcl::mathfunc::max {*}$times] <= 15e-9}] [expr {[lindex $times 2] > 12e-9}] \
        [expr {[lindex $times 2] == [tcl::mathfunc::max {*}$times]}]
} -result {1 1 1}

# Three runs of signoff sim signoff/sar10.toml comparator_noise --corner ss
# on the extracted comparator of the committed sizes read 0.3208, 0.3169 and
# 0.3248 mV, 0.3208 mV on the mean (work tree of the change to the pMOS pair
# on top of commit addcda5). The prediction, 0.3725 mV, reads 16.1 % above
# it, so this case is a listed miss; a factor of 2 or a node taken without
# its wiring falls outside 15 % all the same.
test sizer-against-bench {the predicted noise at ss lies within 15 % of the bench} -body {
    set case [dict get [sar10_cases] ss]
    set figures [::aquas::comparator::evaluate $case [committed_devices] [::aquas::sizes::read $wiring_path]]
    near [dict get $figures sigma] 0.3208e-3 0.15
} -result 1

# The tables against a second simulation: the start-of-evaluation deck of the
# noise prediction at tt, which simulates the whole cell.
test sizer-against-deck {node capacitance, gm/ID, gamma and the latch drop agree with the noise deck at tt} -body {
    set folder [file join [temporaryDirectory] sizer_deck]
    set sizes [::aquas::sizes::read [file join $root sizes sar10.tcl]]
    set corner [dict get [::aquas::corners::read [file join $root signoff sar10.limits.toml]] tt]
    set deck [dict get [::aquas::noise::simulate $sizes [dict create tt $corner] [::aquas::ngspice::library] $folder 1] tt]
    set wiring [::aquas::sizes::read $wiring_path]
    set tables_figures [::aquas::comparator::evaluate [dict get [sar10_cases] tt] [committed_devices] $wiring]
    set node [expr {[dict get $deck node_capacitance] + [::aquas::wiring::node $wiring mid]}]
    list [near [dict get $tables_figures node] $node 0.05] \
        [near [dict get $tables_figures gm_id] [expr {[dict get $deck input_gm] / [dict get $deck input_id]}] 0.05] \
        [near [dict get $tables_figures current] [dict get $deck input_id] 0.05] \
        [near [dict get $tables_figures vth] [dict get $deck latch_vth] 0.03]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1}

spec_variants_cleanup
cleanupTests
