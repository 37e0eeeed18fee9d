# StrongARM comparator in mirrored rows of kit transistors, wired through channels
namespace eval ::aquas::layout::comparator {
    namespace import ::aquas::layout::rule ::aquas::layout::rect

    # Largest number of load capacitors per side in one row
    variable loads_per_row 2
    variable device_gap 92
}

proc ::aquas::layout::comparator::members {groups role side} {
    if {[dict exists $groups $role,$side]} {
        return [dict get $groups $role,$side]
    }
    return {}
}

# Slot lists, one per row from the bottom, as {device flip} pairs
proc ::aquas::layout::comparator::rows {devices} {
    variable loads_per_row
    set groups {}
    foreach device $devices {
        dict lappend groups [dict get $device role],[dict get $device side] $device
    }

    set rows {}

    # load capacitors
    set load_p [members $groups load p]
    set load_n [members $groups load n]
    for {set first 0} {$first < [llength $load_p]} {incr first $loads_per_row} {
        set last [expr {$first + $loads_per_row - 1}]
        set slots {}
        foreach device [lrange $load_p $first $last] {
            lappend slots [list $device 0]
        }
        foreach device [lreverse [lrange $load_n $first $last]] {
            lappend slots [list $device 1]
        }
        lappend rows $slots
    }

    # input pair in alternating AB and BA pairs, with the tail in the middle
    set input_p [members $groups input p]
    set input_n [members $groups input n]
    set pattern {}
    for {set k 0} {$k < [llength $input_p]} {incr k} {
        if {$k % 2 == 0} {
            lappend pattern p n
        } else {
            lappend pattern n p
        }
    }
    set middle [llength $input_p]
    set used {p 0 n 0}
    set slots {}
    foreach half $pattern position [lsearch -all $pattern *] {
        if {$position == $middle} {
            foreach device [members $groups tail {}] {
                lappend slots [list $device 0]
            }
        }
        set index [dict get $used $half]
        dict incr used $half
        set device [lindex [set input_$half] $index]
        lappend slots [list $device [expr {$position >= $middle}]]
    }
    lappend rows $slots

    # latch, inverters and the precharge and reset switches, outer to inner on the left
    foreach roles {{inverter_n latch_n} {precharge reset} {inverter_p latch_p}} {
        set left {}
        set right {}
        foreach role $roles {
            foreach device [members $groups $role p] {
                lappend left [list $device 0]
            }
            foreach device [members $groups $role n] {
                set right [linsert $right 0 [list $device 1]]
            }
        }
        lappend rows [concat $left $right]
    }
    return $rows
}

# The mirror of each net, from the p and n devices in the same position
proc ::aquas::layout::comparator::mirrors {devices} {
    set by_position {}
    foreach device $devices {
        dict with device {
            if {$side ne ""} {
                dict set by_position [list $role $index] $side $device
            }
        }
    }
    set mirror {}
    set sides {}
    dict for {position pair} $by_position {
        if {![dict exists $pair p] || ![dict exists $pair n]} continue
        foreach key {drain source gate} {
            set a [dict get $pair p $key]
            set b [dict get $pair n $key]
            dict set mirror $a $b
            dict set mirror $b $a
        }
    }

    # a net is on the side whose devices drive it, else on the side of its gates
    foreach pass {{drain source} gate} {
        foreach device $devices {
            set side [dict get $device side]
            if {$side eq ""} continue
            foreach key $pass {
                set net [dict get $device $key]
                if {![dict exists $mirror $net] || [dict get $mirror $net] eq $net} continue
                if {![dict exists $sides $net]} {
                    dict set sides $net $side
                } elseif {$pass ne "gate" && [dict get $sides $net] ne $side} {
                    dict set sides $net ""
                }
            }
        }
    }
    return [list $mirror $sides]
}

# Track levels of one channel, as {spans levels shields}. A mirrored pair whose
# tracks would overlap gets the same span on both and is stacked above the other
# tracks, so that the stubs of both cross the common nets alike. The side nearer
# the transistors alternates from one channel to the next of the same pair. Above
# the pairs, a second track of a common net that has spines on both sides gives
# both halves of the pair the same neighbours.
proc ::aquas::layout::comparator::levels {spans mirror sides shieldable flips_var} {
    upvar $flips_var flips
    set gap [rule track_gap]
    set overlap {{a b gap} {
        expr {[lindex $a 0] < [lindex $b 1] + $gap && [lindex $b 0] < [lindex $a 1] + $gap}
    }}

    set split {}
    set middle {}
    foreach net [lsort [dict keys $spans]] {
        set other [dict get $mirror $net]
        if {[dict get $sides $net] eq "n" && [dict exists $spans $other]} continue
        if {[dict get $sides $net] ne "p" || ![dict exists $spans $other]} {
            lappend middle $net
            continue
        }
        set mine [dict get $spans $net]
        set theirs [dict get $spans $other]
        if {![apply $overlap $mine $theirs $gap]} {
            lappend middle $net $other
            continue
        }
        set x0 [expr {min([lindex $mine 0], -[lindex $theirs 1])}]
        set x1 [expr {max([lindex $mine 1], -[lindex $theirs 0])}]
        dict set spans $net [list $x0 $x1]
        dict set spans $other [list [expr {-$x1}] [expr {-$x0}]]
        if {[dict exists $flips $net]} {
            lappend split $other
            dict unset flips $net
        } else {
            lappend split $net
            dict set flips $net 1
        }
    }

    # the packed middle nearest the transistors, then each split pair
    set result {}
    set level 0
    set taken {}
    foreach net $middle {
        set span [dict get $spans $net]
        for {set k 0} {1} {incr k} {
            set free 1
            if {[dict exists $taken $k]} {
                foreach other [dict get $taken $k] {
                    if {[apply $overlap $span $other $gap]} {
                        set free 0
                        break
                    }
                }
            }
            if {$free} break
        }
        dict lappend taken $k $span
        dict set result $net $k
        set level [expr {max($level, $k + 1)}]
    }
    foreach net $split {
        dict set result $net $level
        dict set result [dict get $mirror $net] [expr {$level + 1}]
        incr level 2
    }

    set shields {}
    if {[llength $split]} {
        set widest ""
        foreach net $middle {
            if {$net ni $shieldable} continue
            lassign [dict get $spans $net] x0 x1
            if {$widest eq "" || $x1 - $x0 > $width} {
                set widest $net
                set width [expr {$x1 - $x0}]
            }
        }
        if {$widest ne ""} {
            dict set shields $widest $level
        }
    }
    return [list $spans $result $shields]
}

proc ::aquas::layout::comparator::draw {sizes top} {
    variable device_gap
    set ports $::aquas::comparator::ports
    set devices [::aquas::comparator::devices $sizes]
    lassign [mirrors $devices] mirror sides
    foreach net [concat $ports [dict keys $mirror]] {
        if {![dict exists $mirror $net]} {
            dict set mirror $net $net
        }
        if {![dict exists $sides $net]} {
            dict set sides $net ""
        }
    }

    # transistor cells, drawn before the top cell is opened
    set rows [rows $devices]
    set cells {}
    foreach device $devices {
        dict with device {
            dict set cells $name [::aquas::layout::device $top $model $w $l $fingers]
        }
    }
    load $top
    box values 0 0 0 0

    # horizontal placement, centred on x = 0
    set placed {}
    set half_width 0
    foreach slots $rows {
        set total [expr {-$device_gap}]
        foreach slot $slots {
            lassign [dict get $cells [dict get [lindex $slot 0] name] diff] x0 - x1
            incr total [expr {$x1 - $x0 + $device_gap}]
        }
        set cursor [expr {-$total / 2}]
        set row {}
        foreach slot $slots {
            lassign $slot device flip
            set cell [dict get $cells [dict get $device name]]
            lassign [dict get $cell diff] x0 - x1
            if {$flip} {
                set origin [expr {$cursor + $x1}]
            } else {
                set origin [expr {$cursor - $x0}]
            }
            lappend row [dict create device $device cell $cell flip $flip x $origin]
            incr cursor [expr {$x1 - $x0 + $device_gap}]
        }
        set half_width [expr {max($half_width, $total / 2 + $total % 2)}]
        lappend placed $row
    }

    # terminals of each channel: sd below a row, gate above it
    set channels {}
    foreach row $placed r [lsearch -all $placed *] {
        dict set channels $r,sd {}
        dict set channels $r,gate {}
        set power [expr {[dict get [lindex $row 0] cell polarity] eq "n" ? "vss" : "vdd"}]
        dict set channels $r,power $power
        foreach slot $row {
            dict with slot {
                set sign [expr {$flip ? -1 : 1}]
                foreach tx [dict get $cell terminals] j [lsearch -all [dict get $cell terminals] *] {
                    set net [dict get $device [expr {$j % 2 == 0 ? "drain" : "source"}]]
                    dict lappend channels $r,sd [list [expr {$x + $sign * $tx}] $net]
                }
                foreach fx [dict get $cell fingers] {
                    dict lappend channels $r,gate [list [expr {$x + $sign * $fx}] [dict get $device gate]]
                }
            }
        }
    }

    # nets that leave their channel, or are ports, get a spine on their side
    set uses {}
    foreach key [dict keys $channels *,sd] {
        set r [lindex [split $key ,] 0]
        set power [dict get $channels $r,power]
        foreach kind {sd gate} {
            set seen {}
            foreach terminal [dict get $channels $r,$kind] {
                set net [lindex $terminal 1]
                if {$net in {vdd vss}} {
                    if {$kind eq "gate" || $net ne $power} {
                        error "comparator: $net terminal in a row tapped to $power"
                    }
                    continue
                }
                if {$net ni $seen} {
                    lappend seen $net
                    dict incr uses $net
                }
            }
        }
    }
    set left {}
    foreach net [dict keys $uses] {
        if {$net in $ports || [dict get $uses $net] > 1} {
            if {[dict get $sides $net] ne "n"} {
                lappend left $net
            }
        }
    }
    set left [lsort -command [list apply {{uses a b} {
        set order [expr {[dict get $uses $b] - [dict get $uses $a]}]
        if {$order == 0} {
            return [string compare $a $b]
        }
        return $order
    }} $uses] $left]
    set spines {}
    set first [expr {$half_width + [rule spine_margin]}]
    foreach net $left k [lsearch -all $left *] {
        set x [expr {$first + $k * [rule spine_pitch]}]
        dict lappend spines $net [expr {-$x}]
        dict lappend spines [dict get $mirror $net] $x
    }
    set outer [expr {$first + max([llength $left] - 1, 0) * [rule spine_pitch]}]
    set bar [expr {$outer + [rule spine] / 2 + [rule bar_gap] + [rule bar] / 2}]
    set edge [expr {$bar + [rule bar] / 2}]

    # track spans and levels of each channel
    set end [rule track_end]
    set shieldable {}
    dict for {net xs} $spines {
        if {[llength $xs] == 2} {
            lappend shieldable $net
        }
    }
    set plan {}
    set flips {}
    foreach key [dict keys $channels *,sd] {
        set r [lindex [split $key ,] 0]
        foreach kind {sd gate} {
            set spans {}
            foreach terminal [dict get $channels $r,$kind] {
                lassign $terminal tx net
                if {$net in {vdd vss}} continue
                if {![dict exists $spans $net]} {
                    set span [list [expr {$tx - $end}] [expr {$tx + $end}]]
                    if {[dict exists $spines $net]} {
                        foreach sx [dict get $spines $net] {
                            set span [list [expr {min([lindex $span 0], $sx - $end)}] \
                                [expr {max([lindex $span 1], $sx + $end)}]]
                        }
                    }
                    dict set spans $net $span
                }
                lassign [dict get $spans $net] a0 a1
                dict set spans $net [list [expr {min($a0, $tx - $end)}] [expr {max($a1, $tx + $end)}]]
            }
            lassign [levels $spans $mirror $sides $shieldable flips] spans track_levels shields
            dict set plan $r,$kind spans $spans
            dict set plan $r,$kind levels $track_levels
            dict set plan $r,$kind shields $shields
        }
    }

    # rows from the bottom: tap strip, sd channel, transistors, gate channel
    set pitch [rule track_pitch]
    set clear [rule track_clear]
    set tap [rule tap]
    set y 0
    set well {}
    set taps {n {} p {}}
    set spine_y {}
    foreach row $placed r [lsearch -all $placed *] {
        set polarity [dict get [lindex $row 0] cell polarity]
        set sd_levels [dict get $plan $r,sd levels]
        set gate_levels [dict get $plan $r,gate levels]
        set sd_count [level_count [dict merge $sd_levels [dict get $plan $r,sd shields]]]
        set gate_count [level_count [dict merge $gate_levels [dict get $plan $r,gate shields]]]

        ::aquas::layout::tap_strip $polarity [expr {-$edge}] $edge $y
        dict lappend taps $polarity [list $y [expr {$y + $tap}]]
        if {$sd_count > 0} {
            set diff_y [expr {$y + $tap + [rule tap_clear] + ($sd_count - 1) * $pitch + $clear}]
        } else {
            set diff_y [expr {$y + $tap + [rule tap_diff]}]
        }

        set gate_top $diff_y
        set row_placed {}
        foreach slot $row {
            set cell [dict get $slot cell]
            set origin_y [expr {$diff_y - [lindex [dict get $cell diff] 1]}]
            dict set slot y $origin_y
            set gate_top [expr {max($gate_top, $origin_y + [dict get $cell top])}]
            box values 0 0 0 0
            set orient [expr {[dict get $slot flip] ? "h" : "0"}]
            getcell [dict get $cell name] $orient child 0 0 parent [dict get $slot x] $origin_y
            identify [dict get $slot device name]
            lappend row_placed $slot
        }
        set row $row_placed

        # sd stubs down to their tracks or to the tap strip
        set level_y {}
        dict for {net level} $sd_levels {
            dict set level_y $net [expr {$diff_y - $clear - $level * $pitch}]
        }
        foreach terminal [dict get $channels $r,sd] slot_terminal [sd_terminals $row] {
            lassign $terminal tx net
            set top [lindex $slot_terminal 1]
            if {$net in {vdd vss}} {
                ::aquas::layout::stub $tx [expr {$y + $tap / 2}] $top
            } else {
                set ty [dict get $level_y $net]
                ::aquas::layout::stub $tx $ty $top
                ::aquas::layout::via1 $tx $ty
            }
        }
        draw_tracks [dict get $plan $r,sd spans] $level_y $spines spine_y
        dict for {net level} [dict get $plan $r,sd shields] {
            set shield_y [dict create $net [expr {$diff_y - $clear - $level * $pitch}]]
            draw_tracks [dict create $net [dict get $plan $r,sd spans $net]] $shield_y $spines spine_y
        }

        # gate stubs up to their tracks
        set level_y {}
        dict for {net level} $gate_levels {
            dict set level_y $net [expr {$gate_top + $clear + $level * $pitch}]
        }
        foreach terminal [dict get $channels $r,gate] slot_terminal [gate_terminals $row] {
            lassign $terminal tx net
            set ty [dict get $level_y $net]
            ::aquas::layout::stub $tx [lindex $slot_terminal 1] $ty
            ::aquas::layout::via1 $tx $ty
        }
        draw_tracks [dict get $plan $r,gate spans] $level_y $spines spine_y
        dict for {net level} [dict get $plan $r,gate shields] {
            set shield_y [dict create $net [expr {$gate_top + $clear + $level * $pitch}]]
            draw_tracks [dict create $net [dict get $plan $r,gate spans $net]] $shield_y $spines spine_y
        }

        set row_top [expr {$gate_top + $clear + max($gate_count - 1, 0) * $pitch + $clear}]
        if {$polarity eq "p"} {
            dict lappend well rows [list $y $row_top]
        }
        set y $row_top
    }
    set height $y

    # spines
    set spine_rects {}
    set half [expr {[rule spine] / 2}]
    dict for {net xs} $spines {
        if {![dict exists $spine_y $net]} continue
        set ys [dict get $spine_y $net]
        set ys [lsort -integer $ys]
        set y0 [expr {[lindex $ys 0] - [rule spine_end]}]
        set y1 [expr {[lindex $ys end] + [rule spine_end]}]
        if {$y1 - $y0 < [rule spine_min]} {
            set middle [expr {($y0 + $y1) / 2}]
            set y0 [expr {$middle - [rule spine_min] / 2}]
            set y1 [expr {$middle + [rule spine_min] / 2}]
        }
        foreach sx $xs {
            rect m3 [expr {$sx - $half}] $y0 [expr {$sx + $half}] $y1
            dict lappend spine_rects $net [list [expr {$sx - $half}] $y0 [expr {$sx + $half}] $y1]
        }
    }

    # supply bars joining the tap strips at both edges
    set bars {}
    set bar_half [expr {[rule bar] / 2}]
    foreach polarity {n p} net {vss vdd} {
        set strips [dict get $taps $polarity]
        if {![llength $strips]} continue
        set y0 [lindex $strips 0 0]
        set y1 [lindex $strips end 1]
        foreach x [list [expr {-$bar}] $bar] {
            rect m1 [expr {$x - $bar_half}] $y0 [expr {$x + $bar_half}] $y1
        }
        dict set bars $net [list [expr {-$bar - $bar_half}] $y0 [expr {-$bar + $bar_half}] $y1]
    }

    # n-well over the p rows
    if {[dict exists $well rows]} {
        set margin [rule well_margin]
        set y0 [lindex [dict get $well rows] 0 0]
        set y1 [lindex [dict get $well rows] end 1]
        rect nwell [expr {-$edge - $margin}] [expr {$y0 - $margin}] \
            [expr {$edge + $margin}] [expr {$y1 + $margin}]
    }

    # ports, on the left spine of p and common nets and on the right of n nets
    foreach port $ports {
        if {[dict exists $bars $port]} {
            ::aquas::layout::pin $port m1 {*}[dict get $bars $port]
        } elseif {[dict exists $spine_rects $port]} {
            set rects [dict get $spine_rects $port]
            set chosen [lindex $rects 0]
            if {[dict get $sides $port] eq "n"} {
                set chosen [lindex $rects end]
            }
            ::aquas::layout::pin $port m3 {*}$chosen
        } else {
            error "comparator: port $port has no wire to carry its label"
        }
    }
    return [list [expr {2 * $edge}] $height]
}

proc ::aquas::layout::comparator::level_count {levels} {
    set count 0
    foreach level [dict values $levels] {
        set count [expr {max($count, $level + 1)}]
    }
    return $count
}

# Contacts of a placed row, as {x y}: the drain and source contacts
# (terminals, contact_y) or the gate contacts (fingers, gate_y)
proc ::aquas::layout::comparator::row_terminals {row positions height} {
    set result {}
    foreach slot $row {
        dict with slot {
            set sign [expr {$flip ? -1 : 1}]
            foreach offset [dict get $cell $positions] {
                lappend result [list [expr {$x + $sign * $offset}] [expr {$y + [dict get $cell $height]}]]
            }
        }
    }
    return $result
}

proc ::aquas::layout::comparator::sd_terminals {row} {
    return [row_terminals $row terminals contact_y]
}

proc ::aquas::layout::comparator::gate_terminals {row} {
    return [row_terminals $row fingers gate_y]
}

proc ::aquas::layout::comparator::draw_tracks {spans level_y spines spine_var} {
    upvar $spine_var spine_y
    set half [expr {[rule track] / 2}]
    dict for {net span} $spans {
        lassign $span x0 x1
        set ty [dict get $level_y $net]
        rect m2 $x0 [expr {$ty - $half}] $x1 [expr {$ty + $half}]
        if {[dict exists $spines $net]} {
            foreach sx [dict get $spines $net] {
                ::aquas::layout::via2 $sx $ty
            }
            dict lappend spine_y $net $ty
        }
    }
}
