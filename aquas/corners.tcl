namespace eval ::aquas::corners {}

# Reads the [[corner]] tables of a limits file into a dict name -> {process vdd temp ...}.
# Only the plain "key = value" lines that corners use are understood; anything else in a corner fails.
proc ::aquas::corners::read {path} {
    set lines [::aquas::file_lines $path "limits file"]

    set tables {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line {}]]
        if {$text eq ""} continue
        if {[string match {\[*} $text]} {
            set inside [expr {$text eq {[[corner]]}}]
            if {$inside} {
                lappend tables [dict create]
            }
            continue
        }
        if {!$inside} continue
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "$path:$number: cannot read corner line '$text'"
        }
        if {[regexp {^"(.*)"$} $value -> bare]} {
            set value $bare
        } elseif {![string is double -strict $value]} {
            error "$path:$number: cannot read value '$value' of '$key'"
        }
        lset tables end [dict replace [lindex $tables end] $key $value]
    }

    set corners [dict create]
    foreach table $tables {
        foreach key {name process vdd temp} {
            if {![dict exists $table $key]} {
                error "$path: a corner has no $key"
            }
        }
        dict set corners [dict get $table name] [dict remove $table name]
    }
    if {[dict size $corners] == 0} {
        error "$path: no corner"
    }
    return $corners
}

# The kit named at the top level of a limits file
proc ::aquas::corners::kit {path} {
    set number 0
    foreach line [::aquas::file_lines $path "limits file"] {
        incr number
        set text [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*} $text]} break
        if {[regexp {^kit\s*=\s*"([^"]*)"$} $text -> kit]} {
            return $kit
        }
    }
    error "$path: no kit"
}

# The locked corners, the fast corner at the hottest temperature of the
# range, which the second review found noisier than either, and the slow
# corner at the coldest, where the input pair decides slowest at the low
# common mode of the last bits.
proc ::aquas::corners::cases {corners} {
    set hottest ""
    set coldest ""
    dict for {name corner} $corners {
        set temp [dict get $corner temp]
        if {$hottest eq "" || $temp > $hottest} {
            set hottest $temp
        }
        if {$coldest eq "" || $temp < $coldest} {
            set coldest $temp
        }
    }
    set cases $corners
    if {[dict exists $corners ff]} {
        dict set cases ff_hot [dict replace [dict get $corners ff] temp $hottest]
    }
    if {[dict exists $corners ss]} {
        dict set cases ss_cold [dict replace [dict get $corners ss] temp $coldest]
    }
    return $cases
}

# Cases of the power-down leakage, which is judged at 27 C at every corner: a
# corner at that temperature keeps its name, any other gets a copy named
# NAME_27. The sizer does not size over these.
proc ::aquas::corners::leakage_cases {corners {temp 27}} {
    set cases [dict create]
    dict for {name corner} $corners {
        if {[dict get $corner temp] == $temp} {
            dict set cases $name $corner
        } else {
            dict set cases ${name}_[format %g $temp] [dict replace $corner temp $temp]
        }
    }
    return $cases
}

# Every case that the gm/ID tables hold: the sizing cases and the leakage cases
proc ::aquas::corners::table_cases {corners} {
    return [dict merge [cases $corners] [leakage_cases $corners]]
}

# One bound (min or max) or the sample count of a [[spec]] row of a limits file
proc ::aquas::corners::limit {path row key} {
    set number 0
    set inside 0
    set name ""
    set bounds {}
    foreach line [::aquas::file_lines $path "limits file"] {
        incr number
        set text [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*} $text]} {
            set inside [expr {$text eq {[[spec]]}}]
            set name ""
            continue
        }
        if {!$inside} continue
        if {[regexp {^name\s*=\s*"([^"]*)"$} $text -> name]} continue
        if {$name eq $row && [regexp {^(min|max|samples)\s*=\s*(\S+)$} $text -> bound value]} {
            if {![string is double -strict $value]} {
                error "$path:$number: cannot read $bound '$value' of row $row"
            }
            dict set bounds $bound $value
        }
    }
    if {![dict exists $bounds $key]} {
        error "$path: row $row has no $key"
    }
    return [dict get $bounds $key]
}
