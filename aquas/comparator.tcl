namespace eval ::aquas::comparator {
    variable ports {clk inp inn outp outn vdd vss}

    # role {polarity {side drain gate source bulk} ...}
    # Side p is the half driven by inp: inp above inn pulls lat_p low and outp high.
    variable topology {
        tail       {n {{""  tail  clk   vss   vss}}}
        input      {n {{p mid_p inp   tail  vss} {n mid_n inn   tail  vss}}}
        latch_n    {n {{p lat_p lat_n mid_p vss} {n lat_n lat_p mid_n vss}}}
        latch_p    {p {{p lat_p lat_n vdd   vdd} {n lat_n lat_p vdd   vdd}}}
        reset      {p {{p lat_p clk   vdd   vdd} {n lat_n clk   vdd   vdd}}}
        precharge  {p {{p mid_p clk   vdd   vdd} {n mid_n clk   vdd   vdd}}}
        inverter_n {n {{p outp  lat_p vss   vss} {n outn  lat_n vss   vss}}}
        inverter_p {p {{p outp  lat_p vdd   vdd} {n outn  lat_n vdd   vdd}}}
        load       {n {{p vss   mid_p vss   vss} {n vss   mid_n vss   vss}}}
    }
}

# Every transistor of the cell, one dict each, in netlist order.
# The load capacitors are nMOS gate capacitors with drain, source and bulk on vss.
proc ::aquas::comparator::devices {sizes} {
    variable topology
    if {![dict exists $sizes comparator]} {
        error "sizes: no 'comparator' cell"
    }
    set cell [dict get $sizes comparator]
    foreach key {devices load} {
        if {![dict exists $cell $key]} {
            error "comparator: missing key '$key'"
        }
    }
    set entries [dict merge [dict get $cell devices] [dict create load [dict get $cell load]]]
    foreach role [dict keys $entries] {
        if {![dict exists $topology $role]} {
            error "comparator: unknown device '$role'"
        }
    }

    set result {}
    dict for {role position} $topology {
        lassign $position polarity sides
        if {![dict exists $entries $role]} {
            error "comparator: missing device '$role'"
        }
        set entry [::aquas::sizes::device comparator $role [dict get $entries $role] $polarity]
        foreach side $sides {
            lassign $side half drain gate source bulk
            for {set k 1} {$k <= [dict get $entry count]} {incr k} {
                set name x${role}_${half}$k
                if {$half eq ""} {
                    set name x${role}$k
                }
                lappend result [dict create name $name role $role side $half index $k \
                    model [dict get $entry model] w [dict get $entry w] l [dict get $entry l] \
                    fingers [dict get $entry fingers] \
                    drain $drain gate $gate source $source bulk $bulk]
            }
        }
    }
    return $result
}
