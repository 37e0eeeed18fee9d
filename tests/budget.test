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

# A sized sar10 array of 512 units of 2.5 fF a side, with some figures changed
proc sar10_array {args} {
    dict merge [dict create side_F 1.28e-12 unit_F 2.5e-15 error_lsb 0.064 power_uw {tt 1.5 ff 1.75}] $args
}

# sar10 from its allocations, worked out apart from the module, at 27 C,
# LSB = 2.4 V / 1024 = 2.34375 mV:
#   quantisation 1/12 = 0.0833333
#   kT/C (0.080 / 2.34375)^2 = 0.0341333^2 = 1.165084e-3
#   comparator (0.45 / 2.34375)^2 = 0.192^2 = 0.036864
#   CDAC 0.15^2 = 0.0225, 0.15 * 2.34375 = 0.351563 mV
#   settling 512 * exp(-7.62) = 0.251157 LSB, 0.0630800
#   switch 0.25^2 = 0.0625
#   total 0.269442, rms 0.519078 LSB = 1.21659 mV
#   signal 0.9 * 512 / sqrt(2) = 325.8348 LSB, squared 106168.3
#   SNDR 10 log10(106168.3 / 0.269442) = 55.95529 dB, ENOB 54.19529 / 6.02
#   = 9.00254, margin 0.50254
#   allowed at 8.5 bit: SNDR 52.93 dB, 0.763675 V / 10^(52.93 / 20) = 1.72349 mV
#   the kit's MIM: 2 fF/um2, 0.15 um, 0.47 % um
test budget-sar10-hand {every figure of the sar10 budget from its allocations} -body {
    set budget [::aquas::budget::run $sar10]
    set mim [dict get $budget mim]
    list [near [dict get $budget lsb_v] 2.34375e-3 1e-9] [dict get $budget temp] \
        [dict keys [dict get $budget sources]] \
        [near [source_power $budget quantisation] 0.0833333 1e-5] \
        [near [source_power $budget kt_c] 1.165084e-3 1e-5] \
        [near [dict get $budget sources kt_c mv_rms] 0.080 1e-9] \
        [near [source_power $budget comparator] 0.036864 1e-6] \
        [near [dict get $budget sources comparator mv_rms] 0.45 1e-6] \
        [near [source_power $budget cdac_mismatch] 0.0225 1e-9] \
        [near [dict get $budget sources cdac_mismatch mv_rms] 0.351563 1e-5] \
        [near [source_power $budget settling] 0.0630800 1e-5] \
        [near [source_power $budget switch_distortion] 0.0625 1e-9] \
        [near [dict get $budget total_lsb2] 0.269442 1e-5] [near [dict get $budget rms_lsb] 0.519078 1e-5] \
        [near [dict get $budget rms_mv] 1.21659 1e-5] [near [dict get $budget signal_lsb] 325.8348 1e-6] \
        [near [dict get $budget sndr_db] 55.95529 1e-6] [near [dict get $budget enob] 9.00254 1e-6] \
        [dict get $budget target] [near [dict get $budget margin] 0.50254 1e-4] \
        [near [dict get $budget allowed_mv] 1.72349 1e-5] \
        [near [dict get $mim density] 2e-15 1e-9] [near [dict get $mim dw] 0.15 1e-9] \
        [near [dict get $mim matching] 4.7e-3 1e-9] \
        [dict exists $budget unit_fF] [dict exists $budget side_pF] [dict exists $budget power_uw]
} -result {1 27 {quantisation kt_c comparator cdac_mismatch settling switch_distortion} 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 8.5 1 1 1 1 1 0 0 0}

# sar8 worked out apart from the module, at 85 C, LSB = 3.6 V / 256 = 14.0625 mV:
#   quantisation 0.0833333
#   kT/C (0.200 / 14.0625)^2 = 0.0142222^2 = 2.02272e-4
#   comparator (1.5 / 14.0625)^2 = 0.106667^2 = 0.0113778
#   CDAC 0.1^2 = 0.01
#   settling 128 * exp(-7) = 0.116721 LSB, 0.0136238
#   switch 0.15^2 = 0.0225
#   total 0.141037, rms 0.375549 LSB = 5.28116 mV
#   signal 0.8 * 128 / sqrt(2) = 72.40773 LSB, squared 5242.88
#   SNDR 10 log10(5242.88 / 0.141037) = 45.70236 dB, ENOB 7.29940 against
#   the 7.0 of its limits, margin 0.29940
#   allowed at 7.0 bit: SNDR 43.9 dB, 1.018234 V / 10^(43.9 / 20) = 6.49901 mV
test budget-sar8-hand {resolution, supply, temperature, allocations and limits are parameters} -body {
    set budget [::aquas::budget::run [file join $cases sar8.tcl]]
    list [near [dict get $budget lsb_v] 14.0625e-3 1e-9] [dict get $budget temp] \
        [near [source_power $budget quantisation] 0.0833333 1e-5] \
        [near [source_power $budget kt_c] 2.02272e-4 1e-5] \
        [near [source_power $budget comparator] 0.0113778 1e-5] \
        [near [source_power $budget cdac_mismatch] 0.01 1e-9] \
        [near [source_power $budget settling] 0.0136238 1e-5] \
        [near [source_power $budget switch_distortion] 0.0225 1e-9] \
        [near [dict get $budget total_lsb2] 0.141037 1e-5] [near [dict get $budget rms_mv] 5.28116 1e-5] \
        [near [dict get $budget signal_lsb] 72.40773 1e-6] [near [dict get $budget sndr_db] 45.70236 1e-6] \
        [near [dict get $budget enob] 7.29940 1e-5] [dict get $budget target] \
        [near [dict get $budget margin] 0.29940 1e-4] [near [dict get $budget allowed_mv] 6.49901 1e-5]
} -result {1 85 1 1 1 1 1 1 1 1 1 1 1 7.0 1 1}

# The sized array of sar10, at 27 C (kT = 4.144018e-21 J, LSB^2 = 5.493164e-6 V^2):
#   kT/C 2 * 4.144018e-21 / 1.28e-12 = 6.475028e-9 V^2 = 0.0804676 mV,
#     1.178746e-3 LSB^2
#   CDAC 0.064^2 = 0.004096, 0.064 * 2.34375 = 0.15 mV
#   the other four rows as above, 0.245777
#   total 0.251052, rms 0.501051 LSB = 1.17434 mV
#   SNDR 10 log10(106168.3 / 0.251052) = 56.26231 dB, ENOB 9.05354, margin 0.55354
test budget-array-hand {a sized array sets the kT/C and CDAC rows and adds its capacitors and power} -body {
    set budget [::aquas::budget::compute [::aquas::spec::read $sar10] [sar10_array]]
    list [near [source_power $budget kt_c] 1.178746e-3 1e-5] \
        [near [dict get $budget sources kt_c mv_rms] 0.0804676 1e-5] \
        [near [source_power $budget cdac_mismatch] 0.004096 1e-9] \
        [near [dict get $budget sources cdac_mismatch mv_rms] 0.15 1e-9] \
        [near [source_power $budget comparator] 0.036864 1e-6] \
        [near [dict get $budget total_lsb2] 0.251052 1e-5] [near [dict get $budget rms_mv] 1.17434 1e-5] \
        [near [dict get $budget sndr_db] 56.26231 1e-6] [near [dict get $budget enob] 9.05354 1e-6] \
        [near [dict get $budget margin] 0.55354 1e-4] \
        [near [dict get $budget unit_fF] 2.5 1e-9] [near [dict get $budget side_pF] 1.28 1e-9] \
        [dict get $budget power_uw]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 {tt 1.5 ff 1.75}}

# 2kT / C_side = 6.475028e-9 V^2, 1.178746e-3 LSB^2 for 1.28 pF a side.
# kT / C_side would give 5.89373e-4 and kT / (2 C_side) 2.94686e-4, both far
# outside 0.1 %.
test budget-ktc-both-sides {kT/C of a sized array counts both sides, each kT/C_side} -body {
    set budget [::aquas::budget::compute [::aquas::spec::read $sar10] [sar10_array]]
    set volts [expr {[dict get $budget sources kt_c mv_rms] * 1e-3}]
    list [near [expr {$volts ** 2}] 6.475028e-9 1e-3] [near [source_power $budget kt_c] 1.178746e-3 1e-3]
} -result {1 1}

# sar8 is typical at 85 C: kT = 1.380649e-23 * 358.15 = 4.944794e-21 J, and
# 1 pF a side gives 2kT/C = 9.889589e-9 V^2, over (14.0625 mV)^2 5.00096e-5
# LSB^2. At 27 C it would be 4.19109e-5.
test budget-ktc-typical-temperature {kT/C of a sized array is taken at the temperature of the tt corner} -body {
    set array [dict create side_F 1e-12 unit_F 7.8e-15 error_lsb 0.1 power_uw {tt 2.0}]
    set budget [::aquas::budget::compute [::aquas::spec::read [file join $cases sar8.tcl]] $array]
    list [dict get $budget temp] [near [source_power $budget kt_c] 5.00096e-5 1e-5]
} -result {85 1}

# Powers add to 0.269442 LSB^2, while the square of the summed amplitudes
# (0.28868 + 0.03413 + 0.192 + 0.15 + 0.25116 + 0.25)^2 would be 1.35947.
test budget-total-powers {the total is the sum of the powers, not of the amplitudes} -body {
    set budget [::aquas::budget::run $sar10]
    set sum 0.0
    dict for {name source} [dict get $budget sources] {
        set sum [expr {$sum + [dict get $source lsb2]}]
    }
    list [near [dict get $budget total_lsb2] $sum 1e-12] [near [dict get $budget total_lsb2] 0.269442 1e-3]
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

# ENOB at the target
# The 8.5 bit of row enob need an SNDR of 52.93 dB, a total of
# 106168.3 / 10^5.293 = 0.540748 LSB^2.
#
# Without kT/C sar10 sums to 0.268277 LSB^2. An allocation of 1.24 mV adds
# (1.24 / 2.34375)^2 = 0.279911 for 0.548189: SNDR 52.8706 dB, ENOB 8.4901.
# One of 1.21 mV adds 0.266531 for 0.534809: SNDR 52.9780 dB, ENOB 8.5080.
test budget-enob-short-ktc {a kT/C allocation that leaves ENOB at 8.49 fails, naming kT/C} -body {
    ::aquas::budget::compute [sar10_with kt_c 1.24e-3]
} -returnCodes error -result {budget: ENOB 8.49 bit is below the target of 8.5 bit of row enob, the largest source is kt_c at 0.2799 LSB^2}

test budget-enob-enough-ktc {a kT/C allocation that leaves ENOB at 8.51 passes} -body {
    set budget [::aquas::budget::compute [sar10_with kt_c 1.21e-3]]
    list [near [source_power $budget kt_c] 0.266531 1e-5] [near [dict get $budget enob] 8.5080 1e-5]
} -result {1 1}

# Without the CDAC row sar10 sums to 0.246942 LSB^2. An allocation of 0.549
# LSB adds 0.301401 for 0.548343: SNDR 52.8694 dB, ENOB 8.4899. One of 0.535
# LSB adds 0.286225 for 0.533167: SNDR 52.9913 dB, ENOB 8.5102.
test budget-enob-short-cdac {a CDAC allocation that leaves ENOB at 8.49 fails, naming the CDAC} -body {
    ::aquas::budget::compute [sar10_with cdac_error 0.549]
} -returnCodes error -result {budget: ENOB 8.49 bit is below the target of 8.5 bit of row enob, the largest source is cdac_mismatch at 0.3014 LSB^2}

test budget-enob-enough-cdac {a CDAC allocation that leaves ENOB at 8.51 passes} -body {
    set budget [::aquas::budget::compute [sar10_with cdac_error 0.535]]
    near [dict get $budget enob] 8.5102 1e-5
} -result 1

# Without the switch sar10 sums to 0.206942 LSB^2. A switch of 0.585 LSB adds
# 0.342225 for 0.549167: SNDR 52.8629 dB, ENOB 8.4889. One of 0.571 LSB adds
# 0.326041 for 0.532983: SNDR 52.9928 dB, ENOB 8.5104.
test budget-enob-short {a switch allocation that leaves ENOB at 8.49 fails} -body {
    ::aquas::budget::compute [sar10_with switch_distortion 0.585]
} -returnCodes error -result {budget: ENOB 8.49 bit is below the target of 8.5 bit of row enob, the largest source is switch_distortion at 0.3422 LSB^2}

test budget-enob-enough {a switch allocation that leaves ENOB at 8.51 passes} -body {
    set budget [::aquas::budget::compute [sar10_with switch_distortion 0.571]]
    list [near [dict get $budget enob] 8.5104 1e-5] [near [dict get $budget margin] 0.0104 1e-2]
} -result {1 1}

# The sized array without kT/C sums to 0.249873 LSB^2, leaving 0.290875 LSB^2,
# 1.597824e-6 V^2, for kT/C at the target: 8.288036e-21 / 1.597824e-6 = 5.187 fF
# a side. With 5.1 fF kT/C is 1.625105e-6 V^2 = 0.295841 LSB^2, total 0.545714,
# SNDR 52.8903 dB, ENOB 8.4934. With 5.3 fF it is 0.284678, total 0.534551,
# SNDR 52.9801 dB, ENOB 8.5083.
test budget-array-short {a sized array too small for kT/C fails, naming kT/C} -body {
    ::aquas::budget::compute [::aquas::spec::read $sar10] [sar10_array side_F 5.1e-15]
} -returnCodes error -result {budget: ENOB 8.49 bit is below the target of 8.5 bit of row enob, the largest source is kt_c at 0.2958 LSB^2}

test budget-array-enough {a sized array just large enough for kT/C passes} -body {
    set budget [::aquas::budget::compute [::aquas::spec::read $sar10] [sar10_array side_F 5.3e-15]]
    list [near [source_power $budget kt_c] 0.284678 1e-5] [near [dict get $budget enob] 8.5083 1e-5]
} -result {1 1}

# comparator row
test budget-comparator-above {a comparator allocation above the 0.5 mV row fails} -body {
    ::aquas::budget::compute [sar10_with comparator_noise 0.501e-3]
} -returnCodes error -result {budget: budget.comparator_noise 0.501 mV rms is above the 0.5 mV rms of row comparator_noise}

# (0.5 / 2.34375)^2 = 0.0455111 LSB^2, total 0.278090, SNDR 55.8181 dB, ENOB 8.9798
test budget-comparator-at-row {a comparator allocation at the row passes} -body {
    set budget [::aquas::budget::compute [sar10_with comparator_noise 0.5e-3]]
    list [near [source_power $budget comparator] 0.0455111 1e-5] [near [dict get $budget enob] 8.9798 1e-4]
} -result {1 1}

# settling floor
# ln(1024) = 6.931472. At 6.932 the largest step leaves 512 * exp(-6.932)
# = 0.499736 LSB, 0.249736 LSB^2, total 0.456099, SNDR 53.6694 dB, ENOB 8.6228.
test budget-settling-below {a settling allocation just below ln(2^10) fails} -body {
    ::aquas::budget::run [spec_variant short_tau {settling_tau 7.62} {settling_tau 6.93}]
} -returnCodes error -result "specification [file join [temporaryDirectory] short_tau.tcl]: budget.settling_tau 6.93 is below ln(2^10) = 6.931 time constants"

test budget-settling-above {a settling allocation just above ln(2^10) passes} -body {
    set budget [::aquas::budget::run [spec_variant long_tau {settling_tau 7.62} {settling_tau 6.932}]]
    list [near [source_power $budget settling] 0.249736 1e-5] [near [dict get $budget enob] 8.6228 1e-5]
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

test budget-spec-zero {a zero comparator allocation fails} -body {
    ::aquas::budget::run [spec_variant zero_comparator {comparator_noise 0.45e-3} {comparator_noise 0}]
} -returnCodes error -result "specification [file join [temporaryDirectory] zero_comparator.tcl]: budget.comparator_noise '0' is not a positive number"

test budget-spec-negative {a negative switch allocation fails} -body {
    ::aquas::budget::run [spec_variant negative_switch {switch_distortion 0.25} {switch_distortion -0.25}]
} -returnCodes error -result "specification [file join [temporaryDirectory] negative_switch.tcl]: budget.switch_distortion '-0.25' is not a positive number"

# kT/C allocation
test budget-spec-no-ktc {a specification without the kT/C allocation fails} -body {
    ::aquas::budget::run [spec_variant no_ktc {^\s*kt_c .*$} {}]
} -returnCodes error -result "specification [file join [temporaryDirectory] no_ktc.tcl]: no entry budget.kt_c"

test budget-spec-ktc-unit {a kT/C allocation written with a unit suffix fails} -body {
    ::aquas::budget::run [spec_variant ktc_unit {kt_c 80e-6} {kt_c 80u}]
} -returnCodes error -result "specification [file join [temporaryDirectory] ktc_unit.tcl]: budget.kt_c '80u' is not a positive number"

test budget-spec-ktc-zero {a zero kT/C allocation fails} -body {
    ::aquas::budget::run [spec_variant ktc_zero {kt_c 80e-6} {kt_c 0}]
} -returnCodes error -result "specification [file join [temporaryDirectory] ktc_zero.tcl]: budget.kt_c '0' is not a positive number"

test budget-spec-ktc-negative {a negative kT/C allocation fails} -body {
    ::aquas::budget::run [spec_variant ktc_negative {kt_c 80e-6} {kt_c -80e-6}]
} -returnCodes error -result "specification [file join [temporaryDirectory] ktc_negative.tcl]: budget.kt_c '-80e-6' is not a positive number"

# CDAC allocation
test budget-spec-no-cdac-error {a specification without the CDAC allocation fails} -body {
    ::aquas::budget::run [spec_variant no_cdac_error {^\s*cdac_error .*$} {}]
} -returnCodes error -result "specification [file join [temporaryDirectory] no_cdac_error.tcl]: no entry budget.cdac_error"

test budget-spec-cdac-error-garbled {a CDAC allocation that is not a number fails} -body {
    ::aquas::budget::run [spec_variant cdac_error_garbled {cdac_error 0.15} {cdac_error 0.15LSB}]
} -returnCodes error -result "specification [file join [temporaryDirectory] cdac_error_garbled.tcl]: budget.cdac_error '0.15LSB' is not a positive number"

test budget-spec-cdac-error-zero {a zero CDAC allocation fails} -body {
    ::aquas::budget::run [spec_variant cdac_error_zero {cdac_error 0.15} {cdac_error 0}]
} -returnCodes error -result "specification [file join [temporaryDirectory] cdac_error_zero.tcl]: budget.cdac_error '0' is not a positive number"

test budget-spec-cdac-error-negative {a negative CDAC allocation fails} -body {
    ::aquas::budget::run [spec_variant cdac_error_negative {cdac_error 0.15} {cdac_error -0.15}]
} -returnCodes error -result "specification [file join [temporaryDirectory] cdac_error_negative.tcl]: budget.cdac_error '-0.15' is not a positive number"

test budget-spec-unit-area {a specification that still gives the unit area fails} -body {
    ::aquas::budget::run [spec_variant unit_area {^(\s*)cdac_error 0.15$} "\\1cdac_error 0.15\n\\1unit_area 15"]
} -returnCodes error -result "specification [file join [temporaryDirectory] unit_area.tcl]: unknown entry budget.unit_area"

# split of the array
test budget-spec-no-split {a cdac entry without the split fails} -body {
    ::aquas::budget::run [spec_variant no_split {^cdac \{split 3\}$} {cdac {}}]
} -returnCodes error -result "specification [file join [temporaryDirectory] no_split.tcl]: no entry cdac.split"

test budget-spec-split-garbled {a split that is not a whole number fails} -body {
    ::aquas::budget::run [spec_variant split_garbled {^cdac \{split 3\}$} {cdac {split 2.5}}]
} -returnCodes error -result "specification [file join [temporaryDirectory] split_garbled.tcl]: cdac.split '2.5' is not a whole number of at least 0"

test budget-spec-split-negative {a negative split fails} -body {
    ::aquas::budget::run [spec_variant split_negative {^cdac \{split 3\}$} {cdac {split -1}}]
} -returnCodes error -result "specification [file join [temporaryDirectory] split_negative.tcl]: cdac.split '-1' is not a whole number of at least 0"

# No split is plain monotonic switching.
test budget-spec-split-zero {a split of 0 passes} -body {
    dict get [::aquas::spec::read [spec_variant split_zero {^cdac \{split 3\}$} {cdac {split 0}}]] cdac split
} -result 0

# At 10 bit the array holds 1, 2, ... 256 units a side. A split of 8 halves
# the 256, 128, ... 2 unit capacitors, each into whole units. A split of 9
# would halve the single unit as well.
test budget-spec-split-nine {a split of 9 in a 10 bit specification fails} -body {
    ::aquas::budget::run [spec_variant split_nine {^cdac \{split 3\}$} {cdac {split 9}}]
} -returnCodes error -result "specification [file join [temporaryDirectory] split_nine.tcl]: cdac.split 9 leaves no whole unit in each half of a split capacitor of a 10 bit array, at most 8"

test budget-spec-split-eight {a split of 8 in a 10 bit specification passes} -body {
    set budget [::aquas::budget::run [spec_variant split_eight {^cdac \{split 3\}$} {cdac {split 8}}]]
    near [dict get $budget enob] 9.00254 1e-6
} -result 1

# report
test budget-report {the sar10 table from its allocations} -body {
    ::aquas::budget::report [::aquas::budget::run $sar10]
} -result {source                  LSB^2   LSB rms    mV rms
quantisation         0.083333    0.2887    0.6766
kt_c                 0.001165    0.0341    0.0800
comparator           0.036864    0.1920    0.4500
cdac_mismatch        0.022500    0.1500    0.3516
settling             0.063080    0.2512    0.5887
switch_distortion    0.062500    0.2500    0.5859
sum                  0.269442    0.5191    1.2166
allowed at target                          1.7235

SNDR                    55.96 dB
ENOB                     9.00 bit
target                   8.50 bit
margin                   0.50 bit}

test budget-report-array {the sar10 table with a sized array, its capacitors and power below} -body {
    ::aquas::budget::report [::aquas::budget::compute [::aquas::spec::read $sar10] [sar10_array]]
} -result {source                  LSB^2   LSB rms    mV rms
quantisation         0.083333    0.2887    0.6766
kt_c                 0.001179    0.0343    0.0805
comparator           0.036864    0.1920    0.4500
cdac_mismatch        0.004096    0.0640    0.1500
settling             0.063080    0.2512    0.5887
switch_distortion    0.062500    0.2500    0.5859
sum                  0.251052    0.5011    1.1743
allowed at target                          1.7235

SNDR                    56.26 dB
ENOB                     9.05 bit
target                   8.50 bit
margin                   0.55 bit

unit capacitor            2.5 fF
array side               1.28 pF
CDAC power tt           1.500 uW
CDAC power ff           1.750 uW}

spec_variants_cleanup
cleanupTests
