# Bootstrapped sampling switch: four rows of kit transistors beside a bank of MIM capacitors
namespace eval ::aquas::layout::bootstrap_switch {
    namespace import ::aquas::layout::rule ::aquas::layout::rect

    variable device_gap 92

    # Rows from the bottom. A row with its gates down has its sd channel and tap
    # strip above it, so boost and switch share a gate channel, switch and clock
    # the substrate strip, and clock and supply a gate channel. Block sits right
    # of connect, so that its clk gate track starts where the gate track ends.
    variable rows {
        boost  {gates up   tap top channel lower roles {charge connect block}}
        switch {gates down tap vss channel lower roles {switch sample guard}}
        clock  {gates up   tap vss channel upper roles {inverter_n delay_n ground follow discharge}}
        supply {gates down tap vdd channel upper roles {inverter_p delay_p release}}
    }

    # sd tracks of each row, nearest the transistors first
    variable preference {
        boost  {gate feed vdd}
        switch {out in gate bot shunt}
        clock  {clkb clkd pgate bot shunt}
        supply {clkb clkd pgate}
    }

    # sample turns its source to the switch, connect its drain to the right
    variable mirrored {sample connect}

    # A riser climbs over the rows from the drain of one device and lands on any
    # terminal of its net right below it. Lanes run up the right edge, inside
    # out; bot is outermost because its lane runs into the bottom plates.
    variable risers {gate guard clkb inverter_n clkd delay_n}
    variable lanes {shunt vdd clk pgate bot}

    # clk runs out to the left edge in this channel only, and carries its label there
    variable clock_entry upper

    # Rows shifted so that a terminal sits on its riser: connect's drain under
    # guard's, and delay_p's over delay_n's. The second keeps every clkb gate of
    # the supply row right of the clk gates of inverter_n, so that clk can
    # always take the track above clkb in the upper channel.
    variable aligned {connect guard gate delay_p delay_n clkd}

    variable strap 100
    variable strapped {in out}

    # wide-metal gap to the bottom plates
    variable sheet_gap 100

    # boost bank
    variable comb 100
    variable capacitor_gap 160
    variable tooth_gap 100
}

# Kit MIM capacitor and its layer extents
proc ::aquas::layout::bootstrap_switch::capacitor_cell {prefix w l} {
    set gencell sky130_fd_pr__cap_mim_m3_1
    set params [dict merge [sky130::${gencell}_defaults] [dict create w $w l $l nx 1 ny 1]]
    set params [sky130::${gencell}_check $params]
    set generated [magic::gencell_makecell sky130::$gencell {*}$params]
    set name [format "%s_cap_mim_m3_1_w%s_l%s" $prefix [::aquas::layout::tag $w] [::aquas::layout::tag $l]]
    cellname rename $generated $name

    load $name
    return [dict create name $name \
        plate [::aquas::layout::layer_bbox mimcap] \
        contact [::aquas::layout::layer_bbox mimcc] \
        m3 [::aquas::layout::layer_bbox metal3] \
        m4 [::aquas::layout::layer_bbox metal4]]
}

# Cell outline, the n-well of a pMOS
proc ::aquas::layout::bootstrap_switch::extent {name polarity} {
    load $name
    if {$polarity eq "p"} {
        return [::aquas::layout::layer_bbox nwell]
    }
    return [::aquas::layout::layer_bbox ndiff,poly,metal1]
}

# Net of sd terminal j. The switch puts out on its inner diffusions, one fewer
# than in for an even finger count, so that out carries less junction.
proc ::aquas::layout::bootstrap_switch::sd_net {device j} {
    set drain [expr {$j % 2 == 0}]
    if {[dict get $device role] eq "switch"} {
        set drain [expr {!$drain}]
    }
    return [dict get $device [expr {$drain ? "drain" : "source"}]]
}

# Slots side by side from x = 0
proc ::aquas::layout::bootstrap_switch::pack {slots} {
    variable device_gap
    set cursor 0
    set result {}
    foreach slot $slots {
        lassign [dict get $slot cell diff] x0 - x1
        if {[dict get $slot mirror]} {
            dict set slot x [expr {$cursor + $x1}]
        } else {
            dict set slot x [expr {$cursor - $x0}]
        }
        lappend result $slot
        incr cursor [expr {$x1 - $x0 + $device_gap}]
    }
    return $result
}

# Cell coordinates in a placed slot
proc ::aquas::layout::bootstrap_switch::at_x {slot offset} {
    if {[dict get $slot mirror]} {
        return [expr {[dict get $slot x] - $offset}]
    }
    return [expr {[dict get $slot x] + $offset}]
}

proc ::aquas::layout::bootstrap_switch::at_y {slot offset} {
    if {[dict get $slot down]} {
        return [expr {[dict get $slot y] - $offset}]
    }
    return [expr {[dict get $slot y] + $offset}]
}

proc ::aquas::layout::bootstrap_switch::span_x {slot x0 x1} {
    set a [at_x $slot $x0]
    set b [at_x $slot $x1]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

proc ::aquas::layout::bootstrap_switch::span_y {slot y0 y1} {
    set a [at_y $slot $y0]
    set b [at_y $slot $y1]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# Terminals as {x net role contact_y}
proc ::aquas::layout::bootstrap_switch::terminals {slot kind} {
    set device [dict get $slot device]
    set cell [dict get $slot cell]
    set role [dict get $device role]
    set result {}
    if {$kind eq "sd"} {
        foreach tx [dict get $cell terminals] j [lsearch -all [dict get $cell terminals] *] {
            lappend result [list [at_x $slot $tx] [sd_net $device $j] $role [dict get $cell contact_y]]
        }
    } else {
        foreach fx [dict get $cell fingers] {
            lappend result [list [at_x $slot $fx] [dict get $device gate] $role [dict get $cell gate_y]]
        }
    }
    return $result
}

# First sd terminal of a role on a net
proc ::aquas::layout::bootstrap_switch::terminal_x {slots role net} {
    foreach slot $slots {
        foreach terminal [terminals $slot sd] {
            lassign $terminal tx tnet trole
            if {$trole eq $role && $tnet eq $net} {
                return $tx
            }
        }
    }
    error "bootstrap_switch: no $role terminal on $net"
}

proc ::aquas::layout::bootstrap_switch::row_of {role} {
    variable rows
    dict for {row spec} $rows {
        if {$role in [dict get $spec roles]} {
            return $row
        }
    }
    error "bootstrap_switch: no row holds $role"
}

# Interval packing of tracks, each net above those it must clear
proc ::aquas::layout::bootstrap_switch::pack_levels {order spans first {clears {}}} {
    set gap [rule track_gap]
    set taken {}
    set levels {}
    foreach net $order {
        lassign [dict get $spans $net] a0 a1
        set floor $first
        if {[dict exists $clears $net]} {
            foreach other [dict get $clears $net] {
                set floor [expr {max($floor, [dict get $levels $other] + 1)}]
            }
        }
        for {set k $floor} {1} {incr k} {
            set free 1
            if {[dict exists $taken $k]} {
                foreach other [dict get $taken $k] {
                    lassign $other b0 b1
                    if {$a0 < $b1 + $gap && $b0 < $a1 + $gap} {
                        set free 0
                        break
                    }
                }
            }
            if {$free} break
        }
        dict lappend taken $k [list $a0 $a1]
        dict set levels $net $k
    }
    return $levels
}

# Order of the nets that both rows reach. Where a stub coming down lands
# beside a stub of another net coming up, the net from above must take the
# higher track, or the two stubs overlap. Returns the order and, for each
# net, the nets it must clear.
proc ::aquas::layout::bootstrap_switch::stacking {terminals nets} {
    set reach [expr {[rule via1] + [rule m1_gap]}]
    set clears {}
    foreach down $terminals {
        lassign $down dx dnet - - dside
        if {$dside ne "above" || $dnet ni $nets} continue
        foreach up $terminals {
            lassign $up ux unet - - uside
            if {$uside eq "below" && $unet in $nets && $unet ne $dnet && abs($dx - $ux) < $reach} {
                dict set clears $dnet $unet 1
            }
        }
    }

    set order {}
    set remaining [lsort $nets]
    while {[llength $remaining]} {
        set ready ""
        foreach net $remaining {
            set others [expr {[dict exists $clears $net] ? [dict keys [dict get $clears $net]] : {}}]
            if {[llength [lmap other $others {expr {$other in $order ? [continue] : $other}}]] == 0} {
                set ready $net
                break
            }
        }
        if {$ready eq ""} {
            error "bootstrap_switch: gate stubs of [join $remaining {, }] cross in every track order"
        }
        lappend order $ready
        set remaining [lsearch -all -inline -not -exact $remaining $ready]
    }
    return [list $order [dict map {net others} $clears {dict keys $others}]]
}

# Track levels of one channel. A shared gate channel puts the nets from below
# at the bottom, those of both rows next and those from above on top, so that
# stubs coming from the two sides never meet.
proc ::aquas::layout::bootstrap_switch::channel_levels {terminals spans order} {
    set nets [dict keys $spans]
    if {$order ne ""} {
        foreach net $nets {
            if {$net ni $order} {
                error "bootstrap_switch: no track order for $net"
            }
        }
        return [pack_levels [lmap net $order {expr {$net in $nets ? $net : [continue]}}] $spans 0]
    }

    set sides {}
    foreach terminal $terminals {
        dict set sides [lindex $terminal 1] [lindex $terminal 4] 1
    }
    set groups {below {} both {} above {}}
    foreach net [lsort $nets] {
        set from [dict keys [dict get $sides $net]]
        dict lappend groups [expr {[llength $from] == 2 ? "both" : [lindex $from 0]}] $net
    }
    lassign [stacking $terminals [dict get $groups both]] both clears
    dict set groups both $both
    set levels {}
    set first 0
    foreach group {below both above} {
        set packed [pack_levels [dict get $groups $group] $spans $first $clears]
        set levels [dict merge $levels $packed]
        foreach level [dict values $packed] {
            set first [expr {max($first, $level + 1)}]
        }
    }
    return $levels
}

# Level offsets, depth and last width
proc ::aquas::layout::bootstrap_switch::channel_plan {levels widths} {
    set count 0
    foreach level [dict values $levels] {
        set count [expr {max($count, $level + 1)}]
    }
    set level_width [lrepeat $count [rule track]]
    dict for {net level} $levels {
        lset level_width $level [expr {max([lindex $level_width $level], [dict get $widths $net])}]
    }
    set gap [expr {[rule track_pitch] - [rule track]}]
    set offsets {}
    set offset 0
    for {set k 0} {$k < $count} {incr k} {
        if {$k > 0} {
            incr offset [expr {([lindex $level_width $k-1] + [lindex $level_width $k]) / 2 + $gap}]
        }
        lappend offsets $offset
    }
    return [dict create levels $levels offsets $offsets count $count depth $offset \
        last [expr {$count ? [lindex $level_width end] : 0}]]
}

# Tap strip to diffusion across an sd channel
proc ::aquas::layout::bootstrap_switch::sd_depth {plan} {
    if {[dict get $plan count] == 0} {
        return [rule tap_diff]
    }
    set wide [expr {max(0, ([dict get $plan last] - [rule track]) / 2)}]
    return [expr {[rule tap_clear] + $wide + [dict get $plan depth] + [rule track_clear]}]
}

# Track centres from level 0 outwards
proc ::aquas::layout::bootstrap_switch::level_ys {plan origin direction} {
    set offsets [dict get $plan offsets]
    set result {}
    dict for {net level} [dict get $plan levels] {
        dict set result $net [expr {$origin + $direction * [lindex $offsets $level]}]
    }
    return $result
}

# Gates up, diffusions aligned at the bottom
proc ::aquas::layout::bootstrap_switch::place_up {slots diff_y} {
    set result {}
    foreach slot $slots {
        dict set slot y [expr {$diff_y - [lindex [dict get $slot cell diff] 1]}]
        lappend result $slot
    }
    return $result
}

# Gates down from y, diffusions aligned at the top
proc ::aquas::layout::bootstrap_switch::place_down {slots y} {
    set reach 0
    foreach slot $slots {
        set cell [dict get $slot cell]
        set reach [expr {max($reach, [dict get $cell top] - [lindex [dict get $cell diff] 1])}]
    }
    set diff_top [expr {$y + $reach}]
    set result {}
    foreach slot $slots {
        dict set slot y [expr {$diff_top + [lindex [dict get $slot cell diff] 1]}]
        lappend result $slot
    }
    return [list $result $diff_top]
}

# Top of the gate contacts
proc ::aquas::layout::bootstrap_switch::gate_edge {slots} {
    set edge {}
    foreach slot $slots {
        set top [expr {[dict get $slot y] + [dict get $slot cell top]}]
        set edge [expr {$edge eq "" ? $top : max($edge, $top)}]
    }
    return $edge
}

# Metal1 to metal3. The metal2 pad is no taller than a track, so that it keeps
# its spacing to the track next to a tap strip.
proc ::aquas::layout::bootstrap_switch::up_to_m3 {x y} {
    set half [expr {[rule track] / 2}]
    set pad [expr {[rule via1_pad] / 2 + 8}]
    ::aquas::layout::via1 $x $y
    rect m2 [expr {$x - $pad}] [expr {$y - $half}] [expr {$x + $pad}] [expr {$y + $half}]
    ::aquas::layout::via2 $x $y
}

# Vias from the stubs up to one track. In a shared gate channel a gate of the
# row below can land right beside one of the row above on the same net, closer
# than two pads may stand, and how close depends on the lengths. We join such
# landings on one metal1 pad and let Magic cut the vias into it.
proc ::aquas::layout::bootstrap_switch::landing {y xs} {
    set reach [expr {[rule via1] + [rule m1_gap]}]
    set half [expr {[rule via1] / 2}]
    set pad [expr {[rule via1_pad] / 2}]
    set groups {}
    foreach x $xs {
        if {[llength $groups] && $x - [lindex $groups end end] < $reach} {
            lset groups end end+1 $x
        } else {
            lappend groups [list $x]
        }
    }
    foreach group $groups {
        if {[llength $group] == 1} {
            ::aquas::layout::via1 $group $y
            continue
        }
        set x0 [expr {[lindex $group 0] - $half}]
        set x1 [expr {[lindex $group end] + $half}]
        rect m1 $x0 [expr {$y - $pad}] $x1 [expr {$y + $pad}]
        rect via1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    }
}

# Boost capacitors right of the bot lane: bottom plates on one sheet of metal3,
# top plates on a comb of metal4. Each tooth is on the left of its column, away
# from the bottom-plate contact that the kit draws on the right. We run the
# sheet under the spine too, so the spine couples to bot and not to the substrate.
proc ::aquas::layout::bootstrap_switch::bank {capacitor capacitors lane spine_x spine_y left block_top} {
    variable comb
    variable capacitor_gap
    variable tooth_gap
    lassign [dict get $capacitor plate] p0
    lassign [dict get $capacitor contact] c0 d0 - d1
    lassign [dict get $capacitor m3] - n0 m1 n1
    lassign [dict get $capacitor m4] - - r1
    set half [expr {$comb / 2}]
    set count [llength $capacitors]

    # columns for the smallest box
    set first [expr {$lane + [rule spine] / 2 + $tooth_gap + $half}]
    set pitch_x [expr {$r1 - $p0 + 2 * $tooth_gap + $comb}]
    set pitch_y [expr {$n1 - $n0 + $capacitor_gap}]
    set base [expr {$spine_y + $half + $tooth_gap}]
    set best ""
    for {set columns 1} {$columns <= $count} {incr columns} {
        set per_column [expr {($count + $columns - 1) / $columns}]
        set width [expr {$first - $left + $columns * $pitch_x}]
        set height [expr {max($block_top, $base + $per_column * $pitch_y)}]
        set area [expr {double($width) * $height}]
        if {$best eq "" || $area < $best} {
            set best $area
            set stacked $per_column
        }
    }

    set sheet_x1 0
    set sheet_y1 0
    set teeth {}
    foreach instance $capacitors k [lsearch -all $capacitors *] {
        set tooth [expr {$first + $k / $stacked * $pitch_x}]
        set x [expr {$tooth + $half + $tooth_gap - $p0}]
        set y [expr {$base + $k % $stacked * $pitch_y - $n0}]
        box values 0 0 0 0
        getcell [dict get $capacitor name] 0 child 0 0 parent $x $y
        identify [dict get $instance name]

        rect m4 [expr {$tooth - $half}] [expr {$y + $d0}] [expr {$x + $c0 + $half}] [expr {$y + $d1}]
        if {![dict exists $teeth $tooth] || [dict get $teeth $tooth] < $y + $d1} {
            dict set teeth $tooth [expr {$y + $d1}]
        }
        set sheet_x1 [expr {max($sheet_x1, $x + $m1)}]
        set sheet_y1 [expr {max($sheet_y1, $y + $n1)}]
    }
    dict for {tooth y1} $teeth {
        rect m4 [expr {$tooth - $half}] [expr {$spine_y - $half}] [expr {$tooth + $half}] $y1
    }
    set last [lindex [lsort -integer [dict keys $teeth]] end]
    rect m4 $spine_x [expr {$spine_y - $half}] [expr {$last + $half}] [expr {$spine_y + $half}]

    set sheet [list [expr {$lane - [rule spine] / 2}] [expr {$spine_y - $half - $tooth_gap}] $sheet_x1 $sheet_y1]
    rect m3 {*}$sheet
    return $sheet
}

# One band of rows from y up: a tap strip named tap_name, the row `up` placed
# above it with its tracks below its diffusion, the channel over the gates of
# `up`, and the row `down` hung below the channel with its tracks above its
# diffusion. The tap, slots and track levels go into the caller's dicts named
# taps_name, placed_name and track_name; returns the top of the band.
proc ::aquas::layout::bootstrap_switch::band {plan placed_name track_name taps_name y tap_name up channel down} {
    upvar 1 $placed_name placed $track_name track_y $taps_name taps
    set clear [rule track_clear]
    dict set taps $tap_name $y
    set diff_y [expr {$y + [rule tap] + [sd_depth [dict get $plan $up]]}]
    dict set placed $up [place_up [dict get $placed $up] $diff_y]
    dict set track_y $up [level_ys [dict get $plan $up] [expr {$diff_y - $clear}] -1]
    set y [gate_edge [dict get $placed $up]]

    dict set track_y $channel [level_ys [dict get $plan $channel] [expr {$y + $clear}] 1]
    set y [expr {$y + 2 * $clear + [dict get $plan $channel depth]}]
    lassign [place_down [dict get $placed $down] $y] slots diff_y
    dict set placed $down $slots
    dict set track_y $down [level_ys [dict get $plan $down] [expr {$diff_y + $clear}] 1]
    return [expr {$diff_y + [sd_depth [dict get $plan $down]]}]
}

proc ::aquas::layout::bootstrap_switch::draw {sizes top} {
    variable rows
    variable preference
    variable mirrored
    variable risers
    variable lanes
    variable clock_entry
    variable aligned
    variable strap
    variable strapped
    variable sheet_gap
    set ports $::aquas::bootstrap_switch::ports
    set devices [::aquas::bootstrap_switch::devices $sizes]
    set capacitors [::aquas::bootstrap_switch::capacitors $sizes]

    # kit cells, made before the top cell is opened
    set cells {}
    foreach device $devices {
        set cell [::aquas::layout::device $top [dict get $device model] \
            [dict get $device w] [dict get $device l] [dict get $device fingers]]
        dict set cell extent [extent [dict get $cell name] [dict get $cell polarity]]
        dict set cells [dict get $device name] $cell
    }
    set boost [lindex $capacitors 0]
    set capacitor [capacitor_cell $top [dict get $boost w] [dict get $boost l]]
    load $top
    box values 0 0 0 0

    # rows in x, the boost and supply rows shifted onto their risers
    set placed {}
    dict for {row spec} $rows {
        set slots {}
        foreach role [dict get $spec roles] {
            foreach device $devices {
                if {[dict get $device role] ne $role} continue
                lappend slots [dict create device $device cell [dict get $cells [dict get $device name]] \
                    mirror [expr {$role in $mirrored}] down [expr {[dict get $spec gates] eq "down"}]]
            }
        }
        dict set placed $row [pack $slots]
    }
    foreach {role anchor net} $aligned {
        set row [row_of $role]
        set shift [expr {[terminal_x [dict get $placed [row_of $anchor]] $anchor $net] \
            - [terminal_x [dict get $placed $row] $role $net]}]
        dict set placed $row [lmap slot [dict get $placed $row] {dict incr slot x $shift}]
    }

    # block edges in x
    set left 0
    set right 0
    dict for {row slots} $placed {
        foreach slot $slots {
            lassign [dict get $slot cell extent] x0 - x1
            lassign [span_x $slot $x0 $x1] a b
            set left [expr {min($left, $a)}]
            set right [expr {max($right, $b)}]
        }
    }
    set left [expr {$left - [rule spine_margin]}]
    set right [expr {$right + [rule spine_margin]}]

    # risers and lanes
    set climb {}
    foreach {net role} $risers {
        dict set climb $net [terminal_x [dict get $placed [row_of $role]] $role $net]
    }
    set x $right
    set previous ""
    foreach net $lanes {
        if {$net eq "bot"} {
            set x [expr {$previous + [rule spine] + $sheet_gap}]
        }
        dict set climb $net $x
        set previous $x
        incr x [rule spine_pitch]
    }

    # channel terminals; those under a riser get vias on the spot
    set channels {}
    dict for {row spec} $rows {
        set below [expr {[dict get $spec gates] eq "up"}]
        foreach slot [dict get $placed $row] {
            foreach terminal [terminals $slot sd] {
                lassign $terminal tx net
                if {$net eq [dict get $spec tap]} continue
                if {[dict exists $risers $net] && [dict get $climb $net] == $tx} continue
                dict lappend channels $row [concat $terminal [expr {$below ? "above" : "below"}]]
            }
            foreach terminal [terminals $slot gate] {
                dict lappend channels [dict get $spec channel] [concat $terminal [expr {$below ? "below" : "above"}]]
            }
        }
    }

    # track spans, out to risers, lanes and the clk port
    set end [rule track_end]
    set spans {}
    dict for {channel terminals} $channels {
        foreach terminal $terminals {
            lassign $terminal tx net
            set a0 [expr {$tx - $end}]
            set a1 [expr {$tx + $end}]
            if {[dict exists $spans $channel $net]} {
                lassign [dict get $spans $channel $net] b0 b1
                set a0 [expr {min($a0, $b0)}]
                set a1 [expr {max($a1, $b1)}]
            }
            dict set spans $channel $net [list $a0 $a1]
        }
        dict for {net span} [dict get $spans $channel] {
            lassign $span a0 a1
            if {[dict exists $climb $net]} {
                set a0 [expr {min($a0, [dict get $climb $net] - $end)}]
                set a1 [expr {max($a1, [dict get $climb $net] + $end)}]
            }
            if {$net eq "clk" && $channel eq $clock_entry} {
                set a0 $left
            }
            dict set spans $channel $net [list $a0 $a1]
        }
    }

    set seen {}
    dict for {channel nets} $spans {
        foreach net [dict keys $nets] {
            dict lappend seen $net $channel
        }
    }
    dict for {net used} $seen {
        if {[llength $used] > 1 && ![dict exists $climb $net]} {
            error "bootstrap_switch: net $net is in channels $used and has no riser"
        }
    }

    # track levels
    set widths {}
    foreach net [dict keys $seen] {
        dict set widths $net [expr {$net in $strapped ? $strap : [rule track]}]
    }
    set plan {}
    foreach channel {boost lower switch clock upper supply} {
        set terminals {}
        set channel_spans {}
        if {[dict exists $channels $channel]} {
            set terminals [dict get $channels $channel]
            set channel_spans [dict get $spans $channel]
        }
        set order [expr {[dict exists $preference $channel] ? [dict get $preference $channel] : ""}]
        dict set plan $channel [channel_plan [channel_levels $terminals $channel_spans $order] $widths]
    }

    # rows in y from the bottom, in two bands
    set tap [rule tap]
    set track_y {}
    set taps {}
    set y [band $plan placed track_y taps 0 boost boost lower switch]
    set y [band $plan placed track_y taps $y middle clock upper supply]
    dict set taps supply $y

    # transistors
    dict for {row slots} $placed {
        foreach slot $slots {
            set orient [lindex {0 h v 180} [expr {[dict get $slot mirror] + 2 * [dict get $slot down]}]]
            box values 0 0 0 0
            getcell [dict get $slot cell name] $orient child 0 0 parent [dict get $slot x] [dict get $slot y]
            identify [dict get $slot device name]
        }
    }

    # tap strips: top well, substrate, supply well
    set tap_x {}
    foreach {name members} {boost {boost} middle {switch clock} supply {supply}} {
        set x0 ""
        set x1 ""
        foreach row $members {
            foreach slot [dict get $placed $row] {
                lassign [dict get $slot cell diff] d0 - d1
                lassign [span_x $slot $d0 $d1] a b
                set x0 [expr {$x0 eq "" ? $a : min($x0, $a)}]
                set x1 [expr {$x1 eq "" ? $b : max($x1, $b)}]
            }
        }
        set x0 [expr {$name eq "middle" ? $left : $x0 - [rule tap_inset]}]
        set x1 [expr {$x1 + [rule tap_inset]}]
        ::aquas::layout::tap_strip [expr {$name eq "middle" ? "n" : "p"}] $x0 $x1 [dict get $taps $name]
        dict set tap_x $name [list $x0 $x1]
    }

    # stubs to the tracks and tap strips, vias under the risers
    set climb_y {}
    set landings {}
    set pad [expr {[rule via1_pad] / 2 + 8}]
    dict for {row slots} $placed {
        set spec [dict get $rows $row]
        set tap_y [expr {[dict get $taps [expr {$row in {switch clock} ? "middle" : $row}]] + $tap / 2}]
        foreach slot $slots {
            foreach terminal [terminals $slot sd] {
                lassign $terminal tx net - offset
                set from [at_y $slot $offset]
                if {$net eq [dict get $spec tap]} {
                    ::aquas::layout::stub $tx $from $tap_y
                } elseif {[dict exists $risers $net] && [dict get $climb $net] == $tx} {
                    ::aquas::layout::via1 $tx $from
                    foreach layer {m2 m3} {
                        rect $layer [expr {$tx - $pad}] [expr {$from - $pad}] [expr {$tx + $pad}] [expr {$from + $pad}]
                    }
                    ::aquas::layout::via2 $tx $from
                    dict lappend climb_y $net $from
                } else {
                    set ty [dict get $track_y $row $net]
                    ::aquas::layout::stub $tx $from $ty
                    dict lappend landings [list $row $net] $tx
                }
            }
            foreach terminal [terminals $slot gate] {
                lassign $terminal tx net - offset
                set channel [dict get $spec channel]
                set ty [dict get $track_y $channel $net]
                ::aquas::layout::stub $tx [at_y $slot $offset] $ty
                dict lappend landings [list $channel $net] $tx
            }
        }
    }
    dict for {track xs} $landings {
        landing [dict get $track_y {*}$track] [lsort -integer -unique $xs]
    }

    # tracks
    set track_rects {}
    dict for {channel nets} $spans {
        dict for {net span} $nets {
            lassign $span x0 x1
            set ty [dict get $track_y $channel $net]
            set half [expr {[dict get $widths $net] / 2}]
            set track [list $x0 [expr {$ty - $half}] $x1 [expr {$ty + $half}]]
            rect m2 {*}$track
            dict set track_rects $net $channel $track
            if {[dict exists $climb $net]} {
                ::aquas::layout::via2 [dict get $climb $net] $ty
                dict lappend climb_y $net $ty
            }
        }
    }

    # supply strip out to the vdd lane
    set vdd_lane [dict get $climb vdd]
    set supply_y [dict get $taps supply]
    lassign [dict get $tap_x supply] x0
    set vdd_bar [list [expr {min($x0, $left)}] $supply_y [expr {$vdd_lane + [rule spine]}] [expr {$supply_y + $tap}]]
    rect m1 {*}$vdd_bar
    up_to_m3 $vdd_lane [expr {$supply_y + $tap / 2}]
    dict lappend climb_y vdd [expr {$supply_y + $tap / 2}]

    # top strip up to metal4, then the bank
    lassign [dict get $tap_x boost] - x1
    set stack_x [expr {$x1 + [rule tap_inset] + [rule via3_pad] / 2}]
    set stack_y [expr {[dict get $taps boost] + $tap / 2}]
    rect m1 $x1 [dict get $taps boost] [expr {$stack_x + [rule via1_pad] / 2}] [expr {[dict get $taps boost] + $tap}]
    up_to_m3 $stack_x $stack_y
    ::aquas::layout::via3 $stack_x $stack_y
    set sheet [bank $capacitor $capacitors [dict get $climb bot] $stack_x $stack_y $left \
        [expr {$supply_y + $tap}]]
    dict lappend climb_y bot [expr {[lindex $sheet 1] + [rule spine_end]}]

    # risers and lanes
    set half [expr {[rule spine] / 2}]
    dict for {net cx} $climb {
        set ys [lsort -integer [dict get $climb_y $net]]
        rect m3 [expr {$cx - $half}] [expr {[lindex $ys 0] - [rule spine_end]}] \
            [expr {$cx + $half}] [expr {[lindex $ys end] + [rule spine_end]}]
    }

    # n-wells on top and vdd. The well on top is all capacitance to the
    # substrate, so we keep it to the devices and the strip.
    set margin [rule well_margin]
    foreach name {boost supply} {
        lassign [dict get $tap_x $name] x0 x1
        set x0 [expr {$x0 - $margin}]
        set x1 [expr {$x1 + $margin}]
        set y0 [expr {[dict get $taps $name] - $margin}]
        set y1 [expr {[dict get $taps $name] + $tap + $margin}]
        foreach slot [dict get $placed $name] {
            lassign [dict get $slot cell extent] e0 f0 e1 f1
            lassign [span_x $slot $e0 $e1] a b
            lassign [span_y $slot $f0 $f1] c d
            set x0 [expr {min($x0, $a)}]
            set x1 [expr {max($x1, $b)}]
            set y0 [expr {min($y0, $c)}]
            set y1 [expr {max($y1, $d)}]
        }
        rect nwell $x0 $y0 $x1 $y1
    }

    # ports
    foreach port $ports {
        if {$port eq "vss"} {
            lassign [dict get $tap_x middle] x0 x1
            set y0 [dict get $taps middle]
            ::aquas::layout::pin vss m1 $x0 $y0 $x1 [expr {$y0 + $tap}]
        } elseif {$port eq "vdd"} {
            ::aquas::layout::pin vdd m1 {*}$vdd_bar
        } elseif {$port eq "clk"} {
            ::aquas::layout::pin clk m2 {*}[dict get $track_rects clk $clock_entry]
        } elseif {[dict exists $track_rects $port]} {
            ::aquas::layout::pin $port m2 {*}[lindex [dict values [dict get $track_rects $port]] 0]
        } else {
            error "bootstrap_switch: port $port has no track to carry its label"
        }
    }

    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}
