#!/usr/bin/env tclsh
# Writes the decision records that tests/comparator_noise.test reads: tclsh tests/cases/comparator_noise/make_records.tcl ?FOLDER?
set here [file dirname [file normalize [info script]]]
# records go into the folder named as the one argument, else beside this script
set out [expr {$argc == 1 ? [lindex $argv 0] : $here}]
set made "# made by tclsh tests/cases/comparator_noise/make_records.tcl"

# 200 decisions on a ramp of +-1.5 mV, sigma 0.5 mV, offset 0.1 mV
proc synthetic {seed} {
    expr {srand($seed)}
    set rows {}
    for {set k 0} {$k < 200} {incr k} {
        set input [expr {-1.5e-3 + 3e-3 * $k / 199.0}]
        set noise [expr {sqrt(-2 * log(1 - rand())) * cos(2 * acos(-1) * rand())}]
        set decision [expr {$input + 0.5e-3 * $noise > 0.1e-3}]
        lappend rows [format " %.10e %.10e %.10e " [expr {1e-8 * ($k + 1)}] $input $decision]
    }
    return $rows
}

source [file join [file dirname $here] records.tcl]

set rows [synthetic 7]
write exact.txt "# comparator_noise decisions 200" $rows
write short.txt "# comparator_noise decisions 200" [lrange $rows 0 end-1]
write long.txt "# comparator_noise decisions 199" $rows
write no_count.txt "# comparator_noise decisions 0" $rows
write no_header.txt "comparator_noise decisions 200" $rows
write garbled.txt "# comparator_noise decisions 200" [lreplace $rows 57 57 " 5.8000000000e-07 -6.2814070352e-04"]
write bad_decision.txt "# comparator_noise decisions 200" [lreplace $rows 57 57 " 5.8000000000e-07 -6.2814070352e-04  2.0000000000e+00 "]

set same {}
foreach row $rows {
    lappend same [lreplace $row 2 2 1.0000000000e+00]
}
write all_same.txt "# comparator_noise decisions 200" $same

# a clean step with no noise, which a probit fit cannot converge on
set step {}
foreach row $rows {
    lassign $row time input
    lappend step [format " %s %s %.10e " $time $input [expr {$input > 0.1e-3}]]
}
write separated.txt "# comparator_noise decisions 200" $step
