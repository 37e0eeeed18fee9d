#!/usr/bin/env tclsh
# Writes the held-sample records that tests/switch_tracking.test reads: tclsh tests/cases/switch_tracking/make_records.tcl ?FOLDER?
set here [file dirname [file normalize [info script]]]
# records go into the folder named as the one argument, else beside this script
set out [expr {$argc == 1 ? [lindex $argv 0] : $here}]
set made "# made by tclsh tests/cases/switch_tracking/make_records.tcl"
set lsb 0.00234375
set pi [expr {acos(-1)}]

# dc + A sin(theta) + a2 sin(2 theta) + a3 sin(3 theta), theta = 2 pi M k / N + phi,
# sampled every microsecond as wrdata writes it
proc tone {samples cycles amplitude phase dc {second 0} {third 0}} {
    set rows {}
    for {set k 0} {$k < $samples} {incr k} {
        set theta [expr {2 * $::pi * $cycles * $k / $samples + $phase}]
        set value [expr {$dc + $amplitude * sin($theta) + $second * sin(2 * $theta) + $third * sin(3 * $theta)}]
        lappend rows [format " %.8e  %.8e " [expr {5.65e-6 + 1e-6 * $k}] $value]
    }
    return $rows
}

# a switch that compresses like tanh, written in other float formats
proc compressed {samples cycles amplitude drive} {
    set rows {}
    for {set k 0} {$k < $samples} {incr k} {
        set theta [expr {2 * $::pi * $cycles * $k / $samples + 0.2}]
        set value [expr {tanh($drive * $amplitude * sin($theta)) / $drive}]
        lappend rows [format "%*s%.12g\t%.10f" [expr {$k % 3}] "" [expr {2.5e-7 + 1.25e-8 * $k}] $value]
    }
    return $rows
}

proc header {samples cycles {lsb ""}} {
    if {$lsb eq ""} {
        set lsb $::lsb
    }
    return "# switch_tracking samples $samples cycles $cycles lsb $lsb"
}

source [file join [file dirname $here] records.tcl]

# figures
write fold.txt [header 64 31] [tone 64 31 0.5 0.3 0.01 0 0.005]
write mirror.txt [header 64 13] [tone 64 13 0.7 2.0 0.03 0 0.004]
write direct.txt [header 64 7] [tone 64 7 0.8 1.1 -0.02 0 0.002]
write pure.txt [header 256 61] [tone 256 61 1.0 0.7 0.005]
write second.txt [header 64 7] [tone 64 7 0.6 0.4 0 0.003]
write mild.txt [header 1024 127] [compressed 1024 127 1.0 0.2]
write strong.txt [header 1024 127] [compressed 1024 127 1.0 0.5]

# header faults
set rows [tone 64 7 0.8 1.1 -0.02 0 0.002]
write no_lsb.txt "# switch_tracking samples 64 cycles 7" $rows
write zero_lsb.txt [header 64 7 0] $rows
write word_lsb.txt [header 64 7 volts] $rows
write few.txt [header 8 3] [tone 8 3 0.8 1.1 0]
write not_prime.txt [header 64 9] [tone 64 9 0.8 1.1 0]
write outside.txt [header 64 37] [tone 64 37 0.8 1.1 0]
write fold_dc.txt [header 21 7] [tone 21 7 0.8 1.1 0]
write fold_fundamental.txt [header 28 7] [tone 28 7 0.8 1.1 0]
write fold_nyquist.txt [header 42 7] [tone 42 7 0.8 1.1 0]
write harmonics_collide.txt [header 35 7] [tone 35 7 0.8 1.1 0]

# line faults
write garbled.txt [header 64 7] [lreplace $rows 37 37 " 4.26500000e-05 "]
write not_a_number.txt [header 64 7] [lreplace $rows 37 37 " 4.26500000e-05  nan "]
write short.txt [header 64 7] [lrange $rows 0 end-1]
write long.txt [header 64 7] [concat $rows [list [format " %.8e  %.8e " 6.965e-05 0.1]]]
write uneven.txt [header 64 7] [lreplace $rows 37 37 [format " %.8e  %.8e " 4.266e-05 [lindex $rows 37 1]]]
write repeated.txt [header 64 7] [lreplace $rows 37 37 [format " %.8e  %.8e " 4.165e-05 [lindex $rows 37 1]]]
write no_signal.txt [header 64 7] [tone 64 7 [expr {0.5 * $lsb}] 1.1 0.3]
