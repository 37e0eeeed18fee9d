#!/usr/bin/env tclsh
# Probit fit of the decisions that the comparator_noise deck (xschem/comparator_noise.sch) writes in $SIGNOFF_DIR
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aquas

# Messages go to stderr and must not contain "name = value", because signoff
# reads figures from both streams.
proc fail {message} {
    puts stderr "comparator_noise: $message"
    exit 1
}

proc read_record {path} {
    if {![file readable $path]} {
        fail "no decision record at $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    if {![regexp {^# comparator_noise decisions (\d+)$} [lindex $lines 0] -> requested] || $requested == 0} {
        fail "$path line 1 is not '# comparator_noise decisions N' with N above 0"
    }
    set samples {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string match #* $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            fail "$path line $number has [llength $fields] fields, not time, input and decision"
        }
        lassign $fields time input decision
        if {![string is double -strict $time] || ![string is double -strict $input]
                || ![string is double -strict $decision] || ($decision != 0 && $decision != 1)} {
            fail "$path line $number is not three numbers ending in a decision of 0 or 1: $line"
        }
        lappend samples [list $input [expr {int($decision)}]]
    }
    set count [llength $samples]
    if {$count != $requested} {
        fail "$path holds $count decisions, the deck asked for $requested"
    }
    return $samples
}

# A record path on the command line stands in for the one in $SIGNOFF_DIR.
if {$argc == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) decisions.txt]
} else {
    fail "SIGNOFF_DIR is not set and no record was named"
}
set samples [read_record $path]

set ones 0
foreach sample $samples {
    incr ones [lindex $sample 1]
}
if {$ones == 0 || $ones == [llength $samples]} {
    fail "every one of the [llength $samples] decisions is [lindex $samples 0 1], so there is no transition to fit"
}

if {[catch {::aquas::probit::fit $samples} result]} {
    fail $result
}
puts [format "sigma_mv = %.4f" [expr {1e3 * [dict get $result sigma]}]]
puts [format "offset_mv = %.4f" [expr {1e3 * [dict get $result offset]}]]
puts [format "sigma_se_pct = %.2f" [expr {100 * [dict get $result sigma_se] / [dict get $result sigma]}]]
puts "decisions = [dict get $result count]"
