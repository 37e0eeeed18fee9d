package require tcltest 2.5
namespace import -force ::tcltest::*

set cdac_spec [file join $root specs sar10.tcl]
set cdac_sizes [file join $root sizes sar10.tcl]
set cdac_cases [file join $root tests cases cdac]
source [file join $root tests variants.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# exit code and message of one run of the command line, stderr included
proc cdac_command {args} {
    set code [catch {exec tclsh [file join $::root bin aquas] {*}$args 2>@1} output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [string trim $output]]
}

# cycle energy of the ideal 10 bit array, conversion and reset, in C_u Vref^2
proc cdac_cycle {split} {
    lassign [::aquas::cdac::mean_energy [::aquas::cdac::model 10 $split 1.0 1.0]] conversion reset
    expr {$conversion + $reset}
}

# largest abs(DNL) of the sar10 array over the 16 arrays of seed 1, drawn
# again for each side
proc cdac_worst {side} {
    set model [::aquas::cdac::model 10 3 1.0 1.0]
    set draws [::aquas::cdac::draws 1 16 [dict get $model units]]
    lindex [::aquas::cdac::matching $model [expr {0.0047 / ($side + 0.15)}] $draws] 0
}

# the 4 bit array with split 1 and its scheme, for the scheme checks
proc cdac_small {} {
    set plates [::aquas::cdac::plates 4 1]
    list $plates [::aquas::cdac::initial $plates] [::aquas::cdac::scheme 4 1]
}

proc cdac_committed {} {
    ::aquas::sizes::read $::cdac_sizes
}

# Common mode
# sum of 2^-i for i = 4 to 11 = 2^-3 - 2^-11 = 0.125 - 0.00048828 = 0.12451172
# drop 0.375 V * 0.12451172 = 46.692 mV, v'cm = 375 - 46.692 = 328.308 mV
test cdac-common-mode-328.3mV-drop-46.7mV {vcm 375 mV of a 750 mV supply falls 46.7 mV to 328.3 mV over steps 4 to 11} -body {
    set low [::aquas::cdac::common_mode 0.375 4 11]
    list [format %.1f [expr {1e3 * $low}]] [format %.1f [expr {1e3 * (0.375 - $low)}]]
} -result {328.3 46.7}

test cdac-common-mode-garbled {a bit range that does not start from 1 fails} -body {
    ::aquas::cdac::common_mode 0.375 0 11
} -returnCodes error -result {cdac: common mode: the bit range 0 to 11 is not of whole numbers from 1}

# Split 3 of 10 bits: decisions 1 to 3 move split halves, decision k from 4
# to 9 moves plate k of 2^(9-k) units (32, 16, 8, 4, 2, 1) on one side, and
# decision 10 moves nothing.
test cdac-monotonic-steps-sar10 {the one-sided steps of sar10 are decisions 4 to 9} -body {
    set plates [::aquas::cdac::plates 10 3]
    set scheme [::aquas::cdac::scheme 10 3]
    set units {}
    set moves {}
    foreach k {4 5 6 7 8 9} {
        lappend units [dict get $plates $k]
        lappend moves [dict get $scheme $k]
    }
    list [::aquas::cdac::monotonic_steps 10 3] $units [lindex $moves 0] [dict get $scheme 10]
} -result {{4 9} {32 16 8 4 2 1} {p {{p 4 down}} n {{n 4 down}}} {p {} n {}}}

# A split step lowers one side by C/2 and raises the other by C/2, so the
# mean stays. Step k from 4 to 9 lowers one side by Vref 2^(9-k) / 512 =
# Vref 2^-k, the mean by vcm 2^-k. At vref 1.2 V, vcm 0.6 V:
# 0.6 (1 - (2^-3 - 2^-9)) = 0.6 * 0.876953125 = 0.526171875 V, whatever the input.
test cdac-final-common-mode {the mean of the top plates after the last decision is the common-mode equation} -body {
    set model [::aquas::cdac::model 10 3 1.0 1.2]
    set steps [::aquas::cdac::steps $model]
    set means {}
    foreach vd {0.7 -0.7 0.0123 -0.0123 1.1 -0.31} {
        lassign [::aquas::cdac::convert $model $steps $vd] code p n
        lappend means [near [expr {($p + $n) / 2}] 0.526171875 1e-9]
    }
    list $means [near [::aquas::cdac::common_mode 0.6 4 9] 0.526171875 1e-12]
} -result {{1 1 1 1 1 1} 1}

# 0.5 * 0.876953125 = 0.4384765625 of the supply
test cdac-lowest-mode-sar10 {the lowest common mode of sar10 over the supply} -body {
    near [::aquas::cdac::lowest_mode [::aquas::spec::read $cdac_spec]] 0.4384765625 1e-12
} -result 1

# Ramp of a 4 bit array
# Split 1, vref 1, 8 units a side: decision 1 moves 2 units down on the
# higher side and 2 up on the lower, 0.25 each, 0.5 on the difference;
# decisions 2 and 3 move 2 and 1 units, 0.25 and 0.125. That is a binary
# search of (-1, 1) in 16 codes of 0.125, so code c starts at -1 + c/8.
test cdac-ramp-4bit-transitions {the 15 transitions of the 4 bit array lie at -1 + c/8} -body {
    set ranges [::aquas::cdac::ranges [::aquas::cdac::model 4 1 1.0 1.0]]
    set wrong {}
    for {set code 1} {$code < 16} {incr code} {
        set level [expr {-1 + $code / 8.0}]
        if {abs([lindex $ranges $code 0] - $level) > 1e-12 || abs([lindex $ranges $code-1 1] - $level) > 1e-12} {
            lappend wrong $code
        }
    }
    list [llength $ranges] $wrong
} -result {16 {}}

# 8 points a code, point i at -1 + (2i + 1)/128, never on a transition
# 16i/128: point i reads code floor(i / 8).
test cdac-ramp-4bit-codes {the ramp of the 4 bit array reads every code on 8 points} -body {
    set model [::aquas::cdac::model 4 1 1.0 1.0]
    set expected {}
    for {set i 0} {$i < 128} {incr i} {
        lappend expected [expr {$i / 8}]
    }
    list [expr {[::aquas::cdac::ramp $model] eq $expected}] [::aquas::cdac::ramp_test $model]
} -result {1 15}

# Energy from vref, C_u = 1 and Vref = 1. A plate that moves down draws
# C_m x (capacitance left at vref) / C_T; one that moves up draws
# C_m (1 - (capacitance at vref afterwards) / C_T), C_T = 8.
# Code 15 (vd = 15/16), every decision p:
#   1: p 1h (2) down, 3 units left: 2 * 3/8 = 0.75; n 1l (2) up, 7 units
#      after: 2 (1 - 7/8) = 0.25
#   2: p plate 2 down, 1 unit left: 2 * 1/8 = 0.25
#   3: p plate 3 down, none left: 0
#   conversion 1.25. Reset with the top plates floating: p takes 1h, 2, 3
#   up (5 units), shift 5/8, 5 (1 - 5/8) = 1.875; n takes 1l down, shift
#   -2/8, the 5 units at vref draw 5 * 2/8 = 1.25; reset 3.125.
# Code 8 (vd = 1/16), p n n: decision 1 as above, 1.0; decision 2 n plate 2
#   down with 1h, 1l, 3 left, 2 * 5/8 = 1.25; decision 3 n plate 3 down with
#   1h, 1l left, 1 * 4/8 = 0.5; conversion 2.75. Reset: p 1h up, shift 2/8,
#   2 - 5 * 2/8 = 0.75; n 1l down, 2 and 3 up, shift 1/8, 3 - 5/8 = 2.375;
#   reset 3.125.
test cdac-energy-4bit-hand {conversion and reset energy of codes 15 and 8 of the 4 bit array} -body {
    set model [::aquas::cdac::model 4 1 1.0 1.0]
    set figures {}
    foreach {vd conversion reset} {0.9375 1.25 3.125 0.0625 2.75 3.125} {
        lassign [::aquas::cdac::energy $model $vd] one two
        lappend figures [near $one $conversion 1e-12] [near $two $reset 1e-12]
    }
    set figures
} -result {1 1 1 1}

# Monotonic 10 bit, C_T = 512. Step k moves C_k = 2^(9-k) down on the
# higher side, drawing C_k / C_T times the capacitance still at vref there:
# the later plates, 2^(9-k) - 1, and each earlier plate of that side with
# chance 1/2 (it moved if its decision went the same way), half of
# 512 - 2^(10-k). The sum is 255 for every k, so the mean conversion is
# 255 * (1 + 2 + ... + 256) / 512 = 255 * 511/512 = 254.502. The reset
# raises m_p + m_n = 511 units over both sides, with all 511 at vref
# afterwards: m (1 - 511/512) a side, 511/512 = 0.998 in all. Cycle 255.5.
test cdac-energy-monotonic-hand {mean energy of the monotonic 10 bit array, 254.502 converting and 255.5 a cycle} -body {
    lassign [::aquas::cdac::mean_energy [::aquas::cdac::model 10 0 1.0 1.0]] conversion reset
    list [near $conversion [expr {255.0 * 511 / 512}] 1e-9] [near $reset [expr {511.0 / 512}] 1e-9] \
        [near [expr {$conversion + $reset}] 255.5 1e-9]
} -result {1 1 1}

# Switching energy against SAR ADC in 22 nm FDSOI, section 2.4.3, which
# puts split-monotonic switching at about twice monotonic switching.
# Split s of 10 bits, C_T = 512. While tracking a side holds at vref the
# high halves, 256 - 2^(8-s), and the monotonic plates, 2^(9-s) - 1:
# V0 = 255 + 2^(8-s). Each split pair keeps one half at vref whichever way
# it went, so V0 holds through the split steps, and step k <= s, halves of
# C = 2^(8-k), draws C (V0 - C)/512 + C - C (V0 + C)/512 = C - C^2/256.
# The monotonic steps draw 255 C_k / 512 as above, 255 (2^(9-s) - 1)/512 in
# all. A side whose reset raises U units and lowers D draws
# U - V0 (U - D)/512; over both sides U = V0 and D = 256 - 2^(8-s), so the
# reset takes V0 (1 - (2^(9-s) - 1)/512).
#   s = 8: split steps 255 - 85.33203 = 169.66797, monotonic 255/512 =
#          0.49805, conversion 170.16602; reset 256 * 511/512 = 255.5;
#          cycle 425.666
#   s = 0: 255.5 (above)
# The ratio is 425.666 / 255.5 = 1.666.
test cdac-energy-split-twice {the full split-monotonic array takes twice the monotonic energy, within 10 %} -body {
    near [expr {[cdac_cycle 8] / [cdac_cycle 0]}] 2.0 0.10
} -result 1

# s = 3: split steps 64 + 48 + 28 = 140, monotonic 255 * 63/512 = 31.377,
# conversion 171.377; reset 287 * 449/512 = 251.686; cycle 423.0625
test cdac-energy-sar10-hand {sar10's array takes 423.06 C_u Vref^2 a cycle, 171.38 converting and 251.69 returning} -body {
    lassign [::aquas::cdac::mean_energy [::aquas::cdac::model 10 3 1.0 1.0]] conversion reset
    set cycle [expr {$conversion + $reset}]
    list [near $conversion 171.376953125 1e-9] [near $reset 251.685546875 1e-9] [near $cycle 423.0625 1e-9] \
        [expr {$cycle > [cdac_cycle 0] && $cycle < [cdac_cycle 8]}]
} -result {1 1 1 1}

# Matching Monte Carlo
# kT/C floor at 27 C: 2 kT / (80 uV)^2 = 8.28804e-21 / 6.4e-9 = 1.29501 pF a
# side, 2.52931 fF a unit, 1.26465 um2 at 2 fF/um2, side 1.12457 - 0.15 =
# 0.9746, 0.98 on the grid. The rule's 1.00 um sets the unit. Unit sigma
# 0.0047 / 1.15 = 4.08696e-3 at 1.00 um and 0.0047 / 1.14 = 4.12281e-3 at
# 0.99 um; with the draws fixed the DNL grows nearly in step with sigma,
# by 1.15 / 1.14 = 1.00877.
test cdac-unit-smaller-worse {the unit just below the chosen side gives a larger DNL at the same seed} -body {
    set unit [::aquas::cdac::unit [::aquas::spec::read $cdac_spec] [::aquas::budget::mim sky130]]
    set dnl [dict get $unit dnl]
    set smaller [dict get $unit dnl_smaller]
    list [dict get $unit side] [dict get $unit bound] [dict get $unit floors kt_c] \
        [near [dict get $unit sigma] 4.08696e-3 1e-5] [expr {$smaller > $dnl}] \
        [near [expr {$smaller / $dnl}] 1.00877 1e-3] [near [cdac_worst 0.99] $smaller 1e-12]
} -result {1.0 rule 0.98 1 1 1 1}

test cdac-unit-order {the comparison of 0.99 um with 1.00 um does not depend on which runs first} -body {
    set first [list [cdac_worst 0.99] [cdac_worst 1.00]]
    expr {rand()}
    set second [list [cdac_worst 1.00] [cdac_worst 0.99]]
    list [expr {[lindex $first 0] > [lindex $first 1]}] [expr {[lindex $second 1] > [lindex $second 0]}] \
        [expr {[lindex $first 0] == [lindex $second 1] && [lindex $first 1] == [lindex $second 0]}]
} -result {1 1 1}

# Monotonic 10 bit at unit sigma 0.0041: one side's error a code is
# T x (1 - x) su^2, mean (T^2 - 1) / (6T) su^2 = 85.33301 * 1.681e-5 with
# T = 512, both sides 2.86890e-3 LSB^2, 0.053562 LSB rms
test cdac-matching-against-budget {the rms error of 100 drawn arrays agrees with the analytic mismatch within 5 %} -body {
    set model [::aquas::cdac::model 10 0 1.0 1.0]
    set analytic [expr {sqrt([::aquas::budget::mismatch 10 0.0041])}]
    set rms [lindex [::aquas::cdac::matching $model 0.0041 [::aquas::cdac::draws 1 100 [dict get $model units]]] 1]
    list [near $analytic 0.053562 1e-4] [near $rms $analytic 0.05]
} -result {1 1}

# DNL worked out apart from the module, in exact fractions
# Monotonic 4 bit, plate 1 of side p 5 % heavy: 4.2 units, p totals 8.2.
# p steps 4.2/8.2 = 21/41, 10/41, 5/41; n steps 1/2, 1/4, 1/8. Code c
# starts where the steps of the decisions before its lowest 1 bit add up:
#   T1 = -7/8, T15 = 36/41, LSB = (36/41 + 7/8) / 14 = 575/4592 = 0.125218
#   T7 = -(1/2 - 15/41) = -11/82, T8 = 0, T9 = 21/41 - 3/8 = 45/328
#   code 7: 11/82 / LSB - 1 = 41/575 = 0.071304
#   code 8: 45/328 / LSB - 1 = 11/115 = 0.095652, the largest
# Code 8 starts where the heavy plate first switches, so its width carries
# the plate's error.
test cdac-dnl-4bit-heavy-plate {a plate 5 % heavy widens the codes at the midscale transition} -body {
    set model [::aquas::cdac::model 4 0 1.0 1.0]
    dict set model capacitance p 1 4.2
    set figures [::aquas::cdac::linearity $model]
    set dnl [dict get $figures dnl]
    list [near [lindex [::aquas::cdac::ranges $model] 9 0] [expr {45.0 / 328}] 1e-12] \
        [near [lindex $dnl 6] [expr {41.0 / 575}] 1e-9] [near [lindex $dnl 7] [expr {11.0 / 115}] 1e-9] \
        [near [dict get $figures worst] [expr {11.0 / 115}] 1e-9]
} -result {1 1 1 1}

# Weights by exponent: w5 is the 32 unit capacitor, plate 4 of the model,
# 32.2 units on p and 31.8 on n, so the sides total 512.2 and 511.8. Code
# 63 (0000111111) starts where the last decision flips after decision 4
# went n and ends where decision 4 goes p, so its width is the n step of
# plate 4 less the p steps of plates 5 to 9:
#   31.8/511.8 - 31/512.2 = 0.0621336 - 0.0605232 = 0.00161042
#   LSB (511.2/512.2 + 510.8/511.8) / 1022 = 0.001953125
#   DNL 0.824531 - 1 = -0.17547 at the eight codes P0111111
# The -0.2 LSB of the weight error alone holds when each side stays at 512
# units (next case); here the light side's total shrinks with its plate.
test cdac-dnl-weights-opposite {w_p5 = 32.2 and w_n5 = 31.8 units give -0.175 LSB at code 63 and its repeats} -body {
    set model [::aquas::cdac::model 10 0 1.0 1.0]
    dict set model capacitance p 4 32.2
    dict set model capacitance n 4 31.8
    set dnl [dict get [::aquas::cdac::linearity $model] dnl]
    set codes {}
    foreach code {63 191 319 447 575 703 831 959} {
        lappend codes [near [lindex $dnl $code-1] -0.175469 1e-4]
    }
    list $codes [near [tcl::mathfunc::min {*}$dnl] -0.175469 1e-4]
} -result {{1 1 1 1 1 1 1 1} 1}

# Dummies of 0.8 units on p and 1.2 on n hold both sides at 512. Code 63:
# (31.8 - 31) / 512 = 0.8 LSB, DNL -0.2; the LSB is
# (511.2 + 510.8) / 512 / 1022 = 2^-9 exactly.
test cdac-dnl-weights-held {with both sides held at 512 units the light plate gives -0.2 LSB} -body {
    set model [::aquas::cdac::model 10 0 1.0 1.0]
    dict set model capacitance p 4 32.2
    dict set model capacitance n 4 31.8
    dict set model capacitance p dummy 0.8
    dict set model capacitance n dummy 1.2
    near [lindex [dict get [::aquas::cdac::linearity $model] dnl] 62] -0.2 1e-6
} -result 1

# Scheme checks
test cdac-scheme-missing-decision {a scheme without decision 3 fails} -body {
    lassign [cdac_small] plates initial scheme
    ::aquas::cdac::check_scheme 4 $plates $initial [dict remove $scheme 3]
} -returnCodes error -match glob -result {cdac: the switching scheme has no decision 3}

test cdac-scheme-two-decisions {a plate switched at decisions 2 and 3 fails} -body {
    lassign [cdac_small] plates initial scheme
    dict set scheme 3 p {{p 2 down}}
    ::aquas::cdac::check_scheme 4 $plates $initial $scheme
} -returnCodes error -match glob -result {cdac: plate 2 of side p moves at decisions 2 and 3}

test cdac-scheme-twice-in-outcome {a plate moved twice in one outcome fails} -body {
    lassign [cdac_small] plates initial scheme
    dict set scheme 2 n {{n 2 down} {n 2 down}}
    ::aquas::cdac::check_scheme 4 $plates $initial $scheme
} -returnCodes error -match glob -result {cdac: decision 2, outcome n: plate 2 of side n moves twice}

test cdac-scheme-wrong-direction {a plate that tracks low cannot move down} -body {
    lassign [cdac_small] plates initial scheme
    dict set scheme 1 p {{p 1h down} {n 1l down}}
    ::aquas::cdac::check_scheme 4 $plates $initial $scheme
} -returnCodes error -match glob -result {cdac: decision 1, outcome p: plate 1l of side n starts low and cannot move 'down'}

test cdac-scheme-no-plate {a move of a plate the array lacks fails} -body {
    lassign [cdac_small] plates initial scheme
    dict set scheme 3 n {{n 4 down}}
    ::aquas::cdac::check_scheme 4 $plates $initial $scheme
} -returnCodes error -match glob -result {cdac: decision 3, outcome n: no plate '4'}

# Sizes entries
test cdac-sizes-no-cell {sizes without a cdac cell fail} -body {
    ::aquas::cdac::sized_model [dict remove [cdac_committed] cdac]
} -returnCodes error -match glob -result {sizes file has no cell 'cdac'}

test cdac-sizes-zero-units {a plate of 0 units fails} -body {
    set sizes [cdac_committed]
    dict set sizes cdac plates n 9 0
    ::aquas::cdac::sized_model $sizes
} -returnCodes error -match glob -result {cdac: plate 9 of side n has '0' units, not a whole number of at least 1}

# 511 + 2 = 513 units
test cdac-sizes-over-array {a side of 513 units fails} -body {
    set sizes [cdac_committed]
    dict set sizes cdac plates p 9 2
    ::aquas::cdac::entry $sizes
} -returnCodes error -match glob -result {cdac: side p holds 513 units, more than the 512 of a 10 bit array}

test cdac-sizes-both-short {both sides of 511 units fail} -body {
    set sizes [cdac_committed]
    dict set sizes cdac plates p 2h 63
    dict set sizes cdac plates n 2h 63
    ::aquas::cdac::entry $sizes
} -returnCodes error -match glob -result {cdac: neither side holds the 512 units of a 10 bit array}

# the sizes of the short_bit fault are read, so that only the weights show it
test cdac-sizes-one-short {a side one unit short is read, and its model steps less} -body {
    set sizes [cdac_committed]
    dict set sizes cdac plates n 2h 63
    set model [::aquas::cdac::sized_model $sizes]
    list [dict get $model capacitance p 2h] [dict get $model capacitance n 2h] \
        [llength [::aquas::cdac::capacitors $sizes]]
} -result {64 63 1023}

test cdac-sizes-unlike-sides {sides with different plates fail} -body {
    set sizes [cdac_committed]
    dict set sizes cdac plates n [dict remove [dict get $sizes cdac plates n] 9]
    ::aquas::cdac::entry $sizes
} -returnCodes error -match glob -result {cdac: sides p and n do not have the same plates}

test cdac-sizes-one-side {plates of one side only fail} -body {
    set sizes [cdac_committed]
    dict set sizes cdac plates [dict get $sizes cdac plates p]
    ::aquas::cdac::entry $sizes
} -returnCodes error -match glob -result {cdac: plates does not give the plates of sides p and n}

test cdac-sizes-narrow-unit {a unit 0.99 um wide fails} -body {
    set sizes [cdac_committed]
    dict set sizes cdac unit w 0.99
    ::aquas::cdac::entry $sizes
} -returnCodes error -match glob -result {cdac unit: w is not a number of at least 1.0 um}

test cdac-sizes-initial-missing {initial states without plate 9 fail} -body {
    set sizes [cdac_committed]
    dict unset sizes cdac initial 9
    ::aquas::cdac::sized_model $sizes
} -returnCodes error -match glob -result {cdac: initial does not give a state for every plate}

test cdac-sizes-committed-ramp {the committed array gives every code once, 1023 transitions} -body {
    set model [::aquas::cdac::sized_model [cdac_committed]]
    list [dict get $model bits] [::aquas::cdac::ramp_test $model]
} -result {10 1023}

# Command line
test cdac-command-ramp {aquas ramp passes the committed sizes} -body {
    cdac_command ramp $cdac_sizes
} -result {0 {ramp: 8192 points, every one of 1024 codes once and in order, 1023 transitions}}

# Plate 5 of 8 units and plate 6 of 16. After decision 4 the residue x lies
# in (-32, 32) LSB. For x > 0, decision 5 leaves x - 8 in (-8, 24); if that
# is above 0, decision 6 leaves (-16, 8) and the last four bits read all 16
# codes, else (8, 16) reads only 1111: 17 codes. Below 0 the same, so 34 of
# each 64 codes appear and 16 * 30 = 480 are missing. Near zero input x + 8
# in (0, 8) reads 010000 = 16 and 17 to 46 are missing.
test cdac-command-ramp-swapped {aquas ramp fails on weights 5 and 6 swapped, 480 missing codes} -body {
    cdac_command ramp [file join $cdac_cases swapped_weights.tcl]
} -result {1 {aquas ramp: cdac: ramp of 8192 points: 480 missing codes (17, 18, 19, 20, 21, 22, 23, 24, ...)}}

# Specification entries
test cdac-spec-split-missing {a cdac entry without split fails} -body {
    ::aquas::spec::read [spec_variant cdac_split_missing {^cdac \{split 3\}$} {cdac {}}]
} -returnCodes error -match glob -result {specification *: no entry cdac.split}

test cdac-spec-no-cdac {a specification without the cdac entry fails} -body {
    ::aquas::spec::read [spec_variant cdac_absent {^cdac \{split 3\}$} {}]
} -returnCodes error -match glob -result {specification *: no entry cdac}

test cdac-spec-split-fraction {a split of 1.5 fails} -body {
    ::aquas::spec::read [spec_variant cdac_split_fraction {^cdac \{split 3\}$} {cdac {split 1.5}}]
} -returnCodes error -match glob -result {specification *: cdac.split '1.5' is not a whole number of at least 0}

test cdac-spec-split-word {a split of three fails} -body {
    ::aquas::spec::read [spec_variant cdac_split_word {^cdac \{split 3\}$} {cdac {split three}}]
} -returnCodes error -match glob -result {specification *: cdac.split 'three' is not a whole number of at least 0}

test cdac-spec-split-negative {a split of -1 fails} -body {
    ::aquas::spec::read [spec_variant cdac_split_negative {^cdac \{split 3\}$} {cdac {split -1}}]
} -returnCodes error -match glob -result {specification *: cdac.split '-1' is not a whole number of at least 0}

# 2^(10 - 1 - 9) = 1 unit cannot halve
test cdac-spec-split-nine {a split of 9 on 10 bits fails} -body {
    ::aquas::spec::read [spec_variant cdac_split_nine {^cdac \{split 3\}$} {cdac {split 9}}]
} -returnCodes error -match glob -result {specification *: cdac.split 9 leaves no whole unit in each half of a split capacitor of a 10 bit array, at most 8}

test cdac-spec-split-eight {a split of 8 on 10 bits passes} -body {
    dict get [::aquas::spec::read [spec_variant cdac_split_eight {^cdac \{split 3\}$} {cdac {split 8}}]] cdac split
} -result 8

# Cell of the committed sizes
# 12 bottom plates a side, both top plates and vss: 27 ports
test cdac-ports-committed {ports of the committed array, each used by a unit} -body {
    set sizes [cdac_committed]
    set ports [::aquas::cdac::ports $sizes]
    set used [dict create]
    foreach capacitor [::aquas::cdac::capacitors $sizes] {
        dict incr used [dict get $capacitor top]
        dict incr used [dict get $capacitor bottom]
    }
    list [llength $ports] [lrange $ports 0 2] [lindex $ports end] \
        [lsort [dict keys $used]] [lsort $ports] [dict get $used topp] [dict get $used botp_1h] [dict get $used botn_9]
} -result [list 27 {topp topn botp_1h} vss \
    [lsort {topp topn vss botp_1h botp_1l botp_2h botp_2l botp_3h botp_3l botp_4 botp_5 botp_6 botp_7 botp_8 botp_9
        botn_1h botn_1l botn_2h botn_2l botn_3h botn_3l botn_4 botn_5 botn_6 botn_7 botn_8 botn_9}] \
    [lsort {topp topn vss botp_1h botp_1l botp_2h botp_2l botp_3h botp_3l botp_4 botp_5 botp_6 botp_7 botp_8 botp_9
        botn_1h botn_1l botn_2h botn_2l botn_3h botn_3l botn_4 botn_5 botn_6 botn_7 botn_8 botn_9}] 512 128 1]

# The kit's MIM is a subcircuit, so an instance named C would not netlist.
test cdac-capacitors-committed {1024 MIM units of the committed size, the dummies on vss, every name an x instance} -body {
    set capacitors [::aquas::cdac::capacitors [cdac_committed]]
    set names {}
    set dummies {}
    set sizes {}
    foreach capacitor $capacitors {
        lappend names [dict get $capacitor name]
        if {[string match x?dummy_* [dict get $capacitor name]]} {
            lappend dummies [dict get $capacitor bottom]
        }
        dict set sizes [list [dict get $capacitor model] [dict get $capacitor w] [dict get $capacitor l]] 1
    }
    list [llength $capacitors] [llength [lsort -unique $names]] [llength [lsearch -all -inline -not $names x*]] \
        [llength [lsearch -all -inline -nocase $names c*]] $dummies [dict keys $sizes]
} -result {1024 1024 0 0 {vss vss} {{cap_mim_m3_1 1.0 1.0}}}

# Bottom-plate drivers
proc cdac_slow_drivers {} {
    set spec [::aquas::spec::read $::cdac_spec]
    set ss [dict get [::aquas::sizer::cases $spec [file join $::root build gmid]] ss]
    set unit [::aquas::cdac::unit_capacitance [dict get $ss mim] 1.0]
    list $ss [::aquas::cdac::drivers $spec $ss [::aquas::cdac::model 10 3 $unit 1.0 10.75e-15]]
}

# At ss the kit's MIM runs high, 2.23 fF/um2 on sides 0.245 um wider, so the
# 1 um unit is 2.23 x 1.245^2 = 3.4566 fF. Plate 1h, 128 units or 442.44 fF,
# lies in series with the other 384 units (1327.32 fF) and the comparator
# and switch on the top plate at ss.
test cdac-driver-load-ss {the drivers are sized on the unit of the high MIM at ss} -body {
    set spec [::aquas::spec::read $cdac_spec]
    set sizes [cdac_committed]
    set cdac [::aquas::cdac::finish $spec [::aquas::sizer::cases $spec [file join $root build gmid]] \
        [::aquas::cdac::unit $spec [::aquas::budget::mim sky130]] [dict get $sizes comparator devices] \
        [dict get $sizes bootstrap_switch devices] {} [::aquas::sizes::read [file join $root sizes comparator_wiring.tcl]]]
    set ss [dict get [::aquas::sizer::cases $spec [file join $root build gmid]] ss]
    set loads [::aquas::cdac::top_loads $ss [dict get $sizes comparator devices] [dict get $sizes bootstrap_switch devices] \
        [::aquas::sizes::read [file join $root sizes comparator_wiring.tcl]]]
    set rest [expr {1327.318 + 1e15 * ([::aquas::cdac::comparator_load $loads] + [dict get $loads switch])}]
    list [near [dict get $cdac driver_unit] 3.45656e-15 1e-5] \
        [near [dict get $cdac drivers 1h load_fF] [expr {442.439 * $rest / (442.439 + $rest)}] 1e-5]
} -result {1 1}

# The pMOS of plate 1l gets the least width that settles in the window, and
# plate 2h, whose least-width nMOS settles early, keeps the least width.
test cdac-driver-least-width {the driving device is the narrowest on the grid that settles in its window} -body {
    lassign [cdac_slow_drivers] ss drivers
    set entry [dict get $drivers drivers 1l]
    set load [expr {1e-15 * [dict get $entry load_fF]}]
    set narrower [dict create n 0.42 p [expr {[dict get $entry p w] - 0.01}]]
    set late [expr {1e9 * [::aquas::cdac::settling $ss p 0.35 $narrower $load [expr {[dict get $ss vdd] / 2048}]]}]
    list [dict get $entry n w] [expr {[dict get $entry p w] > 0.42}] \
        [expr {[dict get $entry settle_ns] <= [dict get $drivers window_ns]}] [expr {$late > [dict get $drivers window_ns]}] \
        [dict get $drivers drivers 2h n w] [expr {[dict get $drivers drivers 2h settle_ns] < [dict get $drivers window_ns]}]
} -result {0.42 1 1 1 0.42 1}

test cdac-driver-too-wide {a load that the widest device of the tables cannot settle fails} -body {
    lassign [cdac_slow_drivers] ss
    ::aquas::cdac::driver_width $ss n 0.35 {n 0.42 p 0.42} 5e-12 [expr {[dict get $ss vdd] / 2048}] 25e-9
} -returnCodes error -result {cdac: a nfet_01v8_lvt of 5 um, the widest of the tables, takes 5000 fF to the residual in more than 25 ns at ss}

# Array with its wiring

# The kit's MIM area density and width bias (nominal, high, low) are 2.00,
# 2.23 and 1.78 fF/um2 and 0.15, 0.245 and 0.055 um, so the 1 um unit is
# 2.00 x 1.15^2 = 2.645, 2.23 x 1.245^2 = 3.45656 and 1.78 x 1.055^2 =
# 1.98118 fF at tt, ss and ff.
test cdac-unit-corners {the 1 um unit at tt, ss and ff against the kit's density and width bias} -body {
    set cases [::aquas::sizer::cases [::aquas::spec::read $cdac_spec] [file join $root build gmid]]
    lmap name {tt ss ff ff_hot} {
        near [::aquas::cdac::unit_capacitance [dict get $cases $name mim] 1.0] \
            [dict get {tt 2.645e-15 ss 3.45656e-15 ff 1.98118e-15 ff_hot 1.98118e-15} $name] 1e-5
    }
} -result {1 1 1 1}

# a 4 bit array of 1 fF units, one side's wiring mirrored on the other
proc cdac_wired_4bit {loads} {
    set spec {resolution 4 cdac {split 0} sample_rate 1e6}
    set case {vdd 1.0 mim {density 1e-15 dw 0.0}}
    set wiring {}
    foreach side {p n} {
        dict set wiring top$side [dict create bot${side}_1 0.4e-15 bot${side}_2 0.2e-15 bot${side}_3 0.1e-15 vss 2e-15]
        foreach {plate farads} {1 0.4e-15 2 0.2e-15 3 0.1e-15} {
            dict set wiring bot${side}_$plate [dict create top$side $farads vss 1e-15]
        }
    }
    ::aquas::cdac::predict $spec $case 1.0 $wiring $loads
}

# Each plate moves its units and its own coupling, 7 + 0.7 fF, against the
# 8 fF of units, 0.7 fF of own coupling, 2 fF to vss and the 0.8 fF of the
# comparator and switch: 7.7 / 11.5 = 0.669565, over the 7 of 8 units that
# move, 0.765217.
test cdac-gain-4bit-hand {the gain of a 4 bit array with wiring is its weights over the whole top plate} -body {
    set predicted [cdac_wired_4bit {comparator {p 0.5e-15 n 0.5e-15} between 0.0 switch 0.3e-15}]
    list [near [dict get $predicted gain] 0.765217 1e-5] [near [dict get $predicted plates p 1 p] [expr {4.4 / 11.5}] 1e-9] \
        [near [dict get $predicted terms wiring] 2e-15 1e-9]
} -result {1 1 1}

test cdac-gain-lowest-second {of two cases the one with the lower gain is reported, second in order} -body {
    ::aquas::cdac::lowest_gain {tt {gain 0.95} ff {gain 0.93}}
} -result {ff 0.93}

test cdac-gain-lowest-first {of two cases the one with the lower gain is reported, first in order} -body {
    ::aquas::cdac::lowest_gain {ff {gain 0.93} tt {gain 0.95}}
} -result {ff 0.93}

test cdac-gain-lowest-garbled {a gain that is not a number fails} -body {
    ::aquas::cdac::lowest_gain {tt {gain 0.95} ff {gain 0,93}}
} -returnCodes error -result {cdac: the gain '0,93' of case ff is not a number}

# The committed array at ff with more wiring from each top plate to vss,
# chosen so that the gain lands 1e-4 below or above the specification's
# least gain
proc cdac_range {ratio loads} {
    set spec [::aquas::spec::read $::cdac_spec]
    set ff [dict get [::aquas::sizer::cases $spec [file join $::root build gmid]] ff]
    set wiring [::aquas::sizes::read [file join $::root sizes cdac_wiring.tcl]]
    set least [dict get $spec signal least_gain]
    set predicted [::aquas::cdac::predict $spec $ff 1.0 $wiring $loads]
    set model [::aquas::cdac::model 10 3 [dict get $predicted unit] [dict get $ff vdd]]
    set total [::aquas::cdac::node_total [::aquas::cdac::network $model $wiring \
        [dict create p [expr {[dict get $loads comparator p] + [dict get $loads switch]}] n 0.0 \
            between [dict get $loads between]]] topp]
    set more [expr {$total * ([dict get $predicted gain] / ($least * $ratio) - 1)}]
    foreach top {topp topn} {
        dict set wiring $top vss [expr {[dict get $wiring $top vss] + $more}]
    }
    ::aquas::cdac::check_gain ff [::aquas::cdac::predict $spec $ff 1.0 $wiring $loads] $least
}

test cdac-range-inside {wiring that leaves the gain just above the least gain is accepted} -body {
    expr {[cdac_range 1.0001 {comparator {p 7e-15 n 7e-15} between 1e-15 switch 2e-15}] > 0.92}
} -result 1

test cdac-range-past {wiring that takes the gain just below the least gain is refused, naming the wiring} -body {
    cdac_range 0.9999 {comparator {p 7e-15 n 7e-15} between 1e-15 switch 2e-15}
} -returnCodes error -match regexp -result {^cdac: the array's gain at ff is 0\.921\d, below the least gain of 0\.9215 that the test signal needs; the top plate's wiring to vss and the other side takes the most of the range}

test cdac-range-comparator {a comparator whose input takes the range is named} -body {
    cdac_range 0.9999 {comparator {p 90e-15 n 90e-15} between 0.0 switch 2e-15}
} -returnCodes error -match regexp -result {the comparator's input takes the most of the range with 90 fF}

# Three bits, no split, 1 F units at 1 V: code 0 moves plates 1 and 2 of
# side n down. Plate 1 (2 of 4 units) takes top n down 0.5 V, and plate 2,
# still high, takes 1 x 0.5 through its unit and 0.05 x 1 through its
# coupling to plate 1's wire, 0.55. Plate 2 then moves with no plate high on
# its side. The return lifts both together by 0.75 V on top: 2 x 0.25 +
# 1 x 0.25 through the units, and their wires' 0.1 and 0.2 to vss, 1.05.
test cdac-energy-3bit-wiring {conversion and return energy of code 0 of a 3 bit array with wiring} -body {
    set model [::aquas::cdac::model 3 0 1.0 1.0]
    set wiring {botn_1 {vss 0.1 botn_2 0.05} botn_2 {vss 0.2 botn_1 0.05}}
    set network [::aquas::cdac::network $model $wiring {p 0.0 n 0.0}]
    set nodes {botp_1 botp_2 botn_1 botn_2}
    set steps [::aquas::cdac::scheme_steps [dict get $model scheme] [::aquas::cdac::network_plates $model $network]]
    lassign [::aquas::cdac::convert $model $steps -0.9] code
    lassign [::aquas::cdac::network_energy $model $steps [::aquas::cdac::network_charges $network $nodes] -0.9] \
        conversion reset
    list $code [near $conversion 0.55 1e-9] [near $reset 1.05 1e-9]
} -result {0 1 1}

# Plate 1 of side n, 2 of 4 units, in series with the other 2, plus its 0.1
# to vss and 0.05 to plate 2's wire, which holds, 1.15. Plate 2, 1 of 4
# units, gives 0.75 and its wiring 0.2 and 0.05, 1.0.
test cdac-load-3bit-hand {a driver's load is its plate in series with the side and its own wiring} -body {
    set model [::aquas::cdac::model 3 0 1.0 1.0]
    set network [::aquas::cdac::network $model {botn_1 {vss 0.1 botn_2 0.05} botn_2 {vss 0.2 botn_1 0.05}} {p 0.0 n 0.0}]
    dict map {plate farads} [::aquas::cdac::network_loads $model $network n] {format %.6f $farads}
} -result {1 1.150000 2 1.000000}

test cdac-energy-network-bare {the network without wiring gives the energy of the ideal model} -body {
    set model [::aquas::cdac::model 10 3 1.0 1.0]
    lassign [::aquas::cdac::network_mean_energy $model [::aquas::cdac::network $model {} {p 0.0 n 0.0}]] conversion reset
    list [format %.2f $conversion] [format %.2f $reset]
} -result {171.38 251.69}

# The extracted comparator in reset, inputs at half the supply: ngspice's
# operating point against the tables' balance of the pair's current and the
# tail device's leakage, as the tail's drop below vdd. A drop of half or
# twice its size misses 0.2 V.
test cdac-reset-tail-ngspice {the comparator's tail in reset lies within 0.2 V of ngspice's operating point at tt, ss and ff} -body {
    set spec [::aquas::spec::read $cdac_spec]
    set cases [::aquas::sizer::cases $spec [file join $root build gmid]]
    set devices [dict get [cdac_committed] comparator devices]
    set extracted [file join $root build extracted comparator.spice]
    set decks [dict create]
    foreach name {tt ss ff} {
        set case [dict get $cases $name]
        set vdd [dict get $case vdd]
        dict set decks tail_$name [join [list "* comparator tail in reset at $name" \
            ".lib [::aquas::ngspice::library] [dict get $case process]" ".include $extracted" \
            ".temp [dict get $case temp]" "vdd vdd 0 $vdd" "vin in 0 [expr {$vdd / 2}]" \
            "xc 0 in in outp outn vdd 0 comparator" ".control" "set num_threads=1" "op" \
            "print v(xc.tail)" ".endc" ".end"] \n]
    }
    set logs [::aquas::ngspice::batch $decks [file join $::scratch reset_tail] 1]
    set far {}
    foreach name {tt ss ff} {
        if {![regexp -line {^v\(xc\.tail\)\s*=\s*(\S+)} [dict get $logs tail_$name] -> simulated]} {
            error "no tail voltage in the ngspice log of $name"
        }
        set modelled [::aquas::comparator::tail_voltage [dict get $cases $name] $devices 0]
        set simulated [expr {[dict get $cases $name vdd] - $simulated}]
        if {abs($modelled - $simulated) > 0.2} {
            lappend far $name [format "%.3f against %.3f" $modelled $simulated]
        }
    }
    set far
} -cleanup {
    file delete -force [file join $::scratch reset_tail]
} -result {}

test cdac-spec-least-gain-row {the cdac_gain row of the sign-off configuration holds the specification's least gain} -body {
    set channel [open [file join $root signoff sar10.toml] r]
    set text [read $channel]
    close $channel
    if {![regexp {name = "cdac_gain"\nfigure = "cdac_weights.gain"\nmin = ([0-9.]+)\n} $text -> least]} {
        error "signoff/sar10.toml has no cdac_gain row on cdac_weights.gain with a min"
    }
    expr {$least == [dict get [::aquas::spec::read $cdac_spec] signal least_gain]}
} -result 1

test cdac-spec-least-gain-missing {a signal entry without least_gain fails} -body {
    ::aquas::spec::read [spec_variant least_gain_missing {^signal \{amplitude 0.9 least_gain 0.9215\}$} {signal {amplitude 0.9}}]
} -returnCodes error -match glob -result {specification *: no entry signal.least_gain}

test cdac-spec-least-gain-below {a least gain not above the amplitude fails} -body {
    ::aquas::spec::read [spec_variant least_gain_below {^signal \{amplitude 0.9 least_gain 0.9215\}$} {signal {amplitude 0.9 least_gain 0.9}}]
} -returnCodes error -match glob -result {specification *: signal.least_gain 0.9 is not above the amplitude 0.9 of the test signal}

test cdac-spec-least-gain-garbled {a least gain that is not a number fails} -body {
    ::aquas::spec::read [spec_variant least_gain_garbled {^signal \{amplitude 0.9 least_gain 0.9215\}$} {signal {amplitude 0.9 least_gain 0.92x}}]
} -returnCodes error -match glob -result {specification *: signal.least_gain '0.92x' is not a fraction of full scale above 0 and at most 1}

test cdac-spec-least-gain-over-one {a least gain above 1 fails} -body {
    ::aquas::spec::read [spec_variant least_gain_over {^signal \{amplitude 0.9 least_gain 0.9215\}$} {signal {amplitude 0.9 least_gain 1.02}}]
} -returnCodes error -match glob -result {specification *: signal.least_gain '1.02' is not a fraction*}

spec_variants_cleanup
cleanupTests
