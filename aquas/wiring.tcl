namespace eval ::aquas::wiring {
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}

    # nodes of the bootstrapped switch that keep their charge while it tracks
    variable island {top gate shunt}

    # mirrored node pairs of the comparator
    variable pairs {mid {mid_p mid_n} lat {lat_p lat_n} in {inp inn} outb {outb_p outb_n} out {outp outn}}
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

# Ports of one subcircuit of an extracted netlist, in the order of its .subckt line
proc ::aquas::wiring::subckt_ports {path cell} {
    set ports {}
    set inside 0
    foreach line [::aquas::file_lines $path "extracted netlist"] {
        set text [string trim $line]
        if {$inside} {
            if {![string match +* $text]} {
                return $ports
            }
            set text [string range $text 1 end]
        } elseif {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> text]} {
            set inside 1
        } else {
            continue
        }
        foreach field [regexp -all -inline {\S+} $text] {
            if {[string first = $field] < 0} {
                lappend ports $field
            }
        }
    }
    if {!$inside} {
        error "$path: no subcircuit $cell"
    }
    return $ports
}

# The cell an extracted netlist holds: comparator, bootstrap_switch or cdac
proc ::aquas::wiring::cell {path} {
    foreach line [::aquas::file_lines $path "extracted netlist"] {
        if {[regexp -nocase {^\s*\.subckt\s+(comparator|bootstrap_switch|cdac)\s} $line -> cell]} {
            return $cell
        }
    }
    error "$path: no subcircuit comparator, bootstrap_switch or cdac"
}

# Wiring capacitance of the mirrored nodes and of the tail and the clock's
# complement in a Magic extraction of the comparator: {mid_p F mid_n F
# mid_pair F ... outp F outn F out_pair F tail F clkb F}, where each node
# holds every capacitor on it, the one to its mirror included, and the pair
# entry that one. The tail leaves out its capacitors to the inputs, which
# count on the inputs.
proc ::aquas::wiring::read {path} {
    variable pairs
    set totals [dict create]
    set seen [dict create]
    dict for {pair nodes} $pairs {
        foreach node $nodes {
            dict set totals $node 0.0
            dict set seen $node 0
        }
        dict set totals ${pair}_pair 0.0
    }
    foreach node {tail clkb} {
        dict set totals $node 0.0
        dict set seen $node 0
    }
    foreach capacitor [capacitors $path comparator] {
        lassign $capacitor first second farads
        foreach {node other} [list $first $second $second $first] {
            if {![dict exists $seen $node] || ($node eq "tail" && $other in {inp inn})} continue
            dict set totals $node [expr {[dict get $totals $node] + $farads}]
            dict set seen $node 1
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

# Wiring of the boosted node of the bootstrapped switch, as island node ->
# {other node -> F}. The island holds the nodes whose charge is kept while
# the switch tracks: top, gate and the shunt between guard and discharge.
# Capacitors inside the island carry no net charge and are left out.
proc ::aquas::wiring::switch_read {path} {
    variable island
    set table [dict create]
    foreach node $island {
        dict set table $node [dict create]
    }
    foreach capacitor [capacitors $path bootstrap_switch] {
        lassign $capacitor first second farads
        foreach {node other} [list $first $second $second $first] {
            if {$node ni $island || $other in $island} continue
            set table [add $table $node $other $farads]
        }
    }
    foreach node $island {
        if {[dict size [dict get $table $node]] == 0} {
            error "$path: no capacitor on $node in subcircuit bootstrap_switch"
        }
    }
    return $table
}

# One capacitor more from a node to another in a table node -> {other -> F}
proc ::aquas::wiring::add {table node other farads} {
    set held [expr {[dict exists $table $node $other] ? [dict get $table $node $other] : 0.0}]
    dict set table $node $other [expr {$held + $farads}]
    return $table
}

# A table node -> {other -> F} as a generated file, one block a node
proc ::aquas::wiring::table_write {table path command what column} {
    set lines [list "# Generated by $command; do not edit." "# $what"]
    dict for {node others} $table {
        lappend lines "$node \{"
        foreach other [lsort [dict keys $others]] {
            lappend lines [format "    %-${column}s %.4e" $other [dict get $others $other]]
        }
        lappend lines "\}"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc ::aquas::wiring::switch_write {table path command} {
    table_write $table $path $command "Wiring capacitance from each node of the switch's boosted island to the nodes\
        outside it, in farads, from the Magic extraction." 6
}

# Wiring of one node of a mirrored pair for the differential mode. The
# capacitor to the mirror node counts twice, because the two move in
# opposite senses.
proc ::aquas::wiring::node {wiring pair} {
    variable pairs
    lassign [dict get $pairs $pair] first second
    foreach key [list $first $second ${pair}_pair] {
        single $wiring $key
    }
    return [expr {max([dict get $wiring $first], [dict get $wiring $second]) + [dict get $wiring ${pair}_pair]}]
}

# Wiring of one node, checked
proc ::aquas::wiring::single {wiring node} {
    if {![dict exists $wiring $node]} {
        error "wiring: no entry '$node'"
    }
    set value [dict get $wiring $node]
    if {![string is double -strict $value] || !($value >= 0)} {
        error "wiring: $node '$value' is not a number of farads at or above zero"
    }
    return $value
}

# Wiring of the comparator's inputs and tail, checked:
# {inp F inn F in_pair F tail F}
proc ::aquas::wiring::inputs {wiring} {
    foreach key {inp inn in_pair tail} {
        single $wiring $key
    }
    foreach key {inp inn} {
        if {[dict get $wiring in_pair] > [dict get $wiring $key]} {
            error "wiring: in_pair [dict get $wiring in_pair] is more than all of $key, [dict get $wiring $key]"
        }
    }
    return [dict filter $wiring key inp inn in_pair tail]
}

proc ::aquas::wiring::write {totals path command {what "the comparator's mirrored, tail and clock nodes"}} {
    set lines [list "# Generated by $command; do not edit." \
        "# Wiring capacitance of $what in farads, from the Magic extraction."]
    dict for {node farads} $totals {
        lappend lines [format "%s %.4e" $node $farads]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# The switch's wiring table, checked: every island node with its
# capacitors to nodes outside the island
proc ::aquas::wiring::switch_node {wiring} {
    variable island
    set switch_nodes $::aquas::bootstrap_switch::ports
    dict for {role position} $::aquas::bootstrap_switch::topology {
        lappend switch_nodes {*}[lindex $position 1]
    }
    if {[catch {dict size $wiring}]} {
        error "wiring: the switch's table is not a dict"
    }
    foreach node $island {
        if {![dict exists $wiring $node]} {
            error "wiring: no entry '$node'"
        }
        set others [dict get $wiring $node]
        if {[catch {dict size $others}]} {
            error "wiring: entry '$node' is not a dict of nodes"
        }
        dict for {other value} $others {
            if {$other ni $switch_nodes || $other in $island} {
                error "wiring: $node has a capacitor to '$other', which is not a node outside the island"
            }
            if {![string is double -strict $value] || $value < 0} {
                error "wiring: $node to $other '$value' is not a number of farads at or above zero"
            }
        }
    }
    foreach node [dict keys $wiring] {
        if {$node ni $island} {
            error "wiring: '$node' is not a node of the island ($island)"
        }
    }
    return $wiring
}

# Wiring of the capacitor array, as port -> {other net -> F} for every port
# but vss, from the parasitic capacitors of the extraction. The MIM units
# are devices and stay out. Each capacitor is listed under both of its ends,
# so the table is symmetric, and one with both ends on the same net is
# dropped.
proc ::aquas::wiring::cdac_read {path} {
    set ports [subckt_ports $path cdac]
    set plates [lsearch -all -inline -not -exact $ports vss]
    set table [dict create]
    foreach node $plates {
        dict set table $node [dict create]
    }
    foreach capacitor [capacitors $path cdac] {
        lassign $capacitor first second farads
        if {$first eq $second} continue
        foreach {node other} [list $first $second $second $first] {
            if {$node eq "vss"} continue
            if {$node ni $plates} {
                error "$path: a capacitor joins $other to '$node', which is not a port of subcircuit cdac"
            }
            set table [add $table $node $other $farads]
        }
    }
    foreach node $plates {
        if {[dict size [dict get $table $node]] == 0} {
            error "$path: no capacitor on $node in subcircuit cdac"
        }
    }
    return $table
}

proc ::aquas::wiring::cdac_write {table path command} {
    table_write $table $path $command "Wiring capacitance in farads of each top plate and bottom-plate wire of the\
        capacitor array to vss and to every other net, from the Magic extraction." 7
}

# The array's wiring table, checked against its ports, which end in vss.
# Every port but vss lists its capacitors to the other ports, and each pair
# holds the same value at both ends.
proc ::aquas::wiring::cdac_node {wiring ports} {
    set plates [lsearch -all -inline -not -exact $ports vss]
    if {[catch {dict size $wiring}]} {
        error "wiring: the array's table is not a dict"
    }
    foreach node $plates {
        if {![dict exists $wiring $node]} {
            error "wiring: no entry '$node'"
        }
    }

    # entries and values
    dict for {node others} $wiring {
        if {$node ni $plates} {
            error "wiring: '$node' is not a port of the array other than vss"
        }
        if {[catch {dict size $others}]} {
            error "wiring: entry '$node' is not a dict of nodes"
        }
        dict for {other value} $others {
            if {$other ni $ports || $other eq $node} {
                error "wiring: $node has a capacitor to '$other', which is not another port of the array"
            }
            # Test with a negated >= so that NaN, which compares false both ways, fails too.
            if {![string is double -strict $value] || !($value >= 0)} {
                error "wiring: $node to $other '$value' is not a number of farads at or above zero"
            }
        }
    }

    # symmetry
    dict for {node others} $wiring {
        dict for {other value} $others {
            if {$other eq "vss"} continue
            if {![dict exists $wiring $other $node]} {
                error "wiring: $node to $other is $value F, and $other has no entry for $node"
            }
            set back [dict get $wiring $other $node]
            if {$back != $value} {
                error "wiring: $node to $other is $value F, and $other to $node is $back F"
            }
        }
    }
    return $wiring
}
