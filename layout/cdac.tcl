# CDAC: both unit arrays of MIM capacitors, mirrored about the centre line
namespace eval ::aquas::layout::cdac {
    namespace import ::aquas::layout::rect

    # Unit cell around the capacitor, in internal units. The bottom plate
    # reaches further down to hold the via stack, because via2 must stay
    # 0.1 um off the capacitor (capm.8).
    variable plate_side 40
    variable plate_bottom 90
    variable contact_inset 40
    variable pad_overlap 4

    # Another net's metal3 must stay 1.34 um off a capacitor (capm.11), which
    # sets the pitch.
    variable mim_clear 268

    # Via stacks and bottom-plate tracks in metal1. Metal3 must enclose
    # via2 by 0.085 um on two adjacent sides (via2.5).
    variable stack_pad 80
    variable stack_y 48
    variable via2_reach 37
    variable track 28
    variable track_pitch 68
    variable shield_gap 28
    variable shield_margin 40

    # top-plate straps in metal4, one in the gap of each column pair
    variable strap 100
    variable frame 160
    variable frame_gap 120

    # channel of the bottom-plate buses under the array
    variable bus 56
    variable bus_pitch 116
    variable channel_gap 100
    variable centre_gap 400
}

# Unit positions of one side, "column row" -> plate, with the columns of a
# side 0 to columns-1 from its outer edge. Plates of at least a column pair
# take whole pairs from the centre out. The smaller plates share the centre
# pair from its middle rows out, each half in one column and its mirror
# image in the other. A position whose plate lacks a unit stays empty and
# is drawn as a dummy.
proc ::aquas::layout::cdac::placement {plates rows columns} {
    set pair [expr {2 * $rows}]
    set total 0
    dict for {plate units} $plates {
        incr total $units
    }
    if {$total > $rows * $columns} {
        error "cdac layout: $total units do not fit $columns columns of $rows"
    }
    set centre_left [expr {$columns / 2 - 1}]
    set centre_right [expr {$columns / 2}]

    # plates of the centre pair, smallest first
    set small {}
    set large {}
    set filled 0
    foreach plate [lreverse [dict keys $plates]] {
        set units [dict get $plates $plate]
        if {$filled + $units <= $pair && $units < $pair && $large eq ""} {
            lappend small $plate
            incr filled $units
        } else {
            set large [linsert $large 0 $plate]
        }
    }
    set positions [dict create]

    # Centre pair from the middle rows out. Single units fill the middle
    # row of the right column, a plate of two the middle rows of the left
    # one, and the rest go by mirrored pairs.
    set middle [expr {$rows / 2}]
    set order {}
    for {set k 0} {$k < $middle} {incr k} {
        lappend order [expr {$middle - 1 - $k}] [expr {$middle + $k}]
    }
    set left $order
    set right $order
    set pending {}
    foreach plate $small {
        set units [dict get $plates $plate]
        if {$units == 1} {
            set row [lindex $right 0]
            set right [lrange $right 1 end]
            dict set positions "$centre_right $row" $plate
        } elseif {$units == 2 && [llength $pending] == 0} {
            foreach row [lrange $left 0 1] {
                dict set positions "$centre_left $row" $plate
            }
            set left [lrange $left 2 end]
        } else {
            lappend pending $plate
        }
    }

    # the units that went to one column leave the same rows free in the other
    foreach row $order {
        if {[dict exists $positions "$centre_left $row"] && $row in $right} {
            set right [lsearch -all -inline -not -exact $right $row]
        }
        if {[dict exists $positions "$centre_right $row"] && $row in $left} {
            set left [lsearch -all -inline -not -exact $left $row]
        }
    }
    foreach plate $pending {
        set units [dict get $plates $plate]
        for {set i 0} {$i < $units} {incr i} {
            if {$i % 2 == 0} {
                set row [lindex $left 0]
                set left [lrange $left 1 end]
                dict set positions "$centre_left $row" $plate
            } else {
                set mirror [expr {$rows - 1 - $row}]
                set right [lsearch -all -inline -not -exact $right $mirror]
                dict set positions "$centre_right $mirror" $plate
            }
        }
    }

    # Whole pairs from the centre out. Two plates of one column each cross
    # in their pair, so that each keeps the centre. Halves of a split plate
    # alternate pair by pair.
    set next 1
    set index 0
    while {$index < [llength $large]} {
        set plate [lindex $large end-$index]
        set units [dict get $plates $plate]
        set partner ""
        if {$index + 1 < [llength $large]} {
            set partner [lindex $large end-[expr {$index + 1}]]
        }
        if {$units <= $rows && $partner ne "" && [dict get $plates $partner] <= $rows} {
            set inner [expr {$centre_left - $next}]
            set outer [expr {$centre_right + $next}]
            if {$inner < 0} {
                error "cdac layout: no column pair left for plates $plate and $partner"
            }
            fill positions $plate $units [list $inner $middle $rows $outer 0 $middle]
            fill positions $partner [dict get $plates $partner] [list $inner 0 $middle $outer $middle $rows]
            incr next
            incr index 2
            continue
        }
        if {$partner ne "" && [string range $plate 0 end-1] eq [string range $partner 0 end-1]
                && [dict get $plates $partner] > $rows} {
            set first [expr {int(ceil([dict get $plates $plate] / double($pair)))}]
            set second [expr {int(ceil([dict get $plates $partner] / double($pair)))}]
            set count [expr {max($first, $second)}]
            set remaining [dict create $plate [dict get $plates $plate] $partner [dict get $plates $partner]]
            for {set k 0} {$k < 2 * $count} {incr k} {
                set name [expr {$k % 2 ? $partner : $plate}]
                set inner [expr {$centre_left - $next}]
                set outer [expr {$centre_right + $next}]
                if {$inner < 0} {
                    error "cdac layout: no column pair left for plate $name"
                }
                set take [expr {min($pair, [dict get $remaining $name])}]
                fill positions $name $take [list $inner 0 $rows $outer 0 $rows]
                dict incr remaining $name -$take
                incr next
            }
            incr index 2
            continue
        }
        set count [expr {int(ceil($units / double($pair)))}]
        set remaining $units
        for {set k 0} {$k < $count} {incr k} {
            set inner [expr {$centre_left - $next}]
            set outer [expr {$centre_right + $next}]
            if {$inner < 0} {
                error "cdac layout: no column pair left for plate $plate"
            }
            set take [expr {min($pair, $remaining)}]
            fill positions $plate $take [list $inner 0 $rows $outer 0 $rows]
            incr remaining -$take
            incr next
        }
        incr index
    }
    return $positions
}

# Units of a plate into two column spans {column first last ...}, taken
# in point-mirrored pairs so that the centroid stays in the middle
proc ::aquas::layout::cdac::fill {positions_name plate units spans} {
    upvar $positions_name positions
    lassign $spans inner inner_first inner_last outer outer_first outer_last
    set inner_rows {}
    for {set row $inner_first} {$row < $inner_last} {incr row} {
        lappend inner_rows $row
    }
    set outer_rows {}
    for {set row [expr {$outer_last - 1}]} {$row >= $outer_first} {incr row -1} {
        lappend outer_rows $row
    }
    for {set i 0} {$i < $units} {incr i} {
        set k [expr {$i / 2}]
        if {$i % 2 == 0} {
            dict set positions "$inner [lindex $inner_rows $k]" $plate
        } else {
            dict set positions "$outer [lindex $outer_rows $k]" $plate
        }
    }
}

# Unit cell: the capacitor, its bottom plate and its top contact, the same
# for every unit and dummy
proc ::aquas::layout::cdac::unit_cell {name width length} {
    variable plate_side
    variable plate_bottom
    variable contact_inset
    variable pad_overlap
    set x [::aquas::layout::internal $width]
    set y [::aquas::layout::internal $length]
    if {$x - 2 * $contact_inset < 64 || $y - 2 * $contact_inset < 64} {
        error "cdac layout: a unit of $width x $length um leaves no room for its top contact"
    }
    load $name
    box values 0 0 0 0
    rect m3 -$plate_side -$plate_bottom [expr {$x + $plate_side}] [expr {$y + $plate_side}]
    rect mimcap 0 0 $x $y
    rect mimcc $contact_inset $contact_inset [expr {$x - $contact_inset}] [expr {$y - $contact_inset}]
    set pad [expr {$contact_inset - $pad_overlap}]
    rect m4 $pad $pad [expr {$x - $pad}] [expr {$y - $pad}]
    return [dict create name $name x $x y $y]
}

# Metal1 tracks of each column, "column" -> plate -> slot. The plate with
# most units in a column takes the slot under the plate's middle, and a
# column with more plates than slots under its bottom plate puts the
# smallest in the gap.
proc ::aquas::layout::cdac::tracks {positions} {
    set counts [dict create]
    dict for {position plate} $positions {
        lassign $position column row
        if {$plate eq "dummy"} continue
        if {![dict exists $counts $column $plate]} {
            dict set counts $column $plate 0
        }
        dict set counts $column $plate [expr {[dict get $counts $column $plate] + 1}]
    }
    set tracks [dict create]
    dict for {column plates} $counts {
        set order [lsort -stride 2 -index 1 -integer -decreasing $plates]
        set slot 0
        foreach {plate units} $order {
            dict set tracks $column $plate $slot
            incr slot
        }
    }
    return $tracks
}

proc ::aquas::layout::cdac::draw {sizes top} {
    variable plate_side
    variable plate_bottom
    variable contact_inset
    variable pad_overlap
    variable mim_clear
    variable stack_pad
    variable stack_y
    variable via2_reach
    variable track
    variable track_pitch
    variable shield_gap
    variable shield_margin
    variable strap
    variable frame
    variable frame_gap
    variable bus
    variable bus_pitch
    variable channel_gap
    variable centre_gap

    set entry [::aquas::cdac::entry $sizes]
    set unit [dict get $entry unit]
    set bits [dict get $entry bits]
    set rows [expr {2 ** ($bits / 2)}]
    set columns [expr {2 ** ($bits - 1) / $rows}]
    set cell [unit_cell ${top}_unit [dict get $unit w] [dict get $unit l]]
    set x [dict get $cell x]
    set y [dict get $cell y]

    # pitch from capm.11 on both axes
    set pitch_x [expr {$x + $plate_side + $mim_clear}]
    set pitch_y [expr {$y + max($plate_side, $plate_bottom) + $mim_clear}]
    set pitch_x [expr {$pitch_x + $pitch_x % 2}]
    set pitch_y [expr {$pitch_y + $pitch_y % 2}]

    # Track slots in the unit's own frame, where its strap lies to the
    # right: under the bottom plate first, then one in the gap on the left.
    set reach_low [expr {-$plate_side + $via2_reach}]
    set reach_high [expr {$x + $plate_side - $via2_reach}]
    set slots {}
    for {set slot $reach_low} {$slot <= $reach_high} {incr slot $track_pitch} {
        lappend slots $slot
    }
    lappend slots [expr {$reach_low - $track_pitch}]
    set dummy_x [expr {$x / 2}]

    # floor plan of side p, side n mirrored about mirror_x
    set plates_p [dict get $entry plates p]
    set buses [lsearch -all -inline -not -exact [dict keys $plates_p] dummy]
    set tap [::aquas::layout::rule tap]
    set channel_height [expr {$tap + 2 * $channel_gap + [llength $buses] * $bus_pitch}]
    set frame_bottom $channel_height
    set first_x [expr {$frame + $frame_gap + $plate_side}]
    set origin_x [expr {$first_x + $pitch_x}]
    set origin_y [expr {$frame_bottom + $frame + $frame_gap + $plate_bottom + $pitch_y}]
    set last_x [expr {$origin_x + $columns * $pitch_x}]
    set side_right [expr {$last_x + $x + $plate_side + $frame_gap + $frame}]
    set frame_top [expr {$origin_y + $rows * $pitch_y + $y + $plate_side + $frame_gap + $frame}]
    set mirror_x [expr {$side_right + $centre_gap / 2}]
    set cell_width [expr {2 * $mirror_x}]
    set pad [expr {$contact_inset - $pad_overlap}]

    load $top
    box values 0 0 0 0

    foreach side {p n} {
        set plates [dict get $entry plates $side]
        set positions [placement $plates $rows $columns]
        set tracks [tracks $positions]
        set mx [list [expr {$side eq "n"}] $mirror_x]

        # Columns pair up on a strap between them, so each unit has one strap
        # beside it and its mirror image in the other column of the pair.
        set frames [dict create]
        for {set column -1} {$column <= $columns} {incr column} {
            dict set frames $column [list [expr {$origin_x + $column * $pitch_x}] [expr {($column + 2) % 2 == 0}] $x]
        }

        # shield over each column's tracks and under the units' dummies
        set strips [dict create]
        for {set column -1} {$column <= $columns} {incr column} {
            set used [list $dummy_x]
            if {[dict exists $tracks $column]} {
                dict for {plate index} [dict get $tracks $column] {
                    lappend used [lindex $slots $index]
                }
            }
            set low [expr {[tcl::mathfunc::min {*}$used] - $track / 2 - $shield_margin}]
            set high [expr {[tcl::mathfunc::max {*}$used] + $track / 2 + $shield_margin}]
            dict set strips $column [list $low $high]
            lassign [span [dict get $frames $column] $low $high] x0 x1
            paint_x m2 $mx $x0 $frame_bottom $x1 [expr {$frame_top - $frame - $frame_gap}]
        }
        paint_x m2 $mx $frame $frame_bottom [expr {$side_right - $frame}] [expr {$frame_bottom + $frame}]

        # units, dummies and the via stacks of the units
        set highest [dict create]
        for {set column -1} {$column <= $columns} {incr column} {
            set local [dict get $frames $column]
            for {set row -1} {$row <= $rows} {incr row} {
                set uy [expr {$origin_y + $row * $pitch_y}]
                set ux [lindex [span $local 0 $x] 0]
                if {[lindex $mx 0]} {
                    set ux [expr {2 * $mirror_x - $ux - $x}]
                }
                box values $ux $uy $ux $uy
                getcell [dict get $cell name] 0 child 0 0 parent $ux $uy
                set plate ""
                if {[dict exists $positions "$column $row"]} {
                    set plate [dict get $positions "$column $row"]
                }
                set sy [expr {$uy - $stack_y}]
                if {$plate eq ""} {
                    dummy $mx [point $local $dummy_x] $uy
                    continue
                }

                # top contact out to the strap of its pair
                lassign [span $local $pad [expr {($pitch_x + $x) / 2}]] x0 x1
                paint_x m4 $mx $x0 [expr {$uy + $pad}] $x1 [expr {$uy + $y - $pad}]

                # The array's own dummy unit has its bottom plate on the shield.
                if {$plate eq "dummy"} {
                    via_x via2 $mx [point $local $dummy_x] $sy
                    continue
                }
                set slot [lindex $slots [dict get $tracks $column $plate]]
                set via [expr {min(max($slot, $reach_low), $reach_high)}]
                set bar_low [expr {min($via, $slot) - $stack_pad / 2}]
                set bar_high [expr {max($via, $slot) + $stack_pad / 2}]

                # the hole runs out of the strip where it would leave a sliver
                lassign [dict get $strips $column] low high
                set hole_low [expr {$bar_low - $shield_gap}]
                set hole_high [expr {$bar_high + $shield_gap}]
                if {$hole_low - $low < $track} {
                    set hole_low [expr {$low - 2}]
                }
                if {$high - $hole_high < $track} {
                    set hole_high [expr {$high + 2}]
                }
                lassign [span $local $hole_low $hole_high] h0 h1
                erase_x m2 $mx $h0 [expr {$sy - $stack_pad / 2 - $shield_gap}] $h1 [expr {$sy + $stack_pad / 2 + $shield_gap}]
                lassign [span $local $bar_low $bar_high] x0 x1
                paint_x m2 $mx $x0 [expr {$sy - $stack_pad / 2}] $x1 [expr {$sy + $stack_pad / 2}]
                via_x via2 $mx [point $local $via] $sy
                via_x via1 $mx [point $local $slot] $sy
                dict set highest "$column $plate" $sy
            }
        }

        # top-plate straps, one a column pair, and the frame around them
        for {set column 0} {$column < $columns} {incr column 2} {
            set centre [expr {$origin_x + $column * $pitch_x + ($pitch_x + $x) / 2}]
            paint_x m4 $mx [expr {$centre - $strap / 2}] $frame_bottom [expr {$centre + $strap / 2}] $frame_top
        }
        paint_x m4 $mx 0 $frame_bottom $side_right [expr {$frame_bottom + $frame}]
        paint_x m4 $mx 0 [expr {$frame_top - $frame}] $side_right $frame_top
        paint_x m4 $mx 0 $frame_bottom $frame $frame_top
        paint_x m4 $mx [expr {$side_right - $frame}] $frame_bottom $side_right $frame_top
        pin_x top$side m4 $mx 0 $frame_bottom $frame $frame_top

        # Tracks run down to their bus in the channel. A bus reaches from the
        # outer edge to its last track.
        set bus_y [dict create]
        set ends [dict create]
        foreach plate $buses {
            set index [lsearch $buses $plate]
            dict set bus_y $plate [expr {$channel_height - $channel_gap - $bus_pitch / 2 - $index * $bus_pitch}]
            dict set ends $plate 0
        }
        dict for {key top_y} $highest {
            lassign $key column plate
            set tx [point [dict get $frames $column] [lindex $slots [dict get $tracks $column $plate]]]
            set by [dict get $bus_y $plate]
            paint_x m1 $mx [expr {$tx - $track / 2}] $by [expr {$tx + $track / 2}] $top_y
            via_x via1 $mx $tx $by
            dict set ends $plate [expr {max([dict get $ends $plate], $tx + $stack_pad / 2)}]
        }
        foreach plate $buses {
            set by [dict get $bus_y $plate]
            paint_x m2 $mx 0 [expr {$by - $bus / 2}] [dict get $ends $plate] [expr {$by + $bus / 2}]
            pin_x bot${side}_$plate m2 $mx 0 [expr {$by - $bus / 2}] $bus [expr {$by + $bus / 2}]
        }
    }

    # substrate tap along the bottom, joined to both shields through the centre
    ::aquas::layout::tap_strip n 0 $cell_width 0
    set centre_left [expr {$side_right - $frame}]
    set centre_right [expr {$cell_width - $side_right + $frame}]
    rect m2 $centre_left 0 $centre_right [expr {$frame_bottom + $frame}]
    for {set vx [expr {$centre_left + 60}]} {$vx < $centre_right - 60} {incr vx 100} {
        ::aquas::layout::via1 $vx [expr {$tap / 2}]
    }
    ::aquas::layout::pin vss m2 $centre_left 0 $centre_right [expr {$tap + $channel_gap}]
    return [list $cell_width $frame_top]
}

# A column's own frame {x right width}: the unit's strap lies to the right
# when right is 1, else the column is drawn as its mirror image.
proc ::aquas::layout::cdac::point {local offset} {
    lassign $local cx right width
    if {$right} {
        return [expr {$cx + $offset}]
    }
    return [expr {$cx + $width - $offset}]
}

proc ::aquas::layout::cdac::span {local from to} {
    set a [point $local $from]
    set b [point $local $to]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# Painting in the frame of one side: side n is side p mirrored about mirror
proc ::aquas::layout::cdac::paint_x {layer mx x0 y0 x1 y1} {
    lassign $mx flip mirror
    if {$flip} {
        lassign [list [expr {2 * $mirror - $x1}] [expr {2 * $mirror - $x0}]] x0 x1
    }
    rect $layer $x0 $y0 $x1 $y1
}

proc ::aquas::layout::cdac::erase_x {layer mx x0 y0 x1 y1} {
    lassign $mx flip mirror
    if {$flip} {
        lassign [list [expr {2 * $mirror - $x1}] [expr {2 * $mirror - $x0}]] x0 x1
    }
    box values $x0 $y0 $x1 $y1
    erase $layer
}

proc ::aquas::layout::cdac::via_x {via mx x y} {
    lassign $mx flip mirror
    if {$flip} {
        set x [expr {2 * $mirror - $x}]
    }
    ::aquas::layout::$via $x $y
}

proc ::aquas::layout::cdac::pin_x {name layer mx x0 y0 x1 y1} {
    lassign $mx flip mirror
    if {$flip} {
        lassign [list [expr {2 * $mirror - $x1}] [expr {2 * $mirror - $x0}]] x0 x1
    }
    ::aquas::layout::pin $name $layer $x0 $y0 $x1 $y1
}

# Dummy unit: top plate down to its own bottom plate, which goes to the shield
proc ::aquas::layout::cdac::dummy {mx vx uy} {
    variable contact_inset
    variable pad_overlap
    variable stack_y
    set pad [expr {$contact_inset - $pad_overlap}]
    set vy [expr {$uy - $stack_y}]
    paint_x via3 $mx [expr {$vx - 32}] [expr {$vy - 32}] [expr {$vx + 32}] [expr {$vy + 32}]
    paint_x m4 $mx [expr {$vx - 40}] [expr {$vy - 40}] [expr {$vx + 40}] [expr {$uy + $pad + 10}]
    via_x via2 $mx $vx $vy
}
