package require tcltest 2.5
namespace import -force ::tcltest::*

set logic_sizes [::aquas::sizes::read [file join $root sizes sar10.tcl]]

proc logic_case {name} {
    set spec [::aquas::spec::read [file join $::root specs sar10.tcl]]
    dict get [::aquas::sizer::cases $spec [file join $::root build gmid]] $name
}

proc mos {name model drain gate source {w 1} {l 0.35}} {
    dict create name $name model $model w $w l $l fingers 1 drain $drain gate $gate source $source bulk vss
}

# Timing
test logic-timing-inside {a bit just inside its window and a conversion just inside the low phase pass} -body {
    ::aquas::logic::check_timing ss 44.99e-9 45e-9 499.9e-9 500e-9
} -result {}

test logic-timing-bit-outside {a bit just past its window fails} -body {
    ::aquas::logic::check_timing ss 45.01e-9 45e-9 400e-9 500e-9
} -returnCodes error -result {logic: a bit takes 45 ns at ss, longer than the 45 ns bit window}

test logic-timing-conversion-outside {a conversion just past the low clock phase fails} -body {
    ::aquas::logic::check_timing ss 40e-9 45e-9 500.1e-9 500e-9
} -returnCodes error -result {logic: the conversion takes 500.1 ns at ss, longer than the 500 ns of the low clock phase}

# Driver sizes
test logic-driver-missing {a plate whose driver the sizes lack fails and names the plate} -body {
    set sizes $logic_sizes
    dict unset sizes cdac drivers 4
    ::aquas::logic::driver_devices $sizes
} -returnCodes error -result {dac_drivers: the sizes give no nMOS for the driver of plate 4}

test logic-driver-polarity {a driver without its pMOS fails} -body {
    set sizes $logic_sizes
    dict unset sizes cdac drivers 1l p
    ::aquas::logic::driver_devices $sizes
} -returnCodes error -result {dac_drivers: the sizes give no pMOS for the driver of plate 1l}

test logic-drivers-power-down {every plate that rises has a NAND with pdb, every plate that falls an inverter} -body {
    set gates [dict create]
    foreach device [::aquas::logic::driver_devices $logic_sizes] {
        if {[dict get $device gate] eq "pdb" && [string match bot* [dict get $device drain]]} {
            dict set gates [dict get $device drain] 1
        }
    }
    lsort [dict keys $gates]
} -result {botn_1l botn_2l botn_3l botp_1l botp_2l botp_3l} -cleanup {unset -nocomplain gates}

# Power-down levels
test logic-levels-inverter {an inverter with its input high pulls its output low, and its pMOS leaks} -body {
    set devices [list [mos p pfet_01v8_lvt out in vdd] [mos n nfet_01v8_lvt out in vss]]
    set levels [::aquas::logic::levels $devices {vdd 1 vss 0 in 1}]
    list [dict get $levels out] [lmap device [::aquas::logic::off_devices $devices $levels] {dict get $device name}]
} -result {0 p}

test logic-levels-footer {a gate behind an off footer floats up, and the footer holds the supply} -body {
    set devices [list [mos p pfet_01v8_lvt out in vdd] [mos n nfet_01v8_lvt out in foot] \
        [mos footer nfet_01v8_lvt foot pdb vss]]
    set levels [::aquas::logic::levels $devices {vdd 1 vss 0 in 1 pdb 0}]
    list [dict get $levels out] [dict get $levels foot] \
        [lmap device [::aquas::logic::off_devices $devices $levels] {dict get $device name}]
} -result {1 1 footer}

test logic-levels-latch {a latch that holds either state settles, with one pMOS off across the supply} -body {
    set devices [list [mos pa pfet_01v8_lvt a b vdd] [mos na nfet_01v8_lvt a b vss] \
        [mos pb pfet_01v8_lvt b a vdd] [mos nb nfet_01v8_lvt b a vss]]
    set levels [::aquas::logic::levels $devices {vdd 1 vss 0}]
    set off [::aquas::logic::off_devices $devices $levels]
    list [expr {[dict get $levels a] != [dict get $levels b]}] [llength [lsearch -all -glob [lmap device $off {dict get $device name}] p*]]
} -result {1 1}

test logic-levels-analog {a device whose gate is an analog level joins nothing and is not counted} -body {
    set devices [list [mos pass nfet_01v8_lvt out in vss] [mos p pfet_01v8_lvt out vss vdd]]
    set levels [::aquas::logic::levels $devices {vdd 1 vss 0 in X}]
    list [dict get $levels out] [::aquas::logic::off_devices $devices $levels]
} -result {1 {}}

# The node between two off devices floats up with the rest, so the stack
# counts as its lower device across the whole supply, which overstates it.
test logic-levels-stack {two off pMOS in series count as one device across the supply} -body {
    set devices [list [mos top pfet_01v8_lvt mid a vdd] [mos bottom pfet_01v8_lvt out a mid] \
        [mos n nfet_01v8_lvt out a vss]]
    set levels [::aquas::logic::levels $devices {vdd 1 vss 0 a 1}]
    list [dict get $levels out] [lmap device [::aquas::logic::off_devices $devices $levels] {dict get $device name}]
} -result {0 bottom}

# the converter in power-down: the forced states of the architecture
test logic-power-down-states {pd holds the comparator in reset, the switches off, done low and every plate high} -body {
    set devices [::aquas::logic::converter_devices $logic_sizes]
    set levels [::aquas::logic::levels $devices {vdd 1 vss 0 pd 1 clk 0 vinp X vinn X topp X topn X}]
    set plates [lsearch -all -inline [dict keys $levels] bot*_*]
    list [dict get $levels clkc] [dict get $levels trk] [dict get $levels done] \
        [lsort -unique [lmap plate [lsearch -all -inline -not $plates *_s] {dict get $levels $plate}]]
} -result {0 0 0 1}

test logic-power-down-length {every logic pMOS off across the supply in power-down has the power-down length} -body {
    set short {}
    set off [::aquas::logic::power_down $logic_sizes]
    foreach clock {0 1} {
        foreach device [dict get $off $clock] {
            if {[string match xlogic.* [dict get $device name]] && [string match pfet* [dict get $device model]]
                    && [dict get $device l] < [dict get $logic_sizes sar_logic off_l]} {
                lappend short [dict get $device name]
            }
        }
    }
    set short
} -result {}

# The delay model against ngspice at ss: the delay node restored with
# ready low, then discharged by the stack once ready rises at 10 ns, read by
# the NAND with the comparator clock's complement high
proc delay_deck {case devices} {
    set vdd [dict get $case vdd]
    set lines [list "* settling delay at ss" ".lib [::aquas::ngspice::library] [dict get $case process]" \
        ".temp [dict get $case temp]" "vdd vdd 0 $vdd" "vclockb clockb 0 $vdd" \
        "vready ready 0 pulse(0 $vdd 10n 20p 20p 200n 400n)"]
    set entry {{role name} {
        upvar 1 devices devices
        set device [dict get $devices $role]
        return "sky130_fd_pr__[dict get $device model] w=[dict get $device w] l=[dict get $device l]"
    }}
    lappend lines "xup delay ready vdd vdd [apply $entry delay_reset up]" \
        "xhold delay clockb vdd vdd [apply $entry delay_reset hold]" \
        "xdown delay ready s 0 [apply $entry delay down]" "xtail s clockb 0 0 [apply $entry delay tail]"
    for {set k 1} {$k <= [dict get $devices delay_cap count]} {incr k} {
        lappend lines "xcap$k 0 delay 0 0 [apply $entry delay_cap cap]"
    }
    lappend lines "xp1 settled delay vdd vdd [apply $entry p p]" "xp2 settled clockb vdd vdd [apply $entry p p]" \
        "xn1 settled delay m 0 [apply $entry n n]" "xn2 m clockb 0 0 [apply $entry n n]" \
        ".control" "set num_threads=1" "tran 10p 80n" "meas tran t_settled when v(settled)=[expr {$vdd / 2}] rise=1" \
        ".endc" ".end"
    return [join $lines \n]
}

test logic-delay-ngspice {the predicted settling delay at ss lies within 10 % of ngspice's} -body {
    set ss [logic_case ss]
    set devices [dict get $logic_sizes sar_logic devices]
    set folder [file join $::scratch logic_delay]
    set log [dict get [::aquas::ngspice::batch [dict create delay [delay_deck $ss $devices]] $folder 1] delay]
    file delete -force $folder
    if {![regexp -line {^t_settled\s*=\s*(\S+)} $log -> value] || ![string is double -strict $value]} {
        error "no delay in the ngspice log"
    }
    set simulated [expr {$value - 10e-9}]
    set predicted [::aquas::logic::delay_time $ss $devices]
    expr {abs($predicted / $simulated - 1) < 0.10 ? "ok" : "predicted [format %.3g $predicted] s, ngspice [format %.3g $simulated] s"}
} -result ok

cleanupTests
