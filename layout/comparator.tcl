# StrongARM comparator in mirrored rows of kit transistors, wired through channels
namespace eval ::aquas::layout::comparator {
    namespace import ::aquas::layout::rule ::aquas::layout::rect

    # Rows from the bottom, each as its roles from the outside in. The n rows
    # lie below the p rows, under one n-well. The two latch rows meet at the
    # edge of the well with the latch devices innermost, where the latch nodes
    # cross over them, and the inverters and buffers at their outer ends keep
    # the output nodes away from the mid nodes. Each half of the clock
    # inverter sits on the centre line, at the bottom and at the top.
    variable plan {
        {reset buffer_n clock_n}
        {precharge inverter_n latch_n}
        {buffer_p inverter_p latch_p}
        load
        {input tail}
        clock_p
    }

    # Nets whose spines are placed first, whose tracks run nearest the
    # transistors, and whose spines keep two pitches from those of other nets
    variable critical_nets {mid_p mid_n lat_p lat_n inp inn}

    # Roles whose drain faces the middle: the latch devices, so that the
    # crossing of the latch nodes above them sees their own drains rather
    # than the mid nodes or a rail. Several devices of a role on one side
    # alternate, the outermost facing in, so that their drains meet.
    variable inward_roles {latch_n latch_p}

    # Largest number of load capacitors per side in one row
    variable loads_per_row 2
    variable device_gap 92

    # Between the two innermost devices of a row, wide enough for a crossing
    # above them to sit on the centre line between their gate stubs
    variable centre_gap 120

    # n-well to n diffusion, 0.34 um and a margin
    variable well_clear 80
}

proc ::aquas::layout::comparator::members {groups role side} {
    if {[dict exists $groups $role,$side]} {
        return [dict get $groups $role,$side]
    }
    return {}
}

proc ::aquas::layout::comparator::polarity {device} {
    return [dict get $::aquas::sizes::models [dict get $device model] polarity]
}

# Slot lists, one per row from the bottom, as {device flip} pairs
proc ::aquas::layout::comparator::rows {devices} {
    variable plan
    set groups {}
    foreach device $devices {
        dict lappend groups [dict get $device role],[dict get $device side] $device
    }

    set rows {}
    foreach roles $plan {
        if {$roles eq "load"} {
            lappend rows {*}[load_rows $groups]
        } else {
            lappend rows [mirrored_row $groups $roles]
        }
    }

    # every device once, each row of one polarity, the p rows together
    set placed {}
    set polarities {}
    foreach slots $rows {
        set kinds [lsort -unique [lmap slot $slots {polarity [lindex $slot 0]}]]
        if {[llength $kinds] != 1} {
            error "comparator: a row holds [join $kinds { and }] devices"
        }
        append polarities $kinds
        foreach slot $slots {
            lappend placed [dict get [lindex $slot 0] name]
        }
    }
    set names [lmap device $devices {dict get $device name}]
    if {[lsort $placed] ne [lsort $names]} {
        error "comparator: the rows hold [lsort $placed], not [lsort $names]"
    }
    if {[regexp {p+n+p} $polarities]} {
        error "comparator: an n row lies between p rows (rows $polarities)"
    }
    return $rows
}

# Load capacitors, the p side from the left and the n side mirrored
proc ::aquas::layout::comparator::load_rows {groups} {
    variable loads_per_row
    set load_p [members $groups load p]
    set load_n [members $groups load n]
    set rows {}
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
    return $rows
}

# The p side of each role from the left, the n side mirrored on the right,
# and the single devices in the middle
proc ::aquas::layout::comparator::mirrored_row {groups roles} {
    variable inward_roles
    set left {}
    set middle {}
    set right {}
    foreach role $roles {
        set inward [expr {$role in $inward_roles || [llength [members $groups $role p]] > 1}]
        foreach device [members $groups $role p] {
            lappend left [list $device $inward]
            set inward [expr {!$inward}]
        }
        foreach device [members $groups $role {}] {
            lappend middle [list $device 0]
        }
        set inward [expr {$role in $inward_roles || [llength [members $groups $role n]] > 1}]
        foreach device [members $groups $role n] {
            set right [linsert $right 0 [list $device [expr {!$inward}]]]
            set inward [expr {!$inward}]
        }
    }
    return [concat $left $middle $right]
}

# A single device on the centre line is drawn with twice its fingers at half
# the width, with its drain between them, so that both halves of the cell
# see the same terminals; one that would fall under the least width keeps its
# fingers. The kit draws a finger about its centre line on the 5 nm grid, so
# the half width is taken to 10 nm, and the pair may be up to 10 nm wider or
# narrower than the sized device.
proc ::aquas::layout::comparator::centred {device} {
    set half [expr {round([dict get $device w] * 50) / 100.0}]
    set least [dict get $::aquas::sizes::models [dict get $device model] wmin]
    if {[dict get $device side] ne "" || [dict get $device fingers] % 2 == 0 || $half < $least} {
        return $device
    }
    dict set device w $half
    dict set device fingers [expr {2 * [dict get $device fingers]}]
    set drain [dict get $device source]
    dict set device source [dict get $device drain]
    dict set device drain $drain
    return $device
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

# Tracks of one channel, as a dict: pieces {net level x0 x1}, jogs {net x
# level}, lines {net drop far level}, the common nets split at the middle,
# and the count of levels. The tracks of a mirrored pair that do not meet
# share a level. A pair that crosses the centre line is twisted nearest the
# transistors: on each half the net of that half runs on the outer of two
# levels, and in the middle one net, the climber, steps down a metal3 jog to
# the inner level while its mirror, the passer, drops to a metal1 line that
# passes under it. No crossing is a mirror image of itself, so the climber
# alternates from one crossing of the pair to the next, and the two crossings
# together are one.
proc ::aquas::layout::comparator::route {terminals spines mirror sides flips_var} {
    variable critical_nets
    upvar $flips_var flips
    set end [rule track_end]
    set gap [rule track_gap]
    set overlap {{a b gap} {
        expr {[lindex $a 0] < [lindex $b 1] + $gap && [lindex $b 0] < [lindex $a 1] + $gap}
    }}

    # points of each net: its terminals and its spines
    set points {}
    foreach terminal $terminals {
        lassign $terminal x net
        if {$net ni {vdd vss}} {
            dict lappend points $net $x
        }
    }
    set spans {}
    dict for {net xs} $points {
        if {[dict exists $spines $net]} {
            lappend xs {*}[dict get $spines $net]
            dict set points $net $xs
        }
        dict set spans $net [list [expr {[tcl::mathfunc::min {*}$xs] - $end}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $end}]]
    }

    # the critical nets first, the common nets last
    set order [lsort -command [list apply {{critical sides a b} {
        set rank [lmap net [list $a $b] {
            expr {$net in $critical ? 0 : [dict get $sides $net] eq "" ? 2 : 1}
        }]
        if {[lindex $rank 0] != [lindex $rank 1]} {
            return [expr {[lindex $rank 0] - [lindex $rank 1]}]
        }
        return [string compare $a $b]
    }} $critical_nets $sides] [dict keys $spans]]
    set groups {}
    set twisted {}
    foreach net $order {
        set other [dict get $mirror $net]
        if {[dict get $sides $net] eq "n" && [dict exists $spans $other]} continue
        if {[dict get $sides $net] ne "p" || ![dict exists $spans $other]} {
            lappend groups [list [list $net [dict get $spans $net]]]
        } elseif {![apply $overlap [dict get $spans $net] [dict get $spans $other] $gap]} {
            lappend groups [list [list $net [dict get $spans $net]] [list $other [dict get $spans $other]]]
        } elseif {[tcl::mathfunc::max {*}[dict get $points $net]] > 0} {
            lappend twisted $net
        } else {
            error "comparator: the tracks of $net and $other meet at the centre line"
        }
    }

    # A common net with a spine on each half and no terminal in the middle
    # runs to each spine apart.
    set split {}
    set middle [middle]
    set groups [lmap group $groups {
        lassign [lindex $group 0] net
        set xs [dict get $points $net]
        if {[llength $group] > 1 || ![dict exists $spines $net]
                || [llength [dict get $spines $net]] != 2
                || [llength [lmap x $xs {expr {abs($x) < $middle ? $x : [continue]}}]]} {
            set group
        } else {
            lappend split $net
            set left [tcl::mathfunc::max {*}[lmap x $xs {expr {$x < 0 ? $x : [continue]}}]]
            set right [tcl::mathfunc::min {*}[lmap x $xs {expr {$x > 0 ? $x : [continue]}}]]
            lassign [dict get $spans $net] x0 x1
            list [list $net [list $x0 [expr {$left + $end}]]] [list $net [list [expr {$right - $end}] $x1]]
        }
    }]

    # twisted pairs
    set pieces {}
    set jogs {}
    set lines {}
    set level 0
    foreach net $twisted {
        set other [dict get $mirror $net]

        # worked out with the climber on the left, then mirrored back
        if {[dict exists $flips $net]} {
            dict unset flips $net
            set climber $other
            set sign -1
        } else {
            dict set flips $net 1
            set climber $net
            set sign 1
        }
        set passer [dict get $mirror $climber]
        set seen [lmap terminal $terminals {
            list [expr {$sign * [lindex $terminal 0]}] [lindex $terminal 1]
        }]
        set climbing [lmap x [dict get $points $climber] {expr {$sign * $x}}]
        set passing [lmap x [dict get $points $passer] {expr {$sign * $x}}]
        set blocked [lmap x [concat {*}[dict values $spines]] {expr {$sign * $x}}]
        lassign [crossing $passer $climbing $passing $seen $blocked] jog drop

        set climber_left [lmap x $climbing {expr {$x < 0 ? $x : [continue]}}]
        set climber_right [lmap x $climbing {expr {$x > 0 ? $x : [continue]}}]
        set passer_left [lmap x $passing {expr {$x < 0 ? $x : [continue]}}]
        set passer_right [lmap x $passing {expr {$x > 0 ? $x : [continue]}}]
        set outer [expr {$level + 1}]
        set far [tcl::mathfunc::min {*}$passer_left]
        foreach piece [list \
            [list $climber $outer [tcl::mathfunc::min {*}$climber_left] $jog] \
            [list $climber $level $jog [tcl::mathfunc::max {*}$climber_right]] \
            [list $passer $outer $drop [tcl::mathfunc::max {*}$passer_right]]] {
            lassign $piece piece_net piece_level x0 x1
            set x0 [expr {$sign * $x0}]
            set x1 [expr {$sign * $x1}]
            lappend pieces [list $piece_net $piece_level \
                [expr {min($x0, $x1) - $end}] [expr {max($x0, $x1) + $end}]]
        }
        lappend jogs [list $climber [expr {$sign * $jog}] $level]
        lappend lines [list $passer [expr {$sign * $drop}] [expr {$sign * $far}] $level]
        incr level 2
    }

    # packed pairs above the crossings
    set count $level
    set first $level
    set taken {}
    foreach group $groups {
        for {set k $first} {1} {incr k} {
            set free 1
            foreach track $group {
                foreach span [expr {[dict exists $taken $k] ? [dict get $taken $k] : {}}] {
                    if {[apply $overlap [lindex $track 1] $span $gap]} {
                        set free 0
                    }
                }
            }
            if {$free} break
        }
        foreach track $group {
            lassign $track net span
            dict lappend taken $k $span
            lappend pieces [list $net $k {*}$span]
        }
        set count [expr {max($count, $k + 1)}]
    }
    return [dict create pieces $pieces jogs $jogs lines $lines split $split count $count]
}

# Half width of the middle of the cell, kept free of spines for the jogs of
# the crossings
proc ::aquas::layout::comparator::middle {} {
    return [expr {[rule track_end] + [rule track_gap] / 2 + [rule spine_pitch]}]
}

# Crossing of a twisted pair, worked out with the climber on the left: the x
# of the climber's metal3 jog from its outer level to its inner one, and the
# x where the passer drops from its outer track to a metal1 line on the inner
# level, which runs under the climber to the passer's terminals on the left.
# The jog and the drop are a track gap apart and as near the centre as the
# stubs of the other nets, which the line must clear, and the spines allow.
proc ::aquas::layout::comparator::crossing {passer climbing passing terminals spines} {
    set step [expr {2 * [rule track_end] + [rule track_gap]}]
    set clearance [expr {[rule via1] + [rule m1_gap]}]
    set far [tcl::mathfunc::min {*}[lmap x $passing {expr {$x < 0 ? $x : [continue]}}]]
    set low [expr {[tcl::mathfunc::max {*}[lmap x $climbing {expr {$x < 0 ? $x : [continue]}}]] + $step}]
    set high [tcl::mathfunc::min {*}[lmap x $passing {expr {$x > 0 ? $x : [continue]}}]]
    set best ""
    for {set drop $low} {$drop <= $high} {incr drop} {
        set jog [expr {$drop - $step}]
        set free 1
        foreach terminal $terminals {
            lassign $terminal tx net
            if {$net ne $passer && $tx > $far - $clearance && $tx < $drop + $clearance} {
                set free 0
                break
            }
        }
        foreach spine $spines {
            if {abs($spine - $jog) < [rule spine_pitch]} {
                set free 0
            }
        }
        if {$free && ($best eq "" || abs($drop + $jog) < abs($best + $best - $step))} {
            set best $drop
        }
    }
    if {$best eq ""} {
        error "comparator: no room for $passer to pass under its mirror"
    }
    return [list [expr {$best - $step}] $best]
}

proc ::aquas::layout::comparator::draw {sizes top} {
    variable device_gap
    variable centre_gap
    variable well_clear
    variable critical_nets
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
    set devices [lmap device $devices {centred $device}]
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
        set count [llength $slots]
        set gaps [lrepeat [expr {$count - 1}] $device_gap]
        if {$count % 2 == 0 && $count > 0} {
            lset gaps [expr {$count / 2 - 1}] $centre_gap
        }
        set total [tcl::mathop::+ 0 {*}$gaps]
        foreach slot $slots {
            lassign [dict get $cells [dict get [lindex $slot 0] name] diff] x0 - x1
            incr total [expr {$x1 - $x0}]
        }
        set cursor [expr {-$total / 2}]
        set row {}
        foreach slot $slots gap [concat $gaps 0] {
            lassign $slot device flip
            set cell [dict get $cells [dict get $device name]]
            lassign [dict get $cell diff] x0 - x1
            if {$flip} {
                set origin [expr {$cursor + $x1}]
            } else {
                set origin [expr {$cursor - $x0}]
            }
            lappend row [dict create device $device cell $cell flip $flip x $origin]
            incr cursor [expr {$x1 - $x0 + $gap}]
        }
        set half_width [expr {max($half_width, $total / 2 + $total % 2)}]
        lappend placed $row
    }

    # each row its own mirror image
    foreach row $placed {
        foreach slot $row twin [lreverse $row] {
            set a [dict get $slot device]
            set b [dict get $twin device]
            set halves [dict get $a side][dict get $b side]
            if {[dict get $slot x] != -[dict get $twin x] || [dict get $a role] ne [dict get $b role]
                    || [dict get $a index] != [dict get $b index] || $halves ni {pn np ""}
                    || ($halves ne "" && [dict get $slot flip] == [dict get $twin flip])} {
                error "comparator: [dict get $a name] and [dict get $b name] are not mirror images"
            }
        }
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

    # the critical nets first, then by use
    set ranks {}
    foreach net $left {
        set rank [lsearch $critical_nets $net]
        if {$rank < 0} {
            set rank [llength $critical_nets]
        }
        dict set ranks $net $rank
    }
    set left [lsort -command [list apply {{ranks uses a b} {
        set order [expr {[dict get $ranks $a] - [dict get $ranks $b]}]
        if {$order == 0} {
            set order [expr {[dict get $uses $b] - [dict get $uses $a]}]
        }
        if {$order == 0} {
            return [string compare $a $b]
        }
        return $order
    }} $ranks $uses] $left]

    # reach of each net on the left half in every channel, and the channels
    # it spans, counted from the bottom
    set reaches {}
    set ranges {}
    dict for {key terminals} $channels {
        lassign [split $key ,] r kind
        if {$kind eq "power"} continue
        set index [expr {2 * $r + ($kind eq "gate")}]
        set xs {}
        foreach terminal $terminals {
            lassign $terminal x net
            if {$x <= 0} {
                dict lappend xs $net $x
            }
            if {![dict exists $ranges $net]} {
                dict set ranges $net [list $index $index]
            }
            lassign [dict get $ranges $net] low high
            dict set ranges $net [list [expr {min($low, $index)}] [expr {max($high, $index)}]]
        }
        dict for {net list} $xs {
            dict lappend reaches $net [list [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]]
        }
    }

    # Each spine where it lengthens its tracks least and, of such places, the
    # one nearest the median of its reaches; outside the middle of the cell,
    # and clear of the spines and mirrors already placed over the same
    # channels
    set pitch [rule spine_pitch]
    set middle [middle]
    set limit [expr {$half_width + [rule spine_margin] + [llength $left] * $pitch}]
    set spines {}
    set taken {}
    foreach net $left {
        lassign [dict get $ranges $net] low high
        set critical [expr {$net in $critical_nets}]
        set centres [lsort -real [lmap reach [dict get $reaches $net] {
            expr {([lindex $reach 0] + [lindex $reach 1]) / 2.0}
        }]]
        set median [lindex $centres [expr {[llength $centres] / 2}]]
        set best ""
        for {set x [expr {-$middle}]} {$x >= -$limit} {incr x -2} {
            set free 1
            foreach spine $taken {
                lassign $spine other other_low other_high other_critical
                set apart [expr {$critical == $other_critical ? $pitch : 2 * $pitch}]
                if {abs($x - $other) < $apart && $low <= $other_high + 1 && $other_low <= $high + 1} {
                    set free 0
                    break
                }
            }
            if {!$free} continue
            set cost 0
            foreach reach [dict get $reaches $net] {
                lassign $reach x0 x1
                incr cost [expr {max(0, $x0 - $x, $x - $x1)}]
            }
            set lean [expr {abs($x - $median)}]
            if {$best eq "" || $cost < $best_cost || ($cost == $best_cost && $lean < $best_lean)} {
                set best $x
                set best_cost $cost
                set best_lean $lean
            }
        }
        if {$best eq ""} {
            error "comparator: no room for the spine of $net"
        }
        lappend taken [list $best $low $high $critical] [list [expr {-$best}] $low $high $critical]
        dict lappend spines $net $best
        dict lappend spines [dict get $mirror $net] [expr {-$best}]
    }
    set outer [expr {$half_width + [rule spine_margin]}]
    foreach x [concat {*}[dict values $spines]] {
        set outer [expr {max($outer, abs($x))}]
    }
    set bar [expr {$outer + [rule spine] / 2 + [rule bar_gap] + [rule bar] / 2}]
    set edge [expr {$bar + [rule bar] / 2}]

    # tracks of each channel
    set plan {}
    set flips {}
    foreach key [dict keys $channels *,sd] {
        set r [lindex [split $key ,] 0]
        foreach kind {sd gate} {
            dict set plan $r,$kind [route [dict get $channels $r,$kind] $spines $mirror $sides flips]
        }
    }
    foreach net [dict keys $flips] {
        error "comparator: $net crosses to the other half an odd number of times"
    }

    # the two spines of a common net joined somewhere
    foreach net [dict keys $spines] {
        set whole 0
        dict for {key route} $plan {
            if {$net ni [dict get $route split]
                    && [lsearch -index 0 [dict get $route pieces] $net] >= 0} {
                set whole 1
            }
        }
        if {!$whole && [llength [dict get $spines $net]] == 2} {
            error "comparator: no track joins the two spines of $net"
        }
    }

    # rows from the bottom: tap strip, sd channel, transistors, gate channel
    set pitch [rule track_pitch]
    set clear [rule track_clear]
    set tap [rule tap]
    set y 0
    set floor ""
    set well {}
    set taps {n {} p {}}
    set spine_y {}
    foreach row $placed r [lsearch -all $placed *] {
        set polarity [dict get [lindex $row 0] cell polarity]
        set sd_count [dict get $plan $r,sd count]
        set gate_count [dict get $plan $r,gate count]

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
        set base [expr {$diff_y - $clear}]
        set step [expr {-$pitch}]
        foreach terminal [dict get $channels $r,sd] slot_terminal [sd_terminals $row] {
            lassign $terminal tx net
            set top [lindex $slot_terminal 1]
            if {$net in {vdd vss}} {
                ::aquas::layout::stub $tx [expr {$y + $tap / 2}] $top
            } else {
                lassign [level_at [dict get $plan $r,sd] $net $tx] level via
                set ty [expr {$base + $step * $level}]
                ::aquas::layout::stub $tx $ty $top
                if {$via} {
                    ::aquas::layout::via1 $tx $ty
                }
            }
        }
        draw_tracks [dict get $plan $r,sd] $base $step $spines spine_y

        # gate stubs up to their tracks
        set base [expr {$gate_top + $clear}]
        set step $pitch
        foreach terminal [dict get $channels $r,gate] slot_terminal [gate_terminals $row] {
            lassign $terminal tx net
            lassign [level_at [dict get $plan $r,gate] $net $tx] level via
            set ty [expr {$base + $step * $level}]
            ::aquas::layout::stub $tx [lindex $slot_terminal 1] $ty
            if {$via} {
                ::aquas::layout::via1 $tx $ty
            }
        }
        draw_tracks [dict get $plan $r,gate] $base $step $spines spine_y

        # The well reaches down over the gate channel of the n row below it, so
        # that the crossings over both latch rows lie over the well.
        set row_top [expr {$gate_top + $clear + max($gate_count - 1, 0) * $pitch + $clear}]
        if {$polarity eq "n"} {
            set floor [expr {$well_clear + [tcl::mathfunc::max {*}[lmap slot $row {
                expr {[dict get $slot y] + [lindex [dict get $slot cell diff] 3]}
            }]]}]
        } else {
            if {![llength $well]} {
                set bottom [expr {$y - [rule well_margin]}]
                if {$floor ne ""} {
                    set bottom [expr {min($bottom, $floor)}]
                }
                set well [list $bottom $bottom]
            }
            lset well 1 [expr {$row_top + [rule well_margin]}]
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
            set centre [expr {($y0 + $y1) / 2}]
            set y0 [expr {$centre - [rule spine_min] / 2}]
            set y1 [expr {$centre + [rule spine_min] / 2}]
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
    if {[llength $well]} {
        set margin [rule well_margin]
        rect nwell [expr {-$edge - $margin}] [lindex $well 0] [expr {$edge + $margin}] [lindex $well 1]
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

# Level of the track of a net that reaches x, and whether it is a metal2
# track, which its stub meets through a via, or a metal1 line
proc ::aquas::layout::comparator::level_at {route net x} {
    foreach piece [dict get $route pieces] {
        lassign $piece piece_net level x0 x1
        if {$piece_net eq $net && $x0 <= $x && $x <= $x1} {
            return [list $level 1]
        }
    }
    foreach line [dict get $route lines] {
        lassign $line line_net drop far level
        if {$line_net eq $net && min($drop, $far) <= $x && $x <= max($drop, $far)} {
            return [list $level 0]
        }
    }
    error "comparator: no track of $net reaches $x"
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

# Track pieces of one channel at base + level * step, with vias to the
# spines they reach, and the jogs and lines of its crossings
proc ::aquas::layout::comparator::draw_tracks {route base step spines spine_var} {
    upvar $spine_var spine_y
    set half [expr {[rule track] / 2}]
    foreach piece [dict get $route pieces] {
        lassign $piece net level x0 x1
        set ty [expr {$base + $level * $step}]
        rect m2 $x0 [expr {$ty - $half}] $x1 [expr {$ty + $half}]
        if {![dict exists $spines $net]} continue
        foreach sx [dict get $spines $net] {
            if {$x0 < $sx && $sx < $x1} {
                ::aquas::layout::via2 $sx $ty
                dict lappend spine_y $net $ty
            }
        }
    }

    set wide [expr {[rule spine] / 2}]
    foreach jog [dict get $route jogs] {
        lassign $jog net x level
        set y0 [expr {$base + $level * $step}]
        set y1 [expr {$y0 + $step}]
        rect m3 [expr {$x - $wide}] [expr {min($y0, $y1) - $wide}] \
            [expr {$x + $wide}] [expr {max($y0, $y1) + $wide}]
        ::aquas::layout::via2 $x $y0
        ::aquas::layout::via2 $x $y1
    }

    set half [expr {[rule m1_stub] / 2}]
    foreach line [dict get $route lines] {
        lassign $line net drop far level
        set y [expr {$base + $level * $step}]
        rect m1 [expr {min($drop, $far) - $half}] [expr {$y - $half}] \
            [expr {max($drop, $far) + $half}] [expr {$y + $half}]
        ::aquas::layout::stub $drop $y [expr {$y + $step}]
        ::aquas::layout::via1 $drop [expr {$y + $step}]
    }
}
