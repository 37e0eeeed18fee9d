package require tcltest 2.5
namespace import -force ::tcltest::*

set leakage_tables [file join $root build gmid]
set leakage_limits [file join $root signoff sar10.limits.toml]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc leakage_cases {} {
    ::aquas::leakage::cases $::leakage_limits $::leakage_tables
}

proc leakage_case {name} {
    dict get [leakage_cases] $name
}

# Three devices off at the supply
set leakage_devices {
    {name footer model nfet_01v8_lvt w 0.42 l 0.35 count 4}
    {name header model pfet_01v8_lvt w 1 l 0.5 count 2}
    {name hold model nfet_01v8_lvt w 1.47 l 1 count 1}
}

# Cases
test leakage-cases {tt, ss and ff at 27 C, each at its own supply} -body {
    lmap {name case} [leakage_cases] {list $name [dict get $case process] [dict get $case vdd] [dict get $case temp]}
} -result {{tt tt 1.2 27} {ss_27 ss 1.14 27} {ff_27 ff 1.26 27}}

test leakage-cases-sizing {the sizer's cases leave the 27 C cases out} -body {
    dict keys [::aquas::corners::cases [::aquas::corners::read $leakage_limits]]
} -result {tt ss ff ff_hot ss_cold}

test leakage-cases-tables {the tables hold both devices at every leakage case} -body {
    lmap name {tt ss_27 ff_27} {
        lmap device {nfet_01v8_lvt pfet_01v8_lvt} {
            dict size [lindex [::aquas::gmid::tables_of $leakage_tables $device $name] 2]
        }
    }
} -result {{20 15} {20 15} {20 15}}

# Sum
# ioff_w at tt, VGS = 0, VDS = 1.2 V, VSB = 0 from
#   bin/aquas lookup DEVICE tt ioff_w -l L -w W -vgs 0 -vds 1.2 -vsb 0
# footer  nFET 0.42 x 0.35   6.48239e-13 A/um x 0.42 x 4 = 1.08904e-12 A
# header  pFET 1 x 0.5       2.62667e-10 A/um x 1 x 2    = 5.25334e-10 A
# hold    nFET 1.47 x 1      4.97660e-13 A/um x 1.47 x 1 = 7.31560e-13 A
# in all 5.27155e-10 A
test leakage-sum-hand {three devices at tt against the hand sum} -body {
    near [::aquas::leakage::sum [leakage_case tt] $leakage_devices] 5.27155e-10 1e-4
} -result 1

test leakage-sum-none {no device leaks nothing} -body {
    ::aquas::leakage::sum [leakage_case tt] {}
} -result 0.0

# Worst case
foreach {order names} {first {ff_27 tt} second {tt ff_27}} {
    test leakage-worst-$order "ff at 27 C leaks more than tt and is reported, $order in order" -body {
        set cases [dict create]
        foreach name $names {
            dict set cases $name [leakage_case $name]
        }
        set fast [::aquas::leakage::sum [leakage_case ff_27] $leakage_devices]
        set typical [::aquas::leakage::sum [leakage_case tt] $leakage_devices]
        set result [::aquas::leakage::check $cases $leakage_devices 1e-6]
        list [expr {$fast > $typical}] [dict get $result worst] [expr {[dict get $result amps] == $fast}] \
            [lsort [dict keys [dict get $result sums]]]
    } -result {1 ff_27 1 {ff_27 tt}}

    test leakage-held-$order "a limit between the two sums fails on ff at 27 C, $order in order" -body {
        set cases [dict create]
        foreach name $names {
            dict set cases $name [leakage_case $name]
        }
        set fast [::aquas::leakage::sum [leakage_case ff_27] $leakage_devices]
        set typical [::aquas::leakage::sum [leakage_case tt] $leakage_devices]
        ::aquas::leakage::check $cases $leakage_devices [expr {($fast + $typical) / 2}]
    } -returnCodes error -match glob -result {leakage: ff_27 leaks * A in power-down, above the limit of * A (*)}
}

# Limit
proc worst_sum {} {
    dict get [::aquas::leakage::check [leakage_cases] $::leakage_devices 1] amps
}

test leakage-limit-above {a limit just above the worst sum passes} -body {
    set worst [worst_sum]
    set result [::aquas::leakage::check [leakage_cases] $leakage_devices [expr {$worst * (1 + 1e-6)}]]
    list [dict get $result worst] [expr {[dict get $result amps] == $worst}]
} -result {ff_27 1}

test leakage-limit-below {a limit just below the worst sum fails with the figures of every case} -body {
    set worst [worst_sum]
    ::aquas::leakage::check [leakage_cases] $leakage_devices [expr {$worst * (1 - 1e-6)}]
} -returnCodes error -match glob -result {leakage: ff_27 leaks * A in power-down, above the limit of * A (tt * A, ss_27 * A, ff_27 * A)}

test leakage-limit-bad {a limit that is not a positive current fails} -body {
    ::aquas::leakage::check [leakage_cases] $leakage_devices 0
} -returnCodes error -result {leakage: limit '0' is not a positive current}

# Missing off current
test leakage-missing-length {a length that the tables do not reach fails naming the device and case} -body {
    ::aquas::leakage::sum [leakage_case ss_27] {{name long model nfet_01v8_lvt w 1 l 3 count 1}}
} -returnCodes error -result {leakage: device long (nfet_01v8_lvt) at ss_27: gmid: l 3 is outside the table (0.35 to 2)}

test leakage-missing-model {a model without tables fails naming the device and case} -body {
    ::aquas::leakage::sum [leakage_case tt] {{name odd model nokit_fet w 1 l 0.5 count 1}}
} -returnCodes error -result "leakage: device odd (nokit_fet) at tt: gmid: no table of nokit_fet at tt in $leakage_tables"

test leakage-missing-case {a case without tables fails naming the device and case} -body {
    ::aquas::leakage::sum [dict replace [leakage_case tt] name sf_27] [lrange $leakage_devices 0 0]
} -returnCodes error -result "leakage: device footer (nfet_01v8_lvt) at sf_27: gmid: no table of nfet_01v8_lvt at sf_27 in $leakage_tables"

test leakage-missing-check {check passes a missing table on, naming the device and case} -body {
    ::aquas::leakage::check [leakage_cases] {{name long model pfet_01v8_lvt w 1 l 2 count 1}} 1e-6
} -returnCodes error -result {leakage: device long (pfet_01v8_lvt) at tt: gmid: l 2 is outside the table (0.35 to 1)}

# A table whose off current is zero, from the gmid_tiny fixture
test leakage-missing-zero {a table without off current fails naming the device and case} -setup {
    set folder [file join [temporaryDirectory] leakage_zero]
    file mkdir $folder
    set lines [::aquas::file_lines [file join $root tests cases gmid gmid_tiny_1_2_tt.tsv] fixture]
    set channel [open [file join $folder gmid_tiny_1_2_tt.tsv] w]
    foreach line $lines {
        if {[regexp {^[0-9]} $line]} {
            set line [join [lreplace [split $line \t] end end 0] \t]
        }
        puts $channel $line
    }
    close $channel
} -body {
    ::aquas::leakage::sum [dict create name tt tables $folder vdd 1] {{name tiny model gmid_tiny w 2 l 1 count 1}}
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {leakage: device tiny (gmid_tiny) at tt: the tables give no off current (ioff_w 0.0 A/um)}

test leakage-device-count {a count that is not a whole number fails naming the device} -body {
    ::aquas::leakage::sum [leakage_case tt] {{name footer model nfet_01v8_lvt w 0.42 l 0.35 count 1.5}}
} -returnCodes error -result {leakage: device footer at tt: count '1.5' is not a whole number of at least 1}

test leakage-device-key {a device without a length fails naming it} -body {
    ::aquas::leakage::sum [leakage_case tt] {{name footer model nfet_01v8_lvt w 0.42 count 1}}
} -returnCodes error -result {leakage: device footer at tt has no l}

cleanupTests
