#!/usr/bin/env tclsh
# Tracking error and harmonics of the held samples that the switch_tracking deck writes in $SIGNOFF_DIR
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require aquas

# Messages go to stderr and must not contain "name = value", because signoff
# reads figures from both streams.
proc fail {message} {
    puts stderr "switch_tracking: $message"
    exit 1
}

proc is_prime {value} {
    if {$value < 2} {
        return 0
    }
    for {set divisor 2} {$divisor * $divisor <= $value} {incr divisor} {
        if {$value % $divisor == 0} {
            return 0
        }
    }
    return 1
}

# bin of a tone at k cycles per record, folded into 0..N/2
proc fold {cycles samples} {
    set bin [expr {$cycles % $samples}]
    if {2 * $bin > $samples} {
        set bin [expr {$samples - $bin}]
    }
    return $bin
}

proc read_record {path} {
    if {![file readable $path] || ![file isfile $path]} {
        fail "no held-sample record at $path"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } reason]} {
        fail "cannot read $path: $reason"
    }
    set lines [split [string trimright $text] \n]

    # header
    set pattern {^#\s*switch_tracking\s+samples\s+(\d{1,9})\s+cycles\s+(\d{1,9})\s+lsb\s+(\S+)$}
    if {![regexp $pattern [string trim [lindex $lines 0]] -> count_text cycles_text lsb_text]} {
        fail "$path line 1 is not '# switch_tracking samples N cycles M lsb V'"
    }
    set samples [scan $count_text %d]
    set cycles [scan $cycles_text %d]
    set lsb [::aquas::ngspice::number $lsb_text]
    if {$lsb eq "" || $lsb <= 0} {
        fail "$path line 1 gives an LSB that is not a positive number of volts"
    }
    if {$samples < 16} {
        fail "$path line 1 asks for $samples samples, fewer than 16"
    }
    if {$cycles < 1 || 2 * $cycles > $samples - 2} {
        fail "$path line 1 gives $cycles cycles, outside 1 to N/2 - 1 for $samples samples"
    }
    if {![is_prime $cycles]} {
        fail "$path line 1 gives $cycles cycles, which is not a prime number"
    }
    set third [fold [expr {3 * $cycles}] $samples]
    if {$third == 0 || $third == $cycles || 2 * $third == $samples} {
        fail "$path line 1: the third harmonic of $cycles cycles in $samples samples folds onto bin $third, so HD3 cannot be told apart"
    }
    set second [fold [expr {2 * $cycles}] $samples]
    if {$second == $third} {
        fail "$path line 1: the second and third harmonics of $cycles cycles in $samples samples both fold onto bin $third"
    }

    # samples
    set times {}
    set values {}
    set numbers {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {[string match #* [string trimleft $line]]} continue
        set fields [regexp -all -inline {\S+} $line]
        set time [::aquas::ngspice::number [lindex $fields 0]]
        set value [::aquas::ngspice::number [lindex $fields 1]]
        if {[llength $fields] != 2 || $time eq "" || $value eq ""} {
            fail "$path line $line_number is not two numbers, a time and a held voltage"
        }
        lappend times $time
        lappend values $value
        lappend numbers $line_number
    }
    if {[llength $values] != $samples} {
        fail "$path holds [llength $values] samples, the header says $samples"
    }

    # even spacing
    # The median step is the reference, so that one late sample is blamed on
    # its own line and not on every line after it.
    set steps {}
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        lappend steps [expr {$later - $earlier}]
    }
    set period [lindex [lsort -real $steps] [expr {[llength $steps] / 2}]]
    foreach step $steps line_number [lrange $numbers 1 end] {
        if {$step <= 0} {
            fail "$path line $line_number has a time that does not come after the line before"
        }
        if {abs($step - $period) > 1e-3 * $period} {
            fail "$path line $line_number comes [format %.6g $step] s after the line before, not the record's sample period of [format %.6g $period] s"
        }
    }

    return [dict create samples $samples cycles $cycles lsb $lsb second $second third $third values $values]
}

# sums of x cos and x sin over the record at one bin
proc dft {values bin} {
    set count [llength $values]
    set step [expr {2 * acos(-1) / $count}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $values {
        set angle [expr {$step * (($bin * $index) % $count)}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary + $value * sin($angle)}]
        incr index
    }
    return [list $real $imaginary]
}

# An exactly empty bin has no logarithm; we report -300 dBc, which is below
# what double rounding leaves in any bin.
proc dbc {harmonic fundamental} {
    set ratio [expr {hypot([lindex $harmonic 0], [lindex $harmonic 1])
        / hypot([lindex $fundamental 0], [lindex $fundamental 1])}]
    return [expr {20 * log10(max($ratio, 1e-15))}]
}

# A record path on the command line stands in for the one in $SIGNOFF_DIR.
if {$argc == 1} {
    set path [lindex $argv 0]
} elseif {$argc > 1} {
    fail "takes at most one record path, got $argc arguments"
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) held.txt]
} else {
    fail "SIGNOFF_DIR is not set and no record was named"
}
set record [read_record $path]
dict with record {}

# sine fit
set mean [expr {[tcl::mathop::+ {*}$values] / $samples}]
set fundamental [dft $values $cycles]
lassign $fundamental real imaginary
set amplitude [expr {2 * hypot($real, $imaginary) / $samples}]
if {$amplitude < $lsb} {
    fail "$path: the fundamental at bin $cycles is [format %.4f [expr {$amplitude / $lsb}]] LSB, under 1 LSB, so there is no signal"
}

# residue after DC and fundamental
set step [expr {2 * acos(-1) / $samples}]
set squares 0.0
set index 0
foreach value $values {
    set angle [expr {$step * (($cycles * $index) % $samples)}]
    set residue [expr {$value - $mean - 2.0 / $samples * ($real * cos($angle) + $imaginary * sin($angle))}]
    set squares [expr {$squares + $residue * $residue}]
    incr index
}
set error [expr {sqrt($squares / $samples)}]

puts [format "error_lsb = %.4f" [expr {$error / $lsb}]]
puts [format "hd3_dbc = %.2f" [dbc [dft $values $third] $fundamental]]
puts [format "hd2_dbc = %.2f" [dbc [dft $values $second] $fundamental]]
puts [format "signal_lsb = %.4f" [expr {$amplitude / $lsb}]]
puts "samples = $samples"
puts "cycles = $cycles"
