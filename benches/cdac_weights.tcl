#!/usr/bin/env tclsh
# DNL, INL and gain of the array from the plate steps that the cdac_weights deck prints in $SIGNOFF_DIR/run.log
namespace eval ::cdac_weights {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sides {p n}

    # DNL magnitudes that agree this closely are ties, and the lowest code
    # is reported, so that rounding does not choose between the repeats of
    # one plate's error.
    variable tie 1e-9
}
lappend auto_path $::cdac_weights::root
package require aquas

# Messages go to stderr and hold no "name = value", which signoff would
# take for a figure on either stream.
proc ::cdac_weights::fail {message} {
    puts stderr "cdac_weights: $message"
    exit 1
}

# Plates that the deck steps, in switching order
proc ::cdac_weights::stepped {entry} {
    return [lsearch -all -inline -not -exact [dict keys [dict get $entry plates p]] dummy]
}

# The log's steps: {vstep V change {top {side {plate dV ...}}}}, where
# change p n 4 is the change of v(topp) when plate 4 of side n stepped
proc ::cdac_weights::read_log {path entry} {
    variable sides
    if {![file isfile $path] || ![file readable $path]} {
        error "no ngspice log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set plates [stepped $entry]

    # entries
    set values [dict create]
    set texts [dict create]
    set lines [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^\s*(d[pn]_[^\s=]*|vstep)\s*=(.*)$} $line -> name rest]} continue
        set name [string tolower $name]
        set rest [string trim $rest]
        set value [::aquas::ngspice::number $rest]
        if {$value eq "" && [string first = $rest] >= 0} {
            error "$path line $number: $name is not one number"
        }
        if {$value eq ""} {
            error "$path line $number: $name is '$rest', not a number"
        }
        if {$name ne "vstep"} {
            set top [string index $name 1]
            set side [string index $name 3]
            set plate [string range $name 4 end]
            if {$side in $sides && $plate eq "dummy"} {
                error "$path line $number: $name steps the dummy, whose bottom plate is tied to vss"
            }
            if {$side ni $sides || $plate ni $plates} {
                error "$path line $number: $name does not name a stepped plate of side p or n\
                    ([join $plates {, }])"
            }
        }
        if {[dict exists $values $name] && [dict get $values $name] != $value} {
            error "$path line $number: $name is $rest, and line [dict get $lines $name]\
                gave [dict get $texts $name]"
        }
        dict set values $name $value
        dict set texts $name $rest
        dict set lines $name $number
    }

    # completeness
    if {![dict exists $values vstep]} {
        error "$path has no line for vstep"
    }
    set vstep [dict get $values vstep]
    if {$vstep <= 0} {
        error "$path line [dict get $lines vstep]: vstep is [dict get $texts vstep], not a positive step"
    }
    set change [dict create]
    foreach side $sides {
        foreach plate $plates {
            foreach top $sides {
                set name d${top}_$side$plate
                if {![dict exists $values $name]} {
                    error "$path has no line for $name, the change of top$top when plate $plate of side $side steps"
                }
                set value [dict get $values $name]
                if {$top eq $side && $value <= 0} {
                    error "$path line [dict get $lines $name]: $name is [dict get $texts $name],\
                        so plate $plate of side $side does not raise its own top plate"
                }
                dict set change $top $side $plate $value
            }
        }
    }
    return [dict create vstep $vstep change $change]
}

# Top-plate steps of every decision and outcome from the measured ones. A
# move down of a plate that the deck stepped up is the same step with its
# sign turned.
proc ::cdac_weights::steps {entry measured} {
    set plates [dict create]
    foreach side {p n} {
        foreach plate [stepped $entry] {
            foreach top {p n} {
                dict set plates $side $plate $top [dict get $measured change $top $side $plate]
            }
        }
    }
    return [::aquas::cdac::scheme_steps [dict get $entry scheme] $plates]
}

# Gain of each side: its own steps over vstep against the share of its
# units that the deck steps, 1 without top-plate parasitics
proc ::cdac_weights::gains {entry measured} {
    set vstep [dict get $measured vstep]
    set gains [dict create]
    foreach side {p n} {
        set units [dict get $entry plates $side]
        set total 0
        set moved 0
        set sum 0.0
        dict for {plate count} $units {
            incr total $count
            if {$plate eq "dummy"} continue
            incr moved $count
            set sum [expr {$sum + [dict get $measured change $side $side $plate]}]
        }
        dict set gains $side [expr {$sum / $vstep / (double($moved) / $total)}]
    }
    return $gains
}

# Weight of each plate in units: its own step over vstep, times the units
# of its side, over the gain of its side. The plates of a side then add up
# to the units that the deck steps, and a top-plate parasitic does not read
# as light plates.
proc ::cdac_weights::weights {entry measured gains} {
    set vstep [dict get $measured vstep]
    set weights [dict create]
    foreach side {p n} {
        set total [::tcl::mathop::+ {*}[dict values [dict get $entry plates $side]]]
        foreach plate [stepped $entry] {
            dict set weights $side $plate [expr {[dict get $measured change $side $side $plate] / $vstep
                * $total / [dict get $gains $side]}]
        }
    }
    return $weights
}

# Every figure of the array: the largest DNL and INL magnitudes, the code
# of that DNL with its sign, the gains, the weights, the codes of largest
# DNL in order as {code dnl}, and the DNL and INL lists of linearity
proc ::cdac_weights::figures {sizes measured} {
    variable tie
    set entry [::aquas::cdac::entry $sizes]
    set model [::aquas::cdac::sized_model $sizes]
    dict set model vref [dict get $measured vstep]
    set linearity [::aquas::cdac::linearity $model [steps $entry $measured]]

    # DNL by magnitude, ties in code order
    set ranked {}
    set code 0
    foreach value [dict get $linearity dnl] {
        incr code
        lappend ranked [list $code $value [expr {round(abs($value) / $tie)}]]
    }
    set ranked [lsort -integer -decreasing -index 2 $ranked]
    lassign [lindex $ranked 0] code dnl

    set inl 0.0
    foreach value [dict get $linearity inl] {
        set inl [expr {max($inl, abs($value))}]
    }
    set gains [gains $entry $measured]
    return [dict create dnl_lsb [expr {abs($dnl)}] dnl_code $code dnl_signed_lsb $dnl inl_lsb $inl \
        gain_p [dict get $gains p] gain_n [dict get $gains n] \
        gain [expr {min([dict get $gains p], [dict get $gains n])}] \
        weights [weights $entry $measured $gains] \
        largest [lmap item [lrange $ranked 0 4] {lrange $item 0 1}] \
        dnl [dict get $linearity dnl] inl [dict get $linearity inl]]
}

# Figures as "name = number", then the weights and the worst codes in
# lines without "=", which signoff passes over
proc ::cdac_weights::report {figures} {
    set lines {}
    foreach {name format} {dnl_lsb %.4f dnl_code %d dnl_signed_lsb %.4f inl_lsb %.4f
            gain_p %.5f gain_n %.5f gain %.5f} {
        lappend lines [format "%s = $format" $name [dict get $figures $name]]
    }
    lappend lines "" [format "%-6s %10s %10s" plate p_units n_units]
    set weights [dict get $figures weights]
    foreach plate [dict keys [dict get $weights p]] {
        lappend lines [format "%-6s %10.4f %10.4f" $plate [dict get $weights p $plate] [dict get $weights n $plate]]
    }
    lappend lines "" [format "%-6s %10s" code dnl_lsb]
    foreach item [dict get $figures largest] {
        lappend lines [format "%-6d %10.4f" {*}$item]
    }
    return [join $lines \n]
}

proc ::cdac_weights::main {arguments} {
    variable root
    if {[llength $arguments] > 2} {
        fail "takes at most a log and a sizes file, got [llength $arguments] arguments"
    }
    lassign $arguments log sizes_path
    if {$log eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            fail "SIGNOFF_DIR is not set and no log was named"
        }
        set log [file join $::env(SIGNOFF_DIR) run.log]
    }
    if {$sizes_path eq ""} {
        set sizes_path [file join $root sizes sar10.tcl]
    }
    if {[catch {
        set sizes [::aquas::sizes::read $sizes_path]
        set entry [::aquas::cdac::entry $sizes]
        set figures [figures $sizes [read_log $log $entry]]
    } message]} {
        fail $message
    }
    puts [report $figures]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::cdac_weights::main $::argv
}
