#!/usr/bin/env tclsh
# Writes the ngspice logs that tests/powerdown.test reads: tclsh tests/cases/powerdown/make_logs.tcl ?FOLDER?
set here [file dirname [file normalize [info script]]]
# logs go into the folder named as the one argument, else beside this script
set out [expr {$argc == 1 ? [lindex $argv 0] : $here}]
set made "* made by tclsh tests/cases/powerdown/make_logs.tcl"

# a converter that holds every state, with data 1011001110 from bit 0 up
set drivers {}
foreach side {p n} {
    foreach plate {1h 1l 2h 2l 3h 3l 4 5 6 7 8 9} {
        lappend drivers pd_bot_${side}_$plate 1.199500e+00
    }
}
set data {}
foreach bit {1 0 1 1 0 0 1 1 1 0} {
    lappend data [expr {$bit ? 1.199800e+00 : 2.000000e-04}] [expr {$bit ? 1.199900e+00 : 1.000000e-04}]
}
set held [list vdd_v 1.2 pd_clkc 1.5e-03 pd_switch_p 2.0e-04 pd_switch_n 2.1e-04 {*}$drivers pd_done 3.0e-04]
set bit 0
foreach {now before} $data {
    lappend held pd_data_$bit $now last_data_$bit $before
    incr bit
}
lappend held early_done 5.412e-06 first_fall 5.05e-06 standby_current_a {-2.35e-09 from=  4.000000e-06 to=  5.000229e-06}

# Every entry is written as above unless the options say otherwise:
#   -text {name text ...}    a value written as it stands
#   -drop {pattern ...}      lines whose names match a pattern left out
#   -after {name line ...}   a line written after a name's own
proc write_log {file args} {
    global out made held
    set options [dict merge {-text {} -drop {} -after {}} $args]
    set lines [list $made "" "Circuit: * powerdown" "" \
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "" \
        "Initial Transient Solution" "--------------------------" "" \
        "Node                                   Voltage" "----                                   -------" \
        "pd                                           0" "done                                         0" "" \
        "tpd = 4.200000e-06" ""]
    set index 0
    foreach {name value} $held {
        if {[string is double -strict $value]} {
            set value [format %.6e $value]
        }
        if {[dict exists $options -text $name]} {
            set value [dict get $options -text $name]
        }
        set dropped 0
        foreach pattern [dict get $options -drop] {
            if {[string match $pattern $name]} {
                set dropped 1
            }
        }
        if {$dropped} continue

        # padding as meas, print and echo write it
        lappend lines [lindex [list [format "%-20s=  %s" $name $value] \
            [format "  %s = %s  " $name $value] "$name = $value"] [expr {$index % 3}]]
        incr index
        if {[dict exists $options -after $name]} {
            lappend lines [dict get $options -after $name]
        }
    }
    lappend lines "" "No. of Data Rows : 18322" "" "Total analysis time (seconds) = 1.087" ""
    set channel [open [file join $out $file] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# figures
write_log good.txt
write_log clkc_high.txt -text {pd_clkc 1.300000e-01}
write_log switch_p_on.txt -text {pd_switch_p 1.199000e+00}
write_log switch_n_on.txt -text {pd_switch_n 1.300000e-01}
write_log driver_low.txt -text {pd_bot_n_9 1.070000e+00}
write_log done_high.txt -text {pd_done 1.198000e+00}
write_log data_lost_one.txt -text {pd_data_3 2.000000e-04}
write_log data_lost_zero.txt -text {pd_data_4 1.199800e+00}
write_log early_done.txt -text {early_done 4.900000e-06}
write_log done_at_fall.txt -text {early_done 5.050000e-06}
write_log drivers_few.txt -drop {pd_bot_n_*}

# faults
write_log missing.txt -drop {pd_done}
write_log missing_data.txt -drop {last_data_7}
write_log garbled.txt -text {pd_switch_n 2.1e-0.4}
write_log no_done.txt -text {early_done none}
write_log no_drivers.txt -drop {pd_bot_*}
write_log conflicting.txt -after {pd_clkc "pd_clkc = 1.600000e-03"}
write_log extra_bit.txt -after {last_data_9 "pd_data_10 = 1.199800e+00"}
