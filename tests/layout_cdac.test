package require tcltest 2.5
namespace import -force ::tcltest::*
package require aquas
namespace eval ::aquas::layout {}
source [file join $root layout cdac.tcl]

proc placed_sizes {} {
    return [::aquas::sizes::read [file join $::root sizes sar10.tcl]]
}

# units of each plate and the centroid of each, in pitches from the centre
proc placed {plates} {
    set positions [::aquas::layout::cdac::placement $plates 32 16]
    set sums [dict create]
    dict for {position plate} $positions {
        lassign $position column row
        dict lappend sums $plate [list $column $row]
    }
    set result [dict create]
    dict for {plate list} $sums {
        set x 0.0
        set y 0.0
        foreach point $list {
            set x [expr {$x + [lindex $point 0]}]
            set y [expr {$y + [lindex $point 1]}]
        }
        set count [llength $list]
        dict set result $plate [list $count [expr {$x / $count - 7.5}] [expr {$y / $count - 15.5}]]
    }
    return $result
}

test layout-cdac-placement-units {every plate of the committed array gets its units} -body {
    set plates [dict get [::aquas::cdac::entry [placed_sizes]] plates p]
    set placed [placed $plates]
    set wrong {}
    dict for {plate units} $plates {
        if {[lindex [dict get $placed $plate] 0] != $units} {
            lappend wrong $plate
        }
    }
    list $wrong [dict size [::aquas::layout::cdac::placement $plates 32 16]]
} -result {{} 512}

# Plates 8, 9 and the dummy sit half a column off; every other plate keeps
# the centre.
test layout-cdac-placement-centroids {plates of four units and more have their centroid on the centre} -body {
    set off {}
    dict for {plate figures} [placed [dict get [::aquas::cdac::entry [placed_sizes]] plates p]] {
        lassign $figures count x y
        if {$count >= 4 && (abs($x) > 1e-9 || abs($y) > 1e-9)} {
            lappend off $plate
        }
    }
    set off
} -result {}

test layout-cdac-placement-short {a side one unit short leaves one position empty} -body {
    set sizes [placed_sizes]
    dict set sizes cdac plates n 2h 63
    set plates [dict get [::aquas::cdac::entry $sizes] plates n]
    list [dict size [::aquas::layout::cdac::placement $plates 32 16]] [lindex [dict get [placed $plates] 2h] 0]
} -result {511 63}

test layout-cdac-placement-over {more units than positions fail} -body {
    ::aquas::layout::cdac::placement {1h 300 1l 300 dummy 1} 32 16
} -returnCodes error -match glob -result {cdac layout: 601 units do not fit 16 columns of 32}

test layout-cdac-tracks {no column of the committed array needs more than five tracks} -body {
    set plates [dict get [::aquas::cdac::entry [placed_sizes]] plates p]
    set tracks [::aquas::layout::cdac::tracks [::aquas::layout::cdac::placement $plates 32 16]]
    set most 0
    dict for {column list} $tracks {
        set most [expr {max($most, [dict size $list])}]
    }
    set most
} -result 5

cleanupTests
