#!/usr/bin/env tclsh
# Linearity error and time of the DC conversions that the conversion deck prints in $SIGNOFF_DIR/run.log
namespace eval ::conversion {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable fields {level start done code}
    variable count 32
    variable largest_code 1023

    # ngspice prints the code as a real, so a code is whole when it lies
    # this close to an integer
    variable whole 1e-6
}
lappend auto_path $::conversion::root
package require aquas

# Messages go to stderr and hold no "name = value", which signoff would
# take for a figure on either stream.
proc ::conversion::fail {message} {
    puts stderr "conversion: $message"
    exit 1
}

# The log's entries: {vdd V conversions {index {level V start T done T code N}}},
# vdd "" when the deck printed none
proc ::conversion::read_log {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no ngspice log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values [dict create]
    set texts [dict create]
    set lines [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^\s*((?:level|start|done|code)_\d+|vdd_v)\s*=(.*)$} $line -> name rest]} continue
        set name [string tolower $name]
        set rest [string trim $rest]
        set value [::aquas::ngspice::number $rest]
        if {$value eq "" && [string first = $rest] >= 0} {
            error "$path line $number: $name is not one number"
        }
        if {$value eq ""} {
            error "$path line $number: $name is '$rest', not a number"
        }
        if {[dict exists $values $name] && [dict get $values $name] != $value} {
            error "$path line $number: $name is $rest, and line [dict get $lines $name]\
                gave [dict get $texts $name]"
        }
        dict set values $name $value
        dict set texts $name $rest
        dict set lines $name $number
    }

    # by conversion
    # The index goes through scan so that code_010 is conversion 10, not 8.
    set vdd ""
    set conversions [dict create]
    dict for {name value} $values {
        if {$name eq "vdd_v"} {
            set vdd $value
            continue
        }
        regexp {^([a-z]+)_(\d+)$} $name -> field digits
        dict set conversions [scan $digits %d] $field $value
    }
    return [dict create vdd $vdd conversions $conversions]
}

# Figures of conversions 0 to count - 1: conversion_error, the largest
# distance in LSB of a code from the least-squares line of code against
# level, conversion_time, the longest conversion in ns, and conversion_count
proc ::conversion::figures {records count} {
    variable fields
    variable largest_code
    variable whole

    # completeness
    foreach index [lsort -integer [dict keys $records]] {
        if {$index >= $count} {
            set names [lmap field $fields {
                if {![dict exists $records $index $field]} continue
                set field ${field}_$index
            }]
            error "conversion $index ([join $names {, }]) is beyond the $count conversions 0 to [expr {$count - 1}]"
        }
    }
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $records $index]} {
            error "conversion $index has no level_$index, start_$index, done_$index or code_$index,\
                so the log holds fewer than the $count conversions"
        }
        foreach field $fields {
            if {![dict exists $records $index $field]} {
                error "conversion $index has no ${field}_$index"
            }
        }
    }

    # codes and times
    set levels {}
    set codes {}
    set time 0.0
    for {set index 0} {$index < $count} {incr index} {
        dict with records $index {}
        set rounded [expr {round($code)}]
        if {abs($code - $rounded) > $whole} {
            error "conversion $index: code_$index is $code, not a whole code"
        }
        if {$rounded < 0 || $rounded > $largest_code} {
            error "conversion $index: code_$index is $rounded, outside the codes 0 to $largest_code"
        }
        if {$done <= $start} {
            error "conversion $index: done_$index at $done s does not come after start_$index at $start s"
        }
        lappend levels $level
        lappend codes $rounded
        set time [expr {max($time, $done - $start)}]
    }

    # straight-line fit
    set lowest [tcl::mathfunc::min {*}$levels]
    if {$lowest == [tcl::mathfunc::max {*}$levels]} {
        error "all $count levels are $lowest V, so no line fits the codes"
    }
    set level_mean [expr {[tcl::mathop::+ {*}$levels] / double($count)}]
    set code_mean [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
    set squares 0.0
    set products 0.0
    foreach level $levels code $codes {
        set squares [expr {$squares + ($level - $level_mean) ** 2}]
        set products [expr {$products + ($level - $level_mean) * ($code - $code_mean)}]
    }
    set slope [expr {$products / $squares}]
    set error 0.0
    foreach level $levels code $codes {
        set fit [expr {$code_mean + $slope * ($level - $level_mean)}]
        set error [expr {max($error, abs($code - $fit))}]
    }

    return [dict create conversion_error $error conversion_time [expr {$time * 1e9}] conversion_count $count]
}

# a value to four significant digits, trailing zeros kept
proc ::conversion::significant {value} {
    string trimright [format %#.4g $value] .
}

proc ::conversion::report {figures} {
    return [join [list "conversion_error = [significant [dict get $figures conversion_error]]" \
        "conversion_time = [significant [dict get $figures conversion_time]]" \
        "conversion_count = [dict get $figures conversion_count]"] \n]
}

proc ::conversion::main {arguments} {
    variable count
    if {[llength $arguments] > 1} {
        fail "takes at most a log, got [llength $arguments] arguments"
    }
    lassign $arguments log
    if {$log eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            fail "SIGNOFF_DIR is not set and no log was named"
        }
        set log [file join $::env(SIGNOFF_DIR) run.log]
    }
    if {[catch {
        set figures [figures [dict get [read_log $log] conversions] $count]
    } message]} {
        fail $message
    }
    puts [report $figures]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::conversion::main $::argv
}
