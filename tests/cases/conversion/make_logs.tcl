#!/usr/bin/env tclsh
# Writes the ngspice logs that tests/conversion.test reads: tclsh tests/cases/conversion/make_logs.tcl ?FOLDER?
set here [file dirname [file normalize [info script]]]
# logs go into the folder named as the one argument, else beside this script
set out [expr {$argc == 1 ? [lindex $argv 0] : $here}]
set made "* made by tclsh tests/cases/conversion/make_logs.tcl"

# Conversion i reads code 40 + 30 i at level (code - 500) / 400 V, starts at
# 0.1 + i us and takes 400 ns, unless the options say otherwise:
#   -count n                 conversions written
#   -codes {i code ...}      a code off the line
#   -times {i ns ...}        a conversion of another length
#   -level V                 every level at V
#   -text {name text ...}    a value written as it stands
#   -drop {name ...}         lines left out
#   -after {name line ...}   a line written after a name's own
proc write_log {file args} {
    global out made
    set options [dict merge {-count 32 -codes {} -times {} -level "" -text {} -drop {} -after {}} $args]
    set lines [list $made "" "Circuit: * conversion" "" \
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "" \
        "Initial Transient Solution" "--------------------------" "" \
        "Node                                   Voltage" "----                                   -------" \
        "clk                                        1.2" "done                                         0" "" \
        "vdd_v = 1.200000e+00" "tclk = 1.000000e-06" ""]
    set index 0
    for {set i 0} {$i < [dict get $options -count]} {incr i} {
        set code [expr {40 + 30 * $i}]
        set level [expr {($code - 500) / 400.0}]
        if {[dict get $options -level] ne ""} {
            set level [dict get $options -level]
        }
        if {[dict exists $options -codes $i]} {
            set code [dict get $options -codes $i]
        }
        set length 400.0
        if {[dict exists $options -times $i]} {
            set length [dict get $options -times $i]
        }
        set start [expr {100e-9 + $i * 1e-6}]
        set values [list level_$i $level start_$i $start done_$i [expr {$start + $length * 1e-9}] code_$i $code]
        foreach {name value} $values {
            set value [format %.6e $value]
            if {[dict exists $options -text $name]} {
                set value [dict get $options -text $name]
            }
            if {$name in [dict get $options -drop]} continue

            # padding as meas, print and echo write it
            lappend lines [lindex [list [format "%-20s=  %s" $name $value] \
                [format "  %s = %s  " $name $value] "$name = $value"] [expr {$index % 3}]]
            incr index
            if {[dict exists $options -after $name]} {
                lappend lines [dict get $options -after $name]
            }
        }
    }
    lappend lines "" "No. of Data Rows : 40211" "" "Total analysis time (seconds) = 3.214" ""
    set channel [open [file join $out $file] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# figures
write_log good.txt -codes {20 641 21 668 22 701} -times {7 437.5}
write_log near_whole.txt -codes {20 641 21 668 22 701} -times {7 437.5} -text {code_5 1.9000000001e+02}
write_log repeated.txt -codes {20 641 21 668 22 701} -times {7 437.5} -after {done_7 "done_7 = 7.537500e-06"}

# faults
write_log missing_done.txt -drop {done_13}
write_log fewer.txt -count 31
write_log extra.txt -after {code_31 "code_32 = 5.000000e+02"}
write_log code_high.txt -codes {9 1024}
write_log code_negative.txt -codes {0 -1}
write_log code_fraction.txt -text {code_5 1.905000e+02}
write_log garbled.txt -text {start_4 4.1e-0.6}
write_log two_numbers.txt -text {done_3 "3.500000e-06 targ= 3.500000e-06"}
write_log done_early.txt -times {6 -50}
write_log conflicting.txt -after {code_12 "code_12 = 4.010000e+02"}
write_log flat.txt -level 0.25
