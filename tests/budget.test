package require tcltest 2.5
namespace import -force ::tcltest::*

set sar10 [file join $root specs sar10.tcl]
set cases [file join tests cases budget]
source [file join $root tests variants.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc source_power {budget name} {
    dict get $budget sources $name lsb2
}

# The sar10 specification with one allocation changed
proc sar10_with {name value} {
    set spec [::aquas::spec::read $::sar10]
    dict set spec budget $name $value
    return $spec
}

# kit figures
test budget-mim-sky130 {the MIM figures of the kit's nominal files} -body {
    set mim [::aquas::budget::mim sky130]
    list [near [dict get $mim density] 2e-15 1e-9] [near [dict get $mim dw] 0.15 1e-9] \
        [near [dict get $mim matching] 4.7e-3 1e-9]
} -result {1 1 1}

test budget-mim-nokit {a kit other than sky130 fails} -body {
    ::aquas::budget::mim nokit
} -returnCodes error -result {kit 'nokit' has no model library that the sizer knows (sky130)}

test budget-nokit-spec {a specification whose limits name another kit fails} -body {
    ::aquas::budget::run [spec_variant nokit {^limits .*$} {limits tests/cases/budget/nokit.limits.toml}]
} -returnCodes error -result {kit 'nokit' has no model library that the sizer knows (sky130)}

test budget-mim-missing-file {a kit without its capacitor parameters fails naming the file} -setup {
    set saved_root $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $cases pdk]
} -body {
    ::aquas::budget::mim sky130
} -cleanup {
    set env(PDK_ROOT) $saved_root
} -returnCodes error -result "budget: kit file [file join $cases pdk sky130A libs.tech combined continuous parameters_cap_nom.spice] cannot be read for sw_cap_mim_ca, sw_cap_mim_dw"

test budget-parameters-both-forms {a continued line and a braced .param are both read} -body {
    ::aquas::budget::parameters "* matching\n.param\n+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor\n.param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)\n" \
        kit.spice {sw_mm_cmim sw_cap_mim_ca}
} -result {sw_mm_cmim 4.700e-03 sw_cap_mim_ca 2e-15}

test budget-parameters-missing {text without sw_mm_cmim fails naming it} -body {
    ::aquas::budget::parameters ".param\n+ sw_mm_cvpp = 9.000e-03 ;  Vertical Plate capacitors\n* + sw_mm_cmim = 4.700e-03\n" \
        models_global.spice sw_mm_cmim
} -returnCodes error -result {budget: models_global.spice has no entry sw_mm_cmim}

test budget-parameters-garbled {a value that does not start with a number fails with its line} -body {
    ::aquas::budget::parameters "* capacitors\n.param sw_cap_mim_ca = {ca_nominal+corner_factor*0.0}\n" \
        parameters_cap_nom.spice sw_cap_mim_ca
} -returnCodes error -result {budget: parameters_cap_nom.spice:2: cannot read sw_cap_mim_ca '{ca_nominal+corner_factor*0.0}'}

# sar10 worked out apart from the module, at 27 C (kT = 4.14402e-21 J), LSB = 2.4 V / 1024 = 2.34375 mV:
#   unit side sqrt(15) + 0.15 = 4.022983 um, 2 fF/um2 * 16.18440 um2 = 32.3688 fF
#   array side 512 units = 16.5728 pF
#   quantisation 1/12 = 0.0833333
#   kT/C 2 * 4.14402e-21 / 16.5728e-12 = 5.00098e-10 V^2 = 9.1040e-5 LSB^2
#   comparator (0.45 / 2.34375)^2 = 0.192^2 = 0.036864
#   mismatch su = 4.7e-3 / 4.022983 = 1.168287e-3. Per code one side's sum is
#     T x (1 - x) su^2, whose mean over x = k/T is (T^2 - 1) / (6T) su^2, with
#     T = 512: 85.33301 * 1.364895e-6 = 1.16471e-4, both sides 2.32941e-4
#   settling 512 * exp(-7.62) = 0.251157 LSB, 0.0630800
#   switch 0.25^2 = 0.0625
#   total 0.246101, rms 0.496086 LSB = 1.16270 mV
#   signal 0.9 * 512 / sqrt(2) = 325.8348 LSB
#   SNDR 50.25995 + 6.08887 = 56.34882 dB, ENOB 9.06791, margin 0.56791
#   allowed at 8.5 bit: SNDR 52.93 dB, 0.763675 V / 10^(52.93 / 20) = 1.72349 mV
test budget-sar10-hand {every figure of the sar10 budget} -body {
    set budget [::aquas::budget::run $sar10]
    list [near [dict get $budget lsb_v] 2.34375e-3 1e-9] [dict get $budget temp] \
        [near [dict get $budget unit_fF] 32.3688 1e-5] [near [dict get $budget side_pF] 16.5728 1e-5] \
        [near [dict get $budget unit_sigma] 1.168287e-3 1e-5] \
        [dict keys [dict get $budget sources]] \
        [near [source_power $budget quantisation] 0.0833333 1e-5] \
        [near [source_power $budget kt_c] 9.1040e-5 1e-4] \
        [near [source_power $budget comparator] 0.036864 1e-6] \
        [near [source_power $budget cdac_mismatch] 2.32941e-4 1e-5] \
        [near [source_power $budget settling] 0.0630800 1e-5] \
        [near [source_power $budget switch_distortion] 0.0625 1e-9] \
        [near [dict get $budget sources comparator mv_rms] 0.45 1e-6] \
        [near [dict get $budget total_lsb2] 0.246101 1e-5] [near [dict get $budget rms_lsb] 0.496086 1e-5] \
        [near [dict get $budget rms_mv] 1.16270 1e-5] [near [dict get $budget signal_lsb] 325.8348 1e-6] \
        [near [dict get $budget sndr_db] 56.34882 1e-6] [near [dict get $budget enob] 9.06791 1e-6] \
        [dict get $budget target] [near [dict get $budget margin] 0.56791 1e-4] \
        [near [dict get $budget allowed_mv] 1.72349 1e-5]
} -result {1 27 1 1 1 {quantisation kt_c comparator cdac_mismatch settling switch_distortion} 1 1 1 1 1 1 1 1 1 1 1 1 1 8.5 1 1}

# sar8 worked out apart from the module, at 85 C (kT = 4.94479e-21 J), LSB = 3.6 V / 256 = 14.0625 mV:
#   unit side 2 + 0.15 = 2.15 um, 2 fF/um2 * 4.6225 um2 = 9.245 fF
#   array side 128 units = 1.18336 pF
#   quantisation 0.0833333
#   kT/C 2 * 4.94479e-21 / 1.18336e-12 = 8.35720e-9 V^2 = 4.22607e-5 LSB^2
#   comparator (1.5 / 14.0625)^2 = 0.106667^2 = 0.0113778
#   mismatch su = 4.7e-3 / 2.15 = 2.186047e-3, T = 128:
#     2 * 4.778800e-6 * 16383 / 768 = 2.03883e-4
#   settling 128 * exp(-7) = 0.116721 LSB, 0.0136238
#   switch 0.15^2 = 0.0225
#   total 0.131081, rms 0.362051 LSB = 5.09134 mV
#   signal 0.8 * 128 / sqrt(2) = 72.40773 LSB
#   SNDR 10 log10(72.40773^2 / 0.131081) = 46.0203 dB, ENOB 7.35221 against
#   the 7.0 of its limits, margin 0.35221
#   allowed at 7.0 bit: SNDR 43.9 dB, 1.018234 V / 10^(43.9 / 20) = 6.49901 mV
test budget-sar8-hand {resolution, supply, temperature and limits are parameters} -body {
    set budget [::aquas::budget::run [file join $cases sar8.tcl]]
    list [near [dict get $budget lsb_v] 14.0625e-3 1e-9] [dict get $budget temp] \
        [near [dict get $budget unit_fF] 9.245 1e-6] [near [dict get $budget side_pF] 1.18336 1e-6] \
        [near [source_power $budget quantisation] 0.0833333 1e-5] \
        [near [source_power $budget kt_c] 4.22607e-5 1e-4] \
        [near [source_power $budget comparator] 0.0113778 1e-5] \
        [near [source_power $budget cdac_mismatch] 2.03883e-4 1e-5] \
        [near [source_power $budget settling] 0.0136238 1e-5] \
        [near [source_power $budget switch_distortion] 0.0225 1e-9] \
        [near [dict get $budget total_lsb2] 0.131081 1e-5] [near [dict get $budget rms_mv] 5.09134 1e-5] \
        [near [dict get $budget signal_lsb] 72.40773 1e-6] [near [dict get $budget sndr_db] 46.0203 1e-5] \
        [near [dict get $budget enob] 7.35221 1e-5] [dict get $budget target] \
        [near [dict get $budget margin] 0.35221 1e-4] [near [dict get $budget allowed_mv] 6.49901 1e-5]
} -result {1 85 1 1 1 1 1 1 1 1 1 1 1 1 1 7.0 1 1}

# 2kT / C_side = 5.00098e-10 V^2, 9.1040e-5 LSB^2 at sar10. kT / C_side would
# give 4.5520e-5 and kT / (2 C_side) 2.2760e-5, both far outside 0.1 %.
test budget-ktc-both-sides {kT/C counts both sides of the array, each kT/C_side} -body {
    set budget [::aquas::budget::run $sar10]
    set volts [expr {[dict get $budget sources kt_c mv_rms] * 1e-3}]
    list [near [expr {$volts ** 2}] 5.00098e-10 1e-3] [near [source_power $budget kt_c] 9.1040e-5 1e-3]
} -result {1 1}

# Powers add to 0.246101 LSB^2, while the square of the summed amplitudes
# (0.28868 + 0.00954 + 0.192 + 0.01526 + 0.25116 + 0.25)^2 would be 1.01332.
test budget-total-powers {the total is the sum of the powers, not of the amplitudes} -body {
    set budget [::aquas::budget::run $sar10]
    set sum 0.0
    dict for {name source} [dict get $budget sources] {
        set sum [expr {$sum + [dict get $source lsb2]}]
    }
    list [near [dict get $budget total_lsb2] $sum 1e-12] [near [dict get $budget total_lsb2] 0.246101 1e-3]
} -result {1 1}

# Resolution 3: weights 1 and 2 and a dummy of 1 on a side, four codes, x = k/4.
#   k = 0: b = 00, x = 0:    0
#   k = 1: b = 10, x = 1/4:  1 * (3/4)^2 + 2 * (1/4)^2 + (1/4)^2 = 0.75
#   k = 2: b = 01, x = 1/2:  1 * (1/2)^2 + 2 * (1/2)^2 + (1/2)^2 = 1.0
#   k = 3: b = 11, x = 3/4:  1 * (1/4)^2 + 2 * (1/4)^2 + (3/4)^2 = 0.75
# One side 2.5 / 4 = 0.625 su^2, both 1.25 su^2: 1.25e-4 LSB^2 at su = 1 %.
test budget-mismatch-small {the mismatch of a 3 bit array against the count written out above} -body {
    near [::aquas::budget::mismatch 3 0.01] 1.25e-4 1e-9
} -result 1

# With k = ln(2^11) the largest step leaves 512 / 2048 = 0.25 LSB, 0.0625 LSB^2.
test budget-settling-quarter {the settling residual after ln(2^(N+1)) time constants} -body {
    set budget [::aquas::budget::compute [sar10_with settling_tau [expr {log(2048)}]]]
    near [source_power $budget settling] 0.0625 1e-9
} -result 1

# The rest of sar10 sums to 0.183601 LSB^2. A switch of 0.604 LSB adds 0.364816
# for 0.548417: SNDR 52.8688 dB, ENOB 8.4898. One of 0.591 LSB adds 0.349281
# for 0.532882: SNDR 52.9936 dB, ENOB 8.5106.
test budget-enob-short {a switch allocation that leaves ENOB at 8.49 fails} -body {
    ::aquas::budget::compute [sar10_with switch_distortion 0.604]
} -returnCodes error -result {budget: ENOB 8.49 bit is below the target of 8.5 bit of row enob, the largest source is switch_distortion at 0.3648 LSB^2}

test budget-enob-enough {a switch allocation that leaves ENOB at 8.51 passes} -body {
    set budget [::aquas::budget::compute [sar10_with switch_distortion 0.591]]
    list [near [dict get $budget enob] 8.5106 1e-5] [near [dict get $budget margin] 0.0106 1e-2]
} -result {1 1}

test budget-comparator-above {a comparator allocation above the 0.5 mV row fails} -body {
    ::aquas::budget::compute [sar10_with comparator_noise 0.501e-3]
} -returnCodes error -result {budget: budget.comparator_noise 0.501 mV rms is above the 0.5 mV rms of row comparator_noise}

# (0.5 / 2.34375)^2 = 0.0455111 LSB^2, total 0.254748, ENOB 9.0430
test budget-comparator-at-row {a comparator allocation at the row passes} -body {
    set budget [::aquas::budget::compute [sar10_with comparator_noise 0.5e-3]]
    list [near [source_power $budget comparator] 0.0455111 1e-5] [near [dict get $budget enob] 9.0430 1e-4]
} -result {1 1}

test budget-no-typical {limits without a tt corner fail} -body {
    ::aquas::budget::run [spec_variant no_typical {^limits .*$} {limits tests/cases/budget/no_typical.limits.toml}]
} -returnCodes error -result "budget: limits file [file join $cases no_typical.limits.toml] has no corner tt"

# specification files
test budget-spec-missing {a missing specification fails} -body {
    ::aquas::budget::run [file join $cases absent.tcl]
} -returnCodes error -result "specification [file join $cases absent.tcl] cannot be read"

test budget-spec-garbled {a specification that is not a Tcl dict fails} -body {
    ::aquas::budget::run [spec_variant garbled {^budget \{$} "budget \{\{"]
} -returnCodes error -result "specification [file join [temporaryDirectory] garbled.tcl] is not a Tcl dict"

test budget-spec-no-entry {a specification without the unit area fails} -body {
    ::aquas::budget::run [spec_variant no_unit_area {^\s*unit_area .*$} {}]
} -returnCodes error -result "specification [file join [temporaryDirectory] no_unit_area.tcl]: no entry budget.unit_area"

test budget-spec-zero {a zero comparator allocation fails} -body {
    ::aquas::budget::run [spec_variant zero_comparator {comparator_noise 0.45e-3} {comparator_noise 0}]
} -returnCodes error -result "specification [file join [temporaryDirectory] zero_comparator.tcl]: budget.comparator_noise '0' is not a positive number"

test budget-spec-negative {a negative switch allocation fails} -body {
    ::aquas::budget::run [spec_variant negative_switch {switch_distortion 0.25} {switch_distortion -0.25}]
} -returnCodes error -result "specification [file join [temporaryDirectory] negative_switch.tcl]: budget.switch_distortion '-0.25' is not a positive number"

# report
test budget-report {the sar10 table} -body {
    ::aquas::budget::report [::aquas::budget::run $sar10]
} -result {source                  LSB^2   LSB rms    mV rms
quantisation         0.083333    0.2887    0.6766
kt_c                 0.000091    0.0095    0.0224
comparator           0.036864    0.1920    0.4500
cdac_mismatch        0.000233    0.0153    0.0358
settling             0.063080    0.2512    0.5887
switch_distortion    0.062500    0.2500    0.5859
sum                  0.246101    0.4961    1.1627
allowed at target                          1.7235

SNDR                    56.35 dB
ENOB                     9.07 bit
target                   8.50 bit
margin                   0.57 bit}

spec_variants_cleanup
cleanupTests
