namespace eval ::aquas::wiring {
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

proc ::aquas::wiring::value {text} {
    variable suffixes
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpfa])f?$} $text -> number suffix]
            && [string is double -strict $number]} {
        return [expr {$number * [dict get $suffixes [string tolower $suffix]]}]
    }
    error "'$text' is not a capacitance"
}

# Capacitors of one subcircuit of an extracted netlist, as {first second farads}
proc ::aquas::wiring::capacitors {path cell} {
    set lines [::aquas::file_lines $path "extracted netlist"]
    set result {}
    set inside 0
    set found 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $text]} {
            set inside 1
            set found 1
            continue
        }
        if {[regexp -nocase {^\.ends} $text]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^c} $text]} continue
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] != 4} {
            error "$path:$number: cannot read capacitor line '$text'"
        }
        lassign $fields name first second text_value
        if {[catch {value $text_value} farads]} {
            error "$path:$number: $farads"
        }
        lappend result [list $first $second $farads]
    }
    if {!$found} {
        error "$path: no subcircuit $cell"
    }
    return $result
}

# The cell an extracted netlist holds: comparator or bootstrap_switch
proc ::aquas::wiring::cell {path} {
    foreach line [::aquas::file_lines $path "extracted netlist"] {
        if {[regexp -nocase {^\s*\.subckt\s+(comparator|bootstrap_switch)\s} $line -> cell]} {
            return $cell
        }
    }
    error "$path: no subcircuit comparator or bootstrap_switch"
}

# Wiring capacitance of the mid and latch nodes in a Magic extraction of the
# comparator: {mid_p F mid_n F mid_pair F lat_p F lat_n F lat_pair F}, where
# each node holds every capacitor on it, the one to its mirror included, and
# the pair entry that one.
proc ::aquas::wiring::read {path} {
    set pairs {mid {mid_p mid_n} lat {lat_p lat_n}}
    set totals [dict create]
    set seen [dict create]
    dict for {pair nodes} $pairs {
        foreach node $nodes {
            dict set totals $node 0.0
            dict set seen $node 0
        }
        dict set totals ${pair}_pair 0.0
    }
    foreach capacitor [capacitors $path comparator] {
        lassign $capacitor first second farads
        foreach node [list $first $second] {
            if {[dict exists $seen $node]} {
                dict set totals $node [expr {[dict get $totals $node] + $farads}]
                dict set seen $node 1
            }
        }
        dict for {pair nodes} $pairs {
            if {[lsort [list $first $second]] eq [lsort $nodes]} {
                dict set totals ${pair}_pair [expr {[dict get $totals ${pair}_pair] + $farads}]
            }
        }
    }
    dict for {node found} $seen {
        if {!$found} {
            error "$path: no capacitor on $node in subcircuit comparator"
        }
    }
    return $totals
}

# Wiring of the boosted node of the bootstrapped switch: {top F gate F
# following F}. top and gate hold their capacitors to nodes that stay put
# in track (rails, clocks, shunt, feed); following holds those to nodes that
# ride with the input (bot, in, out, pgate), which act as part of the boost.
proc ::aquas::wiring::switch_read {path} {
    set island {top gate}
    set riding {bot in out pgate}
    set totals [dict create top 0.0 gate 0.0 following 0.0]
    set seen [dict create top 0 gate 0]
    foreach capacitor [capacitors $path bootstrap_switch] {
        lassign $capacitor first second farads
        foreach {node other} [list $first $second $second $first] {
            if {$node ni $island || $other in $island} continue
            dict set seen $node 1
            if {$other in $riding} {
                dict set totals following [expr {[dict get $totals following] + $farads}]
            } else {
                dict set totals $node [expr {[dict get $totals $node] + $farads}]
            }
        }
    }
    dict for {node found} $seen {
        if {!$found} {
            error "$path: no capacitor on $node in subcircuit bootstrap_switch"
        }
    }
    return $totals
}

# Wiring of one node of a mirrored pair (mid or lat) for the differential
# mode. The capacitor to the mirror node counts twice, because the two move
# in opposite senses.
proc ::aquas::wiring::node {wiring pair} {
    foreach key [list ${pair}_p ${pair}_n ${pair}_pair] {
        if {![dict exists $wiring $key]} {
            error "wiring: no entry '$key'"
        }
        set value [dict get $wiring $key]
        if {![string is double -strict $value] || $value < 0} {
            error "wiring: $key '$value' is not a number of farads at or above zero"
        }
    }
    return [expr {max([dict get $wiring ${pair}_p], [dict get $wiring ${pair}_n]) + [dict get $wiring ${pair}_pair]}]
}

proc ::aquas::wiring::write {totals path command {what "the comparator mid and latch nodes"}} {
    set lines [list "# Generated by $command; do not edit." \
        "# Wiring capacitance of $what in farads, from the Magic extraction."]
    dict for {node farads} $totals {
        lappend lines [format "%s %.4e" $node $farads]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# The switch's wiring entries, checked
proc ::aquas::wiring::switch_node {wiring} {
    foreach key {top gate following} {
        if {![dict exists $wiring $key]} {
            error "wiring: no entry '$key'"
        }
        set value [dict get $wiring $key]
        if {![string is double -strict $value] || $value < 0} {
            error "wiring: $key '$value' is not a number of farads at or above zero"
        }
    }
    return $wiring
}
