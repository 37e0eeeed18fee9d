#!/usr/bin/env tclsh
# Writes the ngspice logs that tests/cdac_weights.test reads: tclsh tests/cases/cdac_weights/make_logs.tcl ?FOLDER?
set here [file dirname [file normalize [info script]]]
# logs go into the folder named as the one argument, else beside this script
set out [expr {$argc == 1 ? [lindex $argv 0] : $here}]
set made "* made by tclsh tests/cases/cdac_weights/make_logs.tcl"

set sar10 {1h 128 1l 128 2h 64 2l 64 3h 32 3l 32 4 32 5 16 6 8 7 4 8 2 9 1}
set sar4 {1h 2 1l 2 2 2 3 1}

# a value as the deck's echo writes it, a %G mantissa and a power of ten
proc echoed {value} {
    set power [expr {int(floor(log10(abs($value) + ($value == 0))))}]
    return [format %Ge%d [expr {$value / 10.0 ** $power}] $power]
}

# Every step is written as units * vstep / total, where total is the side's
# 2^(N-1) units and any parasitic. A plate steps its own top plate by its
# units and the other by nothing unless the options say otherwise:
#   -units {name units ...}  a step of other units, on either top plate
#   -text {name text ...}    a value written as it stands
#   -drop {name ...}         lines left out
#   -after {name line ...}   a line written after a name's own
#   -coupling k              each plate moves the other top plate by k of its own step
#   -echo 1                  values as the deck's echo writes them
#   -vstep text              the vstep line's value
proc write_log {file plates vstep total args} {
    global out made
    set options [dict merge {-units {} -text {} -drop {} -after {} -coupling 0 -echo 0 -vstep ""} $args]
    set lines [list $made "" "Circuit: * cdac_weights" "" \
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "" \
        "Initial Transient Solution" "--------------------------" "" \
        "Node                                   Voltage" "----                                   -------" \
        "topp                                       0.6" "topn                                       0.6" ""]
    set vstep_text [dict get $options -vstep]
    if {$vstep_text eq "" && [dict get $options -echo]} {
        set vstep_text [echoed $vstep]
    } elseif {$vstep_text eq ""} {
        set vstep_text $vstep
    }
    if {"vstep" ni [dict get $options -drop]} {
        lappend lines "vstep = $vstep_text"
    }
    set index 0
    foreach side {p n} {
        dict for {plate units} $plates {
            foreach top {p n} {
                set name d${top}_$side$plate
                set share [expr {$top eq $side ? $units : [dict get $options -coupling] * $units}]
                if {[dict exists $options -units $name]} {
                    set share [dict get $options -units $name]
                }
                # if in place of an expr ternary, which would turn 3e-1 back into 0.3
                set value [expr {$share * $vstep / $total}]
                if {[dict get $options -echo]} {
                    set value [echoed $value]
                } else {
                    set value [format %.12e $value]
                }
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
        lappend lines "" "No. of Data Rows : 1181"
    }
    lappend lines "" "Total analysis time (seconds) = 0.412" ""
    set channel [open [file join $out $file] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# figures
write_log sar4_half.txt $sar4 1.0 8 -units {dp_p2 2.5}
write_log sar10_ideal.txt $sar10 1.2 512 -echo 1
write_log sar10_parasitic.txt $sar10 1.2 520 -coupling 0.001
write_log sar10_opposite.txt $sar10 1.2 512 -units {dp_p4 32.2 dn_n4 31.8}
write_log sar10_larger_p.txt $sar10 1.2 512 -units {dp_p1h 128.3 dn_n1h 127.9}
write_log sar10_larger_n.txt $sar10 1.2 512 -units {dp_p1h 128.1 dn_n1h 127.7}
write_log sar10_light.txt $sar10 1.2 512 -units {dn_n4 31.8}
write_log sar10_coupled.txt $sar10 1.2 512 -units {dp_n4 0.2}
write_log sar10_repeated.txt $sar10 1.2 512 -after {dn_p2l "dn_p2l = 0.0"}

# faults
write_log missing.txt $sar10 1.2 512 -drop {dn_n9}
write_log negative.txt $sar10 1.2 512 -units {dp_p5 -16}
write_log zero.txt $sar10 1.2 512 -units {dn_n7 0}
write_log garbled.txt $sar10 1.2 512 -text {dp_p3h 7.5e-0.2}
write_log not_a_number.txt $sar10 1.2 512 -text {dn_p6 nan}
write_log no_vstep.txt $sar10 1.2 512 -drop {vstep}
write_log zero_vstep.txt $sar10 1.2 512 -vstep 0
write_log unknown_plate.txt $sar10 1.2 512 -after {dp_p9 "dp_p10 = 1.171875000000e-03"}
write_log dummy.txt $sar10 1.2 512 -after {dn_n9 "dn_ndummy = 2.343750000000e-03"}
write_log conflicting.txt $sar10 1.2 512 -after {dp_p8 "dp_p8 = 4.6e-03"}
