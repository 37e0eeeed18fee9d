namespace eval ::aquas::sizes {
    namespace export read device
}

# The only devices that a signed-off cell may contain
set ::aquas::sizes::models {
    nfet_01v8_lvt {polarity n lmin 0.35 wmin 0.42}
    pfet_01v8_lvt {polarity p lmin 0.35 wmin 0.42}
}

# Contacted source and drain length that Magic extracts from the kit's
# generators (ad = 0.58 um2 for w = 2 um). Schematic netlists carry no
# junction areas, so decks that need them add them from this.
set ::aquas::sizes::diffusion_length 0.29

# Lines of a text file, or an error that names what the file was for
proc ::aquas::file_lines {path what} {
    if {![file readable $path]} {
        error "$what $path cannot be read"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel
    return $lines
}

# The key of a dict whose value is the greatest, the first of equal ones;
# empty for an empty dict. A value that is not a number fails.
proc ::aquas::greatest {values} {
    set best ""
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "'$value' of $key is not a number"
        }
        if {$best eq "" || $value > [dict get $values $best]} {
            set best $key
        }
    }
    return $best
}

# A file that holds one Tcl dict, with comment lines starting with #
proc ::aquas::dict_file {path what} {
    set lines [::aquas::file_lines $path $what]
    if {[catch {::aquas::dict_text [join $lines \n]} body]} {
        error "$what $path is not a Tcl dict"
    }
    return $body
}

# One Tcl dict from text, without its comment lines
proc ::aquas::dict_text {text} {
    set body {}
    foreach line [split $text \n] {
        if {[string match #* [string trimleft $line]]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        error "the text is not a Tcl dict"
    }
    return $body
}

proc ::aquas::sizes::read {path} {
    return [::aquas::dict_file $path "sizes file"]
}

# Check one device entry and return it with numbers normalised
proc ::aquas::sizes::device {cell role entry polarity} {
    variable models
    set where "$cell $role"
    if {[catch {dict size $entry}]} {
        error "$where: entry is not a dict"
    }
    foreach key {model w l fingers count} {
        if {![dict exists $entry $key]} {
            error "$where: missing key '$key'"
        }
    }
    set model [dict get $entry model]
    if {![dict exists $models $model]} {
        error "$where: device '$model' is not one of [join [dict keys $models] {, }]"
    }
    set limits [dict get $models $model]
    if {[dict get $limits polarity] ne $polarity} {
        error "$where: device '$model' has the wrong polarity, the position needs a ${polarity}fet"
    }
    foreach key {w l} {
        set value [dict get $entry $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$where: $key '$value' is not a positive number"
        }
    }
    foreach key {fingers count} {
        set value [dict get $entry $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "$where: $key '$value' is not a positive whole number"
        }
    }
    if {[dict get $entry l] < [dict get $limits lmin]} {
        error "$where: l [dict get $entry l] is below [dict get $limits lmin] um"
    }
    if {[dict get $entry w] < [dict get $limits wmin]} {
        error "$where: w [dict get $entry w] is below [dict get $limits wmin] um"
    }
    return $entry
}
