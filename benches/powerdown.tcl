#!/usr/bin/env tclsh
# States held while pd is high, and the restart after it falls, from the levels that the powerdown deck prints in $SIGNOFF_DIR/run.log
namespace eval ::powerdown {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bits 10
    variable single {vdd_v pd_clkc pd_switch_p pd_switch_n pd_done early_done first_fall
        standby_current_a}

    # fractions of vdd below which a node is low and above which it is high
    variable low 0.1
    variable high 0.9
}
lappend auto_path $::powerdown::root
package require aquas

# Messages go to stderr and hold no "name = value", which signoff would
# take for a figure on either stream.
proc ::powerdown::fail {message} {
    puts stderr "powerdown: $message"
    exit 1
}

# The log's entries as name -> value, with the drivers under bot as NAME -> V
proc ::powerdown::read_log {path} {
    variable bits
    variable single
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
        if {![regexp -nocase {^\s*([a-z_]\w*)\s*=(.*)$} $line -> name rest]} continue
        set name [string tolower $name]
        if {[regexp {^(?:pd|last)_data_(\d+)$} $name -> digits]} {
            if {[scan $digits %d] >= $bits} {
                error "$path line $number: $name names no bit of the $bits data bits 0 to [expr {$bits - 1}]"
            }
        } elseif {$name ni $single && ![string match pd_bot_?* $name]} {
            continue
        }
        set rest [string trim $rest]

        # a measure over a window ends in the window's bounds
        regsub {\s+from=\s*\S+\s+to=\s*\S+$} $rest {} rest
        set value [::aquas::ngspice::number $rest]
        if {$name eq "early_done" && [string tolower $rest] eq "none"} {
            set value none
        }
        if {$value eq "" && [string first = $rest] >= 0} {
            error "$path line $number: $name is not one number"
        }
        if {$value eq ""} {
            error "$path line $number: $name is '$rest', not a number"
        }
        if {[dict exists $values $name]} {
            set earlier [dict get $values $name]
            set differs [expr {"none" in [list $value $earlier] ? $value ne $earlier : $value != $earlier}]
        } else {
            set differs 0
        }
        if {$differs} {
            error "$path line $number: $name is $rest, and line [dict get $lines $name]\
                gave [dict get $texts $name]"
        }
        dict set values $name $value
        dict set texts $name $rest
        dict set lines $name $number
    }

    # completeness
    set entries [dict create bot [dict create]]
    foreach name $single {
        if {![dict exists $values $name]} {
            error "$path has no line for $name"
        }
        dict set entries $name [dict get $values $name]
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach name [list pd_data_$bit last_data_$bit] {
            if {![dict exists $values $name]} {
                error "$path has no line for $name"
            }
            dict set entries $name [dict get $values $name]
        }
    }
    dict for {name value} $values {
        if {[string match pd_bot_* $name]} {
            dict set entries bot [string range $name 7 end] $value
        }
    }
    if {[dict size [dict get $entries bot]] == 0} {
        error "$path has no pd_bot_ line, so no bottom-plate driver is checked"
    }
    if {[dict get $entries vdd_v] <= 0} {
        error "$path line [dict get $lines vdd_v]: vdd_v is [dict get $texts vdd_v], not a positive supply"
    }
    if {[dict get $entries early_done] eq "none"} {
        error "$path line [dict get $lines early_done]: early_done is none, so there is no done after release"
    }
    return $entries
}

# 0/1 figures of each state, and the standby current in uA
proc ::powerdown::figures {entries} {
    variable bits
    variable low
    variable high
    set vdd [dict get $entries vdd_v]
    set low_level [expr {$low * $vdd}]
    set high_level [expr {$high * $vdd}]
    set half [expr {$vdd / 2.0}]

    set switches_off [expr {[dict get $entries pd_switch_p] < $low_level && [dict get $entries pd_switch_n] < $low_level}]
    set drivers_high 1
    foreach value [dict values [dict get $entries bot]] {
        if {!($value > $high_level)} {
            set drivers_high 0
        }
    }

    # A bit exactly at vdd/2 is on neither side, so it counts as lost.
    set data_kept 1
    for {set bit 0} {$bit < $bits} {incr bit} {
        set now [expr {[dict get $entries pd_data_$bit] - $half}]
        set before [expr {[dict get $entries last_data_$bit] - $half}]
        if {!($now * $before > 0)} {
            set data_kept 0
        }
    }

    # ngspice gives the current through the supply source, which is negative
    # when it feeds the circuit, so the magnitude is reported.
    set standby [expr {abs([dict get $entries standby_current_a]) * 1e6}]

    return [dict create clkc_low [expr {[dict get $entries pd_clkc] < $low_level}] \
        switches_off $switches_off drivers_high $drivers_high \
        done_low [expr {[dict get $entries pd_done] < $low_level}] data_kept $data_kept \
        no_early_done [expr {[dict get $entries early_done] >= [dict get $entries first_fall]}] \
        standby_ua $standby]
}

# The sizer's leakage sum in uA for a run at 27 C, from the sizes file, and
# nothing at any other temperature, where the sum does not apply
proc ::powerdown::leakage {sizes_path process temp} {
    if {![string is double -strict $temp]} {
        error "temperature '$temp' is not a number"
    }
    if {$temp != 27} {
        return ""
    }
    set case [expr {$process eq "tt" ? "tt" : "${process}_27"}]
    set sizes [::aquas::sizes::read $sizes_path]
    if {![dict exists $sizes sar_logic predicted $case leakage_nA]} {
        error "$sizes_path gives no leakage of sar_logic at $case"
    }
    set value [dict get $sizes sar_logic predicted $case leakage_nA]
    if {![string is double -strict $value] || $value <= 0} {
        error "$sizes_path gives a leakage of '$value' nA at $case"
    }
    return [expr {$value / 1e3}]
}

# a value to four significant digits, trailing zeros kept
proc ::powerdown::significant {value} {
    string trimright [format %#.4g $value] .
}

proc ::powerdown::report {figures} {
    set lines {}
    foreach name {clkc_low switches_off drivers_high done_low data_kept no_early_done} {
        lappend lines "$name = [dict get $figures $name]"
    }
    foreach name {standby_ua leakage_ua} {
        if {[dict exists $figures $name]} {
            lappend lines "$name = [significant [dict get $figures $name]]"
        }
    }
    return [join $lines \n]
}

proc ::powerdown::main {arguments} {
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
    variable root
    if {[catch {
        set figures [figures [read_log $log]]
        if {[info exists ::env(SIGNOFF_PROCESS)] && [info exists ::env(SIGNOFF_TEMP)]} {
            set sum [leakage [file join $root sizes sar10.tcl] $::env(SIGNOFF_PROCESS) $::env(SIGNOFF_TEMP)]
            if {$sum ne ""} {
                dict set figures leakage_ua $sum
            }
        }
    } message]} {
        fail $message
    }
    puts [report $figures]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::powerdown::main $::argv
}
