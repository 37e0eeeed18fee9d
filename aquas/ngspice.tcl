namespace eval ::aquas::ngspice {
    variable finished
    variable partial
}

# A value that ngspice printed, read with scan, because expr would take 010
# as octal and string is double lets NaN through. Anything but one finite
# number gives "".
proc ::aquas::ngspice::number {text} {
    if {[scan $text {%g%n} value used] != 2 || $used != [string length $text] || abs($value) == Inf} {
        return ""
    }
    return $value
}

# The kit's model library under PDK_ROOT
proc ::aquas::ngspice::library {{kit sky130}} {
    global env
    if {$kit ne "sky130"} {
        error "kit '$kit' has no model library that the sizer knows (sky130)"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "the kit's model library $library cannot be read"
    }
    return $library
}

# Runs every deck of `decks` (name -> text) in a folder of its own under
# `folder`, at most `jobs` at a time, and returns name -> log. Lines that a deck
# echoes with the word "progress:" go to `progress` as they come. Every pipe is
# read as data arrives, so a long log never stalls a run.
proc ::aquas::ngspice::batch {decks folder jobs {progress {}}} {
    variable finished
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set pending [dict keys $decks]
    set running [dict create]
    set logs [dict create]
    set failures {}
    while {[llength $pending] > 0 || [dict size $running] > 0} {
        while {[llength $failures] == 0 && [llength $pending] > 0 && [dict size $running] < $jobs} {
            set name [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set run [file join $folder $name]
            file mkdir $run
            set channel [open [file join $run deck.spice] w]
            puts -nonewline $channel [dict get $decks $name]
            close $channel
            set here [pwd]
            cd $run
            set pipe [open "|[list ngspice -b deck.spice] 2>@1" r]
            cd $here
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list ::aquas::ngspice::collect $name $pipe $progress]
            dict set running $name $run
            set ::aquas::ngspice::text($name) ""
        }
        if {[dict size $running] == 0} break

        vwait ::aquas::ngspice::finished
        lassign $finished name status
        set run [dict get $running $name]
        dict unset running $name
        set log $::aquas::ngspice::text($name)
        unset ::aquas::ngspice::text($name)
        set channel [open [file join $run deck.log] w]
        puts -nonewline $channel $log
        close $channel
        if {$status ne ""} {
            lappend failures "ngspice failed at $name, see [file join $run deck.log]: $status"
        }
        dict set logs $name $log
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return $logs
}

proc ::aquas::ngspice::collect {name pipe progress} {
    variable finished
    variable partial
    set chunk [read $pipe]
    append ::aquas::ngspice::text($name) $chunk
    if {$progress ne ""} {
        set lines [split "[expr {[info exists partial($name)] ? $partial($name) : ""}]$chunk" \n]
        set partial($name) [lindex $lines end]
        foreach line [lrange $lines 0 end-1] {
            if {[string match progress:* $line]} {
                {*}$progress $name [string trim [string range $line 9 end]]
            }
        }
    }
    if {![eof $pipe]} return

    fconfigure $pipe -blocking 1
    set status ""
    if {[catch {close $pipe} message]} {
        set status $message
    }
    unset -nocomplain partial($name)
    set finished [list $name $status]
}

# Plots of an ASCII raw file, as a list of {name vectors} in file order. The
# vectors map each name to its values, a complex value as a list {re im}.
proc ::aquas::ngspice::raw {path} {
    set lines [::aquas::file_lines $path "raw file"]
    set count [llength $lines]
    set plots {}
    set i 0
    while {$i < $count} {
        if {[lindex $lines $i] eq ""} {
            incr i
            continue
        }
        set header {}
        while {$i < $count && [set line [lindex $lines $i]] ne "Variables:"} {
            if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
                error "$path:[expr {$i + 1}]: cannot read header line '$line'"
            }
            dict set header $key $value
            incr i
        }
        foreach key {Plotname Flags {No. Variables} {No. Points}} {
            if {![dict exists $header $key]} {
                error "$path:[expr {$i + 1}]: a plot has no '$key'"
            }
        }
        set width [dict get $header {No. Variables}]
        set points [dict get $header {No. Points}]
        set complex [string match *complex* [dict get $header Flags]]

        set names {}
        for {set k 0} {$k < $width} {incr k} {
            incr i
            set fields [split [string trim [lindex $lines $i]] \t]
            if {[llength $fields] != 3 || [lindex $fields 0] != $k} {
                error "$path:[expr {$i + 1}]: cannot read variable $k"
            }
            lappend names [lindex $fields 1]
        }
        incr i
        if {[lindex $lines $i] ne "Values:"} {
            error "$path:[expr {$i + 1}]: expected 'Values:'"
        }

        set vectors [dict create]
        for {set point 0} {$point < $points} {incr point} {
            foreach name $names {
                incr i

                # ngspice puts a blank line between points
                while {$i < $count && [string trim [lindex $lines $i]] eq ""} {
                    incr i
                }
                set text [lindex [split [string trim [lindex $lines $i]] \t] end]
                set value [split $text ,]
                if {[llength $value] != ($complex ? 2 : 1)
                    || ![string is double -strict [lindex $value 0]]
                    || ![string is double -strict [lindex $value end]]} {
                    error "$path:[expr {$i + 1}]: cannot read value '$text' of $name"
                }
                if {!$complex} {
                    set value [lindex $value 0]
                }
                dict lappend vectors $name $value
            }
        }
        lappend plots [list [dict get $header Plotname] $vectors]
        incr i
    }
    return $plots
}
