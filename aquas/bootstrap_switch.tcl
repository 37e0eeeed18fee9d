namespace eval ::aquas::bootstrap_switch {
    variable ports {clk in out vdd vss}

    # role {polarity {drain gate source bulk}}
    # clk high tracks. In hold, ground, charge and block put vdd across the
    # boost capacitor (top over bot), and guard and discharge hold the gate
    # at vss. In track, follow pulls pgate to bot, connect joins top to the
    # gate, and sample lifts bot to the input, so the gate rides one charged
    # capacitor above the input. Guard keeps the discharge device below vdd.
    # The wells of charge, connect and block sit on top, so that no junction
    # opens when top rises above vdd. Block, off in track, keeps charge from
    # feeding top when top falls below vdd at the bottom of the input range.
    # Follow waits for clkd, one gate after clkb, so that connect opens only
    # once discharge has let go of the gate.
    variable topology {
        switch     {n {out   gate  in    vss}}
        sample     {n {bot   gate  in    vss}}
        ground     {n {bot   clkb  vss   vss}}
        charge     {p {top   gate  feed  top}}
        block      {p {feed  clk   vdd   top}}
        connect    {p {gate  pgate top   top}}
        release    {p {pgate clk   vdd   vdd}}
        follow     {n {pgate clkd  bot   vss}}
        guard      {n {gate  vdd   shunt vss}}
        discharge  {n {shunt clkb  vss   vss}}
        inverter_n {n {clkb  clk   vss   vss}}
        inverter_p {p {clkb  clk   vdd   vdd}}
        delay_n    {n {clkd  clkb  vss   vss}}
        delay_p    {p {clkd  clkb  vdd   vdd}}
    }

    # boost capacitor: MIM top plate on top, bottom plate on bot
    variable boost_nets {top bot}
    variable boost_model cap_mim_m3_1

    # side limits of one MIM capacitor of the kit's generator, in um
    variable mim_least 2.0
    variable mim_most 30.0
}

# The boost capacitor entry, checked
proc ::aquas::bootstrap_switch::boost {cell} {
    variable boost_model
    variable mim_least
    variable mim_most
    if {![dict exists $cell boost]} {
        error "bootstrap_switch: missing key 'boost'"
    }
    set entry [dict get $cell boost]
    if {[catch {dict size $entry}]} {
        error "bootstrap_switch boost: entry is not a dict"
    }
    foreach key {model w l count} {
        if {![dict exists $entry $key]} {
            error "bootstrap_switch boost: missing key '$key'"
        }
    }
    if {[dict get $entry model] ne $boost_model} {
        error "bootstrap_switch boost: device '[dict get $entry model]' is not $boost_model"
    }
    foreach key {w l} {
        set value [dict get $entry $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "bootstrap_switch boost: $key '$value' is not a positive number"
        }
        if {$value < $mim_least || $value > $mim_most} {
            error "bootstrap_switch boost: $key $value is outside the $mim_least to $mim_most um of one MIM capacitor"
        }
    }
    set count [dict get $entry count]
    if {![string is integer -strict $count] || $count < 1} {
        error "bootstrap_switch boost: count '$count' is not a positive whole number"
    }
    return $entry
}

# Every transistor of the cell, one dict each, in netlist order
proc ::aquas::bootstrap_switch::devices {sizes} {
    variable topology
    if {![dict exists $sizes bootstrap_switch]} {
        error "sizes: no 'bootstrap_switch' cell"
    }
    set cell [dict get $sizes bootstrap_switch]
    if {![dict exists $cell devices]} {
        error "bootstrap_switch: missing key 'devices'"
    }
    set entries [dict get $cell devices]
    foreach role [dict keys $entries] {
        if {![dict exists $topology $role]} {
            error "bootstrap_switch: unknown device '$role'"
        }
    }

    set result {}
    dict for {role position} $topology {
        lassign $position polarity nets
        lassign $nets drain gate source bulk
        if {![dict exists $entries $role]} {
            error "bootstrap_switch: missing device '$role'"
        }
        set entry [::aquas::sizes::device bootstrap_switch $role [dict get $entries $role] $polarity]
        for {set k 1} {$k <= [dict get $entry count]} {incr k} {
            lappend result [dict create name x${role}$k role $role side "" index $k \
                model [dict get $entry model] w [dict get $entry w] l [dict get $entry l] \
                fingers [dict get $entry fingers] \
                drain $drain gate $gate source $source bulk $bulk]
        }
    }
    return $result
}

# The boost capacitors as instances {name top bottom w l}
proc ::aquas::bootstrap_switch::capacitors {sizes} {
    variable boost_nets
    set entry [boost [dict get $sizes bootstrap_switch]]
    set result {}
    for {set k 1} {$k <= [dict get $entry count]} {incr k} {
        lappend result [dict create name xboost$k top [lindex $boost_nets 0] bottom [lindex $boost_nets 1] \
            model [dict get $entry model] w [dict get $entry w] l [dict get $entry l]]
    }
    return $result
}

# Sizing equations
namespace eval ::aquas::bootstrap_switch {
    variable grid 0.01
    variable length 0.35

    # connect is off with the whole supply across it in power-down, and the
    # LVT pMOS leaks 16 times less at 0.5 um than at 0.35 um
    variable connect_length 0.5

    # At the bottom of the input range top sits up to 0.3 V below vdd in
    # track, where charge and block must stay off. At 1 um the LVT pMOS
    # leaks about a hundred times less than at 0.35 um.
    variable charge_length 1

    # Widest finger of the main device, in um. The kit's ngspice setting
    # (ngbehavior hsa) bins a device by its finger width, and fingers of at
    # most this width keep the main device below the bin edge at 3 um, past
    # which the tables between 2 and 5 um read 3 % to 4 % off.
    variable finger_most 2.0

    # boost capacitor over the capacitance of the gate node
    variable ratios {3 4 6 8 12 16}

    # The gate takes part of the tracking half-period to rise, so the main
    # device must settle the array in this share of it. Half of the hold
    # half-period restores the boost capacitor.
    variable track_share 0.9
    variable restore_share 0.5

    # Drain-source voltage at which the on-resistance is read, and the input
    # grid of the on-resistance curve
    variable probe 0.025
    variable curve_points 25

    # Coherent test record of the tracking model: 31 cycles in 64 samples,
    # 0.484 of the sample rate
    variable samples 64
    variable cycles 31

    # turn-off: the gate's fall time may shift the sampling instant by no
    # more than a quarter of the allocation at the fastest input slope
    variable aperture_share 0.25

    # a full-swing step settles to a quarter LSB, and the held value droops
    # by no more than that over the hold half-period
    variable step_limit 0.25
    variable droop_limit 0.25

    # extracted wiring of the boosted island, from sizes/switch_wiring.tcl
    variable wiring {top {} gate {} shunt {}}
}

proc ::aquas::bootstrap_switch::use_wiring {table} {
    variable wiring
    set wiring [::aquas::wiring::switch_node $table]
}

# Up to the drawing grid, written without rounding residue
proc ::aquas::bootstrap_switch::snap {value {least 0}} {
    variable grid
    return [format %.6g [expr {max($least, $grid * ceil($value / $grid - 1e-6))}]]
}

# Conductance a um of a device in deep triode, source at vsb above its bulk
proc ::aquas::bootstrap_switch::conductance {case device length width vgs vsb} {
    variable probe
    set vdd [dict get $case vdd]
    set vgs [expr {min($vgs, $vdd)}]
    return [::aquas::sizer::get $case $device gds_w $length $width -vgs $vgs -vds $probe -vsb [expr {min($vsb, $vdd)}]]
}

# Width at which a device has the given on-resistance, by default driven
# from the rails. The conductance a um depends on the finger width, so the
# width is found again at its own figure until it stays on the grid.
proc ::aquas::bootstrap_switch::width_for {case device length resistance {vgs ""} {vsb 0}} {
    set least [dict get $::aquas::sizes::models $device wmin]
    if {$vgs eq ""} {
        set vgs [dict get $case vdd]
    }
    set width $least
    for {set round 0} {$round < 8} {incr round} {
        set unit [conductance $case $device $length $width $vgs $vsb]
        set next [snap [expr {1.0 / ($unit * $resistance)}] $least]
        if {$next == $width} break
        set width $next
    }
    return $width
}

# On-resistance of a device at an input level
proc ::aquas::bootstrap_switch::resistance {case entry vgs vin} {
    set unit [conductance $case [dict get $entry model] [dict get $entry l] [dict get $entry w] $vgs $vin]
    return [expr {1.0 / ([total_width $entry] * $unit)}]
}

# Charge figures a um of one device from the tables, made once for each
# case, device, length and finger width: the gate charge in triode from
# VGS = 0 against VSB and VGS (rows by VSB), the capacitances at VGS = 0
# against VSB, and the drain junction charge against its reverse bias.
proc ::aquas::bootstrap_switch::charge_table {case device length width} {
    variable charges
    variable probe
    set width $width
    set key [list [dict get $case tables] [dict get $case name] $device $length $width]
    if {[info exists charges($key)]} {
        return $charges($key)
    }
    set vdd [dict get $case vdd]
    set steps 24
    set step [expr {$vdd / double($steps)}]
    set at [list $case $device]
    set rows {}
    set off {}
    for {set i 0} {$i <= $steps} {incr i} {
        set vsb [expr {$i * $step}]
        set row {0.0}
        set total 0.0
        set previous [::aquas::sizer::get {*}$at cgg_w $length $width -vgs 0 -vds $probe -vsb $vsb]
        lappend off [dict create cgg $previous \
            cgd [::aquas::sizer::get {*}$at cgd_w $length $width -vgs 0 -vds $probe -vsb $vsb] \
            cgs [::aquas::sizer::get {*}$at cgs_w $length $width -vgs 0 -vds $probe -vsb $vsb]]
        for {set j 1} {$j <= $steps} {incr j} {
            set here [::aquas::sizer::get {*}$at cgg_w $length $width -vgs [expr {$j * $step}] -vds $probe -vsb $vsb]
            set total [expr {$total + ($previous + $here) / 2 * $step}]
            lappend row $total
            set previous $here
        }
        lappend rows $row
    }

    # the drain's capacitance less its overlap, off, is its junction
    set junction {0.0}
    set total 0.0
    set previous ""
    for {set j 0} {$j <= $steps} {incr j} {
        set vds [expr {max($probe, $j * $step)}]
        set here [expr {[::aquas::sizer::get {*}$at cdd_w $length $width -vgs 0 -vds $vds -vsb 0]
            - [::aquas::sizer::get {*}$at cgd_w $length $width -vgs 0 -vds $vds -vsb 0]}]
        if {$previous ne ""} {
            set total [expr {$total + ($previous + $here) / 2 * $step}]
            lappend junction $total
        }
        set previous $here
    }
    set charges($key) [dict create step $step count $steps rows $rows off $off junction $junction \
        last_junction $previous]
    return $charges($key)
}

# Gate charge a um at a VGS and VSB, bilinear in the charge table
proc ::aquas::bootstrap_switch::gate_charge {table vgs vsb} {
    set step [dict get $table step]
    set last [expr {[dict get $table count] - 1}]
    set x [expr {max(0.0, $vsb / $step)}]
    set y [expr {max(0.0, $vgs / $step)}]
    set i [expr {min($last, int($x))}]
    set j [expr {min($last, int($y))}]
    set fx [expr {$x - $i}]
    set fy [expr {$y - $j}]
    set rows [dict get $table rows]
    set low [expr {[lindex $rows $i $j] + $fy * ([lindex $rows $i $j+1] - [lindex $rows $i $j])}]
    set high [expr {[lindex $rows $i+1 $j] + $fy * ([lindex $rows $i+1 $j+1] - [lindex $rows $i+1 $j])}]
    return [expr {$low + $fx * ($high - $low)}]
}

# A capacitance a um at VGS = 0 (cgg, cgd or cgs) at a VSB
proc ::aquas::bootstrap_switch::off_capacitance {table name vsb} {
    set step [dict get $table step]
    set last [expr {[dict get $table count] - 1}]
    set x [expr {min(double($last + 1), max(0.0, $vsb / $step))}]
    set i [expr {min($last, int($x))}]
    set low [dict get [lindex [dict get $table off] $i] $name]
    set high [dict get [lindex [dict get $table off] $i+1] $name]
    return [expr {$low + ($x - $i) * ($high - $low)}]
}

# Junction charge a um of a drain at a reverse bias. Past the supply the
# last capacitance of the table is carried on.
proc ::aquas::bootstrap_switch::junction_charge {table bias} {
    set step [dict get $table step]
    set count [dict get $table count]
    set junction [dict get $table junction]
    set bias [expr {max(0.0, $bias)}]
    if {$bias >= $count * $step} {
        return [expr {[lindex $junction end] + ($bias - $count * $step) * [dict get $table last_junction]}]
    }
    set i [expr {int($bias / $step)}]
    set low [lindex $junction $i]
    return [expr {$low + ($bias / $step - $i) * ([lindex $junction $i+1] - $low)}]
}

# Table of one device of the switch
proc ::aquas::bootstrap_switch::table_of {case devices role} {
    set entry [dict get $devices $role]
    return [charge_table $case [dict get $entry model] [dict get $entry l] [dict get $entry w]]
}

# Level of a node outside the island in hold and in track
proc ::aquas::bootstrap_switch::levels {vdd vin vg} {
    return [dict create clk [list 0.0 $vdd] clkb [list $vdd 0.0] clkd [list 0.0 $vdd] \
        in [list $vin $vin] out [list [expr {$vdd / 2}] $vin] vdd [list $vdd $vdd] vss {0.0 0.0} \
        bot [list 0.0 $vin] pgate [list $vdd $vin] feed [list $vdd $vg]]
}

# The shunt between guard and discharge follows the gate in track until
# guard, its gate at vdd, is too far below threshold to charge it by one
# thermal voltage within the tracking window
proc ::aquas::bootstrap_switch::shunt_level {case devices loads window} {
    if {![dict exists $devices guard]} {
        return 0.0
    }
    set vdd [dict get $case vdd]
    set entry [dict get $devices guard]
    set capacitance [dict get $loads shunt]
    set thermal [expr {1.380649e-23 * ([dict get $case temp] + 273.15) / 1.602176634e-19}]
    set current [expr {$capacitance * $thermal / $window}]
    set low 0.0
    set high $vdd
    for {set k 0} {$k < 20} {incr k} {
        set level [expr {($low + $high) / 2}]
        set flowing [expr {[total_width $entry] * [::aquas::sizer::get $case nfet_01v8_lvt id_w [dict get $entry l] [dict get $entry w] \
            -vgs [expr {$vdd - $level}] -vds [expr {$vdd - $level}] -vsb $level]}]
        if {$flowing > $current} {
            set low $level
        } else {
            set high $level
        }
    }
    return [expr {($low + $high) / 2}]
}

# What the boost model needs of a design at one case: the tables of the
# devices on the island, the island's wiring, the capacitance on the shunt,
# and the lumped capacitances of the gate and top that the timing uses.
proc ::aquas::bootstrap_switch::loads {case devices} {
    variable wiring
    variable track_share
    set vdd [dict get $case vdd]
    set tables [dict create]
    foreach role {switch sample connect charge block guard discharge} {
        if {[dict exists $devices $role]} {
            dict set tables $role [table_of $case $devices $role]
        }
    }
    set sums [dict create]
    foreach node $::aquas::wiring::island {
        set sum 0.0
        if {[dict exists $wiring $node]} {
            dict for {other farads} [dict get $wiring $node] {
                set sum [expr {$sum + $farads}]
            }
        }
        dict set sums $node $sum
    }

    # junctions at half the supply and the channels at the common mode, for the timing
    set half [expr {$vdd / 2}]
    set shunt [dict get $sums shunt]
    foreach role {guard discharge} {
        if {[dict exists $tables $role]} {
            set shunt [expr {$shunt + [total_width [dict get $devices $role]]
                * [junction_charge [dict get $tables $role] $half] / $half}]
        }
    }
    set gate [dict get $sums gate]
    set top [dict get $sums top]
    if {[dict exists $tables guard]} {
        set gate [expr {$gate + [total_width [dict get $devices guard]]
            * [junction_charge [dict get $tables guard] $half] / $half}]
    }
    if {[dict exists $tables charge]} {
        set top [expr {$top + (3 * [total_width [dict get $devices charge]])
            * [junction_charge [dict get $tables charge] $half] / $half}]
    }
    set channel 0.0
    foreach role {switch sample} {
        if {[dict exists $tables $role]} {
            set channel [expr {$channel + [total_width [dict get $devices $role]]
                * [gate_charge [dict get $tables $role] $vdd $half] / $vdd}]
        }
    }
    set result [dict create devices $devices tables $tables wiring $wiring shunt $shunt \
        gate $gate top $top channel $channel main [total_width [dict get $devices switch]]]
    set window [expr {$track_share / [dict get $case sample_rate] / 2}]
    dict set result shunt_level [shunt_level $case $devices $result $window]
    return $result
}

# Charge that the island's devices take from it between hold and track, at
# a gate Vg, an input vin and a shunt level. The island is top, gate and
# shunt. It is cut from the rails in the hold state with top at vdd and
# the gate and shunt at vss, and keeps its charge, so what its devices take
# is given up by its capacitors. Each device gives the island the opposite
# of the change of the charge on its terminals outside the island.
proc ::aquas::bootstrap_switch::device_charge {case loads vg vin shunt} {
    set vdd [dict get $case vdd]
    set devices [dict get $loads devices]
    set tables [dict get $loads tables]
    set total 0.0

    # main and sample: from off, their drains at vdd/2 and vss, to the
    # channel at vin
    foreach role {switch sample} drain [list [expr {$vdd / 2}] 0.0] {
        if {![dict exists $tables $role]} continue
        set table [dict get $tables $role]
        set per [expr {[gate_charge $table [expr {$vg - $vin}] $vin]
            + [off_capacitance $table cgg $vin] * $vin
            + [off_capacitance $table cgd $vin] * ($drain - $vin)}]
        set total [expr {$total + [total_width [dict get $devices $role]] * $per}]
    }

    # connect: from off, its gate at vdd over the gate node at vss, to on
    # with its gate at vin
    if {[dict exists $tables connect]} {
        set table [dict get $tables connect]
        set per [expr {[gate_charge $table [expr {$vg - $vin}] 0.0] + [off_capacitance $table cgd 0.0] * $vdd}]
        set total [expr {$total + [total_width [dict get $devices connect]] * $per}]
    }

    # charge and block: feed floats once block opens and follows top
    # through charge, so both channels empty onto the island and feed. Only
    # the vdd diffusion of block in the well ends reverse biased.
    if {[dict exists $tables block]} {
        set table [dict get $tables block]
        set total [expr {$total + [total_width [dict get $devices block]] * [junction_charge $table [expr {$vg - $vdd}]]}]
    }

    # guard: from on with both ends at vss to near cut-off with its source
    # at the shunt; its junctions end at the gate and at the shunt
    if {[dict exists $tables guard]} {
        set table [dict get $tables guard]
        set per [expr {[gate_charge $table $vdd 0.0] - [gate_charge $table [expr {$vdd - $shunt}] $shunt]
            + [off_capacitance $table cgd $shunt] * ($vg - $shunt)
            + [junction_charge $table $vg] + [junction_charge $table $shunt]}]
        set total [expr {$total + [total_width [dict get $devices guard]] * $per}]
    }

    # discharge: half its channel stays on the shunt when clkb falls, and
    # its drain ends at the shunt
    if {[dict exists $tables discharge]} {
        set table [dict get $tables discharge]
        set per [expr {0.5 * [gate_charge $table $vdd 0.0] + [off_capacitance $table cgd 0.0] * $shunt
            + [junction_charge $table $shunt]}]
        set total [expr {$total + [total_width [dict get $devices discharge]] * $per}]
    }
    return $total
}

# Charge that the island's wiring and the boost capacitor take from it
# between hold and track
proc ::aquas::bootstrap_switch::wiring_charge {case loads boost vg vin shunt} {
    set vdd [dict get $case vdd]
    set levels [levels $vdd $vin $vg]
    set island [dict create top [list $vdd $vg] gate [list 0.0 $vg] shunt [list 0.0 $shunt]]
    set total [expr {$boost * (($vg - $vin) - $vdd)}]
    dict for {node others} [dict get $loads wiring] {
        lassign [dict get $island $node] hold track
        dict for {other farads} $others {
            lassign [dict get $levels $other] other_hold other_track
            set total [expr {$total + $farads * (($track - $other_track) - ($hold - $other_hold))}]
        }
    }
    return $total
}

# Gate voltage in track at an input: the level at which the island keeps
# the charge it had when it was cut from the rails. The boost capacitor is
# the drawn one at the case's MIM density.
proc ::aquas::bootstrap_switch::boosted {case loads boost vin} {
    variable track_share
    set vdd [dict get $case vdd]
    set shunt [dict get $loads shunt_level]
    set low $vin
    set high [expr {$vin + 2 * $vdd}]
    for {set k 0} {$k < 40} {incr k} {
        set vg [expr {($low + $high) / 2}]
        set taken [expr {[wiring_charge $case $loads $boost $vg $vin $shunt]
            + [device_charge $case $loads $vg $vin $shunt]}]
        if {$taken > 0} {
            set high $vg
        } else {
            set low $vg
        }
    }
    return [expr {($low + $high) / 2 - $vin}]
}

# Turn-off: once clk falls, guard and discharge pull the gate, and with it
# top and the boost capacitor through connect, while sample still holds bot
# at the input. The channel keeps conducting, about linearly less, until the
# gate is a threshold above the input, so the sample is taken on average
# half that fall later, which depends on the input through the threshold.
proc ::aquas::bootstrap_switch::fall_rate {case devices loads boost} {
    set vdd [dict get $case vdd]
    set currents {}
    foreach role {guard discharge} {
        set entry [dict get $devices $role]
        lappend currents [expr {[total_width $entry] * [::aquas::sizer::get $case nfet_01v8_lvt id_w [dict get $entry l] \
            [dict get $entry w] -vgs $vdd -vds [expr {$vdd / 2}] -vsb 0]}]
    }
    lassign $currents guard discharge
    set current [expr {$guard * $discharge / ($guard + $discharge)}]
    set node [expr {[dict get $loads channel] + [dict get $loads gate] + [dict get $loads top] + $boost}]
    return [expr {$current / $node}]
}

# Threshold of the main device at an input, extrapolated from its triode
# conductance 0.1 V below the boosted gate
proc ::aquas::bootstrap_switch::threshold {case main vgs vin} {
    set at [list $case nfet_01v8_lvt [dict get $main l] [dict get $main w]]
    set upper [conductance {*}$at $vgs $vin]
    set lower [conductance {*}$at [expr {$vgs - 0.1}] $vin]
    return [expr {$vgs - $upper * 0.1 / ($upper - $lower)}]
}

# Conductance of the main device over the input range as
# {vin g vgs delay overdrive} points, the delay being the late part of the
# sampling instant
proc ::aquas::bootstrap_switch::curve {case devices boost} {
    variable curve_points
    set vdd [dict get $case vdd]
    set loads [loads $case $devices]
    set rate [fall_rate $case $devices $loads $boost]
    set main [dict get $devices switch]
    set points {}
    for {set k 0} {$k < $curve_points} {incr k} {
        set vin [expr {$vdd * $k / ($curve_points - 1.0)}]
        set vgs [boosted $case $loads $boost $vin]
        set overdrive [expr {$vgs - [threshold $case $main $vgs $vin]}]
        set delay [expr {0.5 * $overdrive / $rate}]
        lappend points [list $vin [expr {1.0 / [resistance $case $main $vgs $vin]}] $vgs $delay $overdrive]
    }
    return $points
}

proc ::aquas::bootstrap_switch::interpolate {points vin {column 1}} {
    set last [expr {[llength $points] - 1}]
    set span [expr {[lindex $points end 0] / double($last)}]
    set k [expr {min($last - 1, max(0, int($vin / $span)))}]
    set fraction [expr {($vin - [lindex $points $k 0]) / $span}]
    set low [lindex $points $k $column]
    return [expr {$low + $fraction * ([lindex $points $k+1 $column] - $low)}]
}

# Held samples of one side: each tracking phase is integrated (RK4) up to
# the sampling instant, from far enough back that its start is forgotten,
# and then for the late part of the instant. The gate rides on the input,
# not on the channel's mean, so a channel that lags the input by dV is
# dV / 2 further on: its conductance, read at the mean, grows by
# dV / (2 Vov), which is held within a factor of 4 either way near cut-off.
# The curve's points are evenly spaced in vin.
proc ::aquas::bootstrap_switch::track {points load vcm amplitude sign frequency period window} {
    variable samples
    set omega [expr {2 * acos(-1) * $frequency}]
    set slowest [expr {$load / min([lindex $points 0 1], [lindex $points end 1])}]
    set fastest [expr {$load / max([lindex $points 0 1], [lindex $points end 1])}]
    set span [expr {min($window, 15 * $slowest)}]
    set steps [expr {max(10, int(ceil($span / $fastest)))}]
    set h [expr {$span / $steps}]
    set last [expr {[llength $points] - 2}]
    set spacing [expr {[lindex $points end 0] / ($last + 1.0)}]
    set g [lmap point $points {expr {[lindex $point 1] / $load}}]
    set overdrive [lmap point $points {lindex $point 4}]
    set swing [expr {$sign * $amplitude}]

    set held {}
    for {set k 0} {$k < $samples} {incr k} {
        set t [expr {$k * $period - $span}]
        set v [expr {$span < $window ? $vcm + $swing * sin($omega * $t) : $vcm}]
        for {set j 0} {$j <= $steps} {incr j} {
            set slopes {}
            set stages [list 0 0 [expr {$h / 2}] 0.5 [expr {$h / 2}] 0.5 $h 1]
            if {$j == $steps} {
                set vin [expr {$vcm + $swing * sin($omega * $t)}]
                set late [interpolate $points $vin 3]
                set stages [list 0 0]
            }
            foreach {dt weight} $stages {
                set vin [expr {$vcm + $swing * sin($omega * ($t + $dt))}]
                set trial [expr {[llength $slopes] ? $v + $h * $weight * [lindex $slopes end] : $v}]
                set x [expr {($vin + $trial) / 2 / $spacing}]
                set i [expr {min($last, max(0, int($x)))}]
                set rate [expr {[lindex $g $i] + ($x - $i) * ([lindex $g $i+1] - [lindex $g $i])}]
                set drive [expr {[lindex $overdrive $i] + ($x - $i) * ([lindex $overdrive $i+1] - [lindex $overdrive $i])}]
                set gain [expr {min(4.0, max(0.25, 1 + ($vin - $trial) / (2 * max($drive, 0.05))))}]
                lappend slopes [expr {($vin - $trial) * $rate * $gain}]
            }
            if {$j == $steps} {
                set v [expr {$v + $late * [lindex $slopes 0]}]
                break
            }
            lassign $slopes k1 k2 k3 k4
            set v [expr {$v + $h / 6 * ($k1 + 2 * $k2 + 2 * $k3 + $k4)}]
            set t [expr {$t + $h}]
        }
        lappend held $v
    }
    return $held
}

# One bin of the DFT of a record, as its amplitude
proc ::aquas::bootstrap_switch::bin {record k} {
    set count [llength $record]
    set re 0.0
    set im 0.0
    set n 0
    foreach value $record {
        set phase [expr {2 * acos(-1) * $k * $n / $count}]
        set re [expr {$re + $value * cos($phase)}]
        set im [expr {$im - $value * sin($phase)}]
        incr n
    }
    return [list [expr {2 * $re / $count}] [expr {2 * $im / $count}]]
}

proc ::aquas::bootstrap_switch::fold {k count} {
    set k [expr {$k % $count}]
    return [expr {$k > $count / 2 ? $count - $k : $k}]
}

# Tracking error of the differential record: what is left after the DC and
# the fundamental, in LSB rms, and the third harmonic in dBc
proc ::aquas::bootstrap_switch::distortion {record cycles lsb} {
    set count [llength $record]
    set mean 0.0
    foreach value $record {
        set mean [expr {$mean + $value / $count}]
    }
    lassign [bin $record $cycles] re im
    set square 0.0
    set n 0
    foreach value $record {
        set phase [expr {2 * acos(-1) * $cycles * $n / $count}]
        set rest [expr {$value - $mean - $re * cos($phase) + $im * sin($phase)}]
        set square [expr {$square + $rest ** 2}]
        incr n
    }
    set fundamental [expr {hypot($re, $im)}]
    lassign [bin $record [fold [expr {3 * $cycles}] $count]] third_re third_im
    set third [expr {hypot($third_re, $third_im)}]
    return [dict create error_lsb [expr {sqrt($square / $count) / $lsb}] \
        hd3_dbc [expr {20 * log10(max($third, 1e-30) / $fundamental)}] amplitude $fundamental]
}

# Tracking error and third harmonic of the coherent sine on both sides
proc ::aquas::bootstrap_switch::tracking {case points spec load} {
    variable samples
    variable cycles
    variable track_share
    set vdd [dict get $case vdd]
    set lsb [expr {2.0 * $vdd / 2 ** [dict get $spec resolution]}]
    set period [expr {1.0 / [dict get $spec sample_rate]}]
    set window [expr {$track_share * $period / 2}]
    set amplitude [expr {[dict get $spec signal amplitude] * $vdd / 2}]
    set frequency [expr {double($cycles) / $samples / $period}]
    set p [track $points $load [expr {$vdd / 2}] $amplitude 1 $frequency $period $window]
    set n [track $points $load [expr {$vdd / 2}] $amplitude -1 $frequency $period $window]
    return [distortion [lmap a $p b $n {expr {$a - $b}}] $cycles $lsb]
}

# Every figure of one case for the sized devices, boost and sampling load
proc ::aquas::bootstrap_switch::evaluate {case devices boost spec load} {
    variable samples
    variable cycles
    variable track_share
    set vdd [dict get $case vdd]
    set bits [dict get $spec resolution]
    set lsb [expr {2.0 * $vdd / 2 ** $bits}]
    set period [expr {1.0 / [dict get $spec sample_rate]}]
    set window [expr {$track_share * $period / 2}]
    set vcm [expr {$vdd / 2}]
    set amplitude [expr {[dict get $spec signal amplitude] * $vdd / 2}]
    set points [curve $case $devices $boost]
    set figures [tracking $case $points $spec $load]

    # A full-swing step settles last near its end, so each side is taken with
    # the resistance at its final level: vdd on one side, vss on the other.
    set slow [expr {$load / [lindex $points end 1]}]
    set fast [expr {$load / [lindex $points 0 1]}]
    set step [expr {$vdd * (exp(-$window / $slow) + exp(-$window / $fast)) / $lsb}]

    # droop over the hold half-period, each side with the sine's whole swing
    # across its off main device, the gate and the lower end at vss
    set main [dict get $devices switch]
    set leak [expr {[total_width $main] * [::aquas::sizer::get $case nfet_01v8_lvt ioff_w [dict get $main l] [dict get $main w] \
        -vgs 0 -vds [expr {2 * $amplitude}] -vsb 0]}]
    set droop [expr {2 * $leak * $period / 2 / $load / $lsb}]

    set resistances [lmap point $points {expr {1.0 / [lindex $point 1]}}]
    set low [expr {$vcm - $amplitude}]
    set high [expr {$vcm + $amplitude}]
    return [dict merge $figures [dict create step_lsb $step droop_lsb $droop \
        r_low [expr {1.0 / [interpolate $points $low]}] r_mid [expr {1.0 / [interpolate $points $vcm]}] \
        r_high [expr {1.0 / [interpolate $points $high]}] r_top [lindex $resistances end] \
        vgs_low [boosted $case [loads $case $devices] $boost $low] \
        vgs_high [boosted $case [loads $case $devices] $boost $high] \
        gate_top [expr {$vdd + [lindex $points end 2]}] tau_top [expr {$slow}]]]
}

proc ::aquas::bootstrap_switch::device {model w l {fingers 1}} {
    return [dict create model $model w $w l $l fingers $fingers count 1]
}

# Main device of a total width, in fingers of at most finger_most
proc ::aquas::bootstrap_switch::main_device {width} {
    variable finger_most
    variable length
    set least [dict get $::aquas::sizes::models nfet_01v8_lvt wmin]
    set fingers [expr {max(1, int(ceil($width / $finger_most - 1e-9)))}]
    return [device nfet_01v8_lvt [snap [expr {$width / $fingers}] $least] $length $fingers]
}

# Devices with every helper at its least width and the digital inverter
proc ::aquas::bootstrap_switch::least {width digital} {
    variable length
    variable connect_length
    variable charge_length
    set least 0.42
    return [dict create \
        switch [main_device $width] \
        sample [device nfet_01v8_lvt $least $length] \
        ground [device nfet_01v8_lvt $least $length] \
        charge [device pfet_01v8_lvt $least $charge_length] \
        block [device pfet_01v8_lvt $least $charge_length] \
        connect [device pfet_01v8_lvt $least $connect_length] \
        release [device pfet_01v8_lvt $least $length] \
        follow [device nfet_01v8_lvt $least $length] \
        guard [device nfet_01v8_lvt $least $length] \
        discharge [device nfet_01v8_lvt $least $length] \
        inverter_n [device nfet_01v8_lvt [dict get $digital wn] [dict get $digital l]] \
        inverter_p [device pfet_01v8_lvt [dict get $digital wp] [dict get $digital l]] \
        delay_n [device nfet_01v8_lvt [dict get $digital wn] [dict get $digital l]] \
        delay_p [device pfet_01v8_lvt [dict get $digital wp] [dict get $digital l]]]
}

proc ::aquas::bootstrap_switch::total_width {entry} {
    return [expr {[dict get $entry w] * [dict get $entry fingers] * [dict get $entry count]}]
}

# Boost capacitance for a ratio over the boosted node's own capacitance
proc ::aquas::bootstrap_switch::boost_for {case devices ratio} {
    set loads [loads $case $devices]
    return [expr {$ratio * ([dict get $loads channel] + [dict get $loads gate] + [dict get $loads top])}]
}

# Residual of a full-swing step in LSB, from the end points of the curve
proc ::aquas::bootstrap_switch::step {case devices boost spec load} {
    variable track_share
    set vdd [dict get $case vdd]
    set lsb [expr {2.0 * $vdd / 2 ** [dict get $spec resolution]}]
    set window [expr {$track_share / [dict get $spec sample_rate] / 2}]
    set loads [loads $case $devices]
    set residual 0.0
    foreach vin [list 0.0 $vdd] {
        set tau [expr {$load * [resistance $case [dict get $devices switch] [boosted $case $loads $boost $vin] $vin]}]
        set residual [expr {$residual + $vdd * exp(-$window / $tau)}]
    }
    return [expr {$residual / $lsb}]
}

# Helper widths from their own charge and discharge times at one case
proc ::aquas::bootstrap_switch::helpers {case devices boost spec} {
    variable length
    variable connect_length
    variable track_share
    variable restore_share
    variable aperture_share
    variable samples
    variable cycles
    set vdd [dict get $case vdd]
    set bits [dict get $spec resolution]
    set period [expr {1.0 / [dict get $spec sample_rate]}]
    set constants [expr {log(2.0 ** ($bits + 1))}]
    set loads [loads $case $devices]
    set node [expr {[dict get $loads channel] + [dict get $loads gate]}]
    set boosted_node [expr {$node + [dict get $loads top]}]

    # turn-on: connect lifts the gate and sample lifts bot within the rest of
    # the tracking half-period
    set rise [expr {(1 - $track_share) * $period / 2 / $constants}]
    set result [dict create]
    dict set result connect [width_for $case pfet_01v8_lvt $connect_length [expr {$rise / $node}]]
    set high [expr {$vdd / 2 * (1 + [dict get $spec signal amplitude])}]
    set vgs [boosted $case $loads $boost $high]
    dict set result sample [width_for $case nfet_01v8_lvt [dict get $devices sample l] \
        [expr {$rise / $boosted_node}] $vgs $high]

    # hold: ground, charge and block in series restore the boost capacitor
    set restore [expr {$restore_share * $period / 2 / $constants / 3 / $boost}]
    dict set result ground [width_for $case nfet_01v8_lvt $length $restore]
    dict set result charge [width_for $case pfet_01v8_lvt $::aquas::bootstrap_switch::charge_length $restore]
    dict set result block [width_for $case pfet_01v8_lvt $::aquas::bootstrap_switch::charge_length $restore]

    # turn-off: guard and discharge in series take the gate down fast enough
    # that the sampling instant moves by little over the sine's swing
    set lsb [expr {2.0 * $vdd / 2 ** $bits}]
    set amplitude [expr {[dict get $spec signal amplitude] * $vdd / 2}]
    set slope [expr {2 * acos(-1) * $cycles / $samples / $period * $amplitude}]
    set allowed [expr {$aperture_share * [dict get $spec budget switch_distortion] * $lsb / $slope}]
    set rate [fall_rate $case $devices $loads $boost]
    set delays {}
    foreach vin [list [expr {$vdd / 2 - $amplitude}] [expr {$vdd / 2}] [expr {$vdd / 2 + $amplitude}]] {
        set vgs [boosted $case $loads $boost $vin]
        lappend delays [expr {0.5 * ($vgs - [threshold $case [dict get $devices switch] $vgs $vin]) / $rate}]
    }
    set spread [expr {max(1e-15, [tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays])}]
    set guard [total_width [dict get $devices guard]]
    set discharge [total_width [dict get $devices discharge]]
    set series [expr {$guard * $discharge / ($guard + $discharge) * $spread / $allowed}]
    dict set result guard [snap [expr {2 * $series}] 0.42]
    dict set result discharge [snap [expr {2 * $series}] 0.42]
    set fall [expr {$vdd * $allowed / ($rate * $spread)}]

    # the inverter drives the gates of ground and discharge within that fall
    set gates 0.0
    foreach role {ground discharge} {
        set width [dict get $result $role]
        set gates [expr {$gates + $width * [::aquas::sizer::get $case nfet_01v8_lvt cgg_w $length $width \
            -vgs $vdd -vds 0.025 -vsb 0]}]
    }
    set digital [dict get $spec digital]
    dict set result inverter_n [expr {max([dict get $digital wn],
        [width_for $case nfet_01v8_lvt [dict get $devices inverter_n l] [expr {$fall / $gates}]])}]
    dict set result inverter_p [expr {max([dict get $digital wp],
        [width_for $case pfet_01v8_lvt [dict get $devices inverter_p l] [expr {$fall / $gates}]])}]
    dict set result fall $fall
    return $result
}

# Least main width whose full-swing step settles at every case
proc ::aquas::bootstrap_switch::settling_width {cases devices ratio spec load limit} {
    set late [list apply {{cases devices ratio spec load limit width} {
        lassign [::aquas::bootstrap_switch::with_width $cases $devices $ratio $width] devices entry boosts
        set worst 0.0
        dict for {name case} $cases {
            set boost [dict get $boosts $name]
            set worst [expr {max($worst, [::aquas::bootstrap_switch::step $case $devices $boost $spec $load])}]
        }
        expr {$worst - $limit}
    }} $cases $devices $ratio $spec $load $limit]
    return [widen $late 0.42]
}

# Least width from `low` up at which a decreasing excess falls to zero or below
proc ::aquas::bootstrap_switch::widen {excess low} {
    variable grid
    if {[{*}$excess $low] <= 0} {
        return $low
    }
    set high [expr {2 * $low}]
    while {[{*}$excess $high] > 0} {
        set low $high
        set high [expr {2 * $high}]
        if {$high > 1000} {
            error "bootstrap_switch: no main device up to 1000 um meets its figures"
        }
    }
    while {$high - $low > $grid} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$excess $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# MIM capacitors for a capacitance: {model w l count}, square, as few as fit
proc ::aquas::bootstrap_switch::capacitor {mim capacitance} {
    variable mim_least
    variable mim_most
    set density [dict get $mim density]
    set dw [dict get $mim dw]
    set largest [expr {$density * ($mim_most + $dw) ** 2}]
    set count [expr {max(1, int(ceil($capacitance / $largest - 1e-9)))}]
    set side [snap [expr {sqrt($capacitance / $count / $density) - $dw}] $mim_least]
    return [dict create model cap_mim_m3_1 w $side l $side count $count]
}

proc ::aquas::bootstrap_switch::capacitance {mim entry} {
    set dw [dict get $mim dw]
    return [expr {[dict get $entry count] * [dict get $mim density]
        * ([dict get $entry w] + $dw) * ([dict get $entry l] + $dw)}]
}

proc ::aquas::bootstrap_switch::area {devices boost} {
    set area [expr {[dict get $boost count] * [dict get $boost w] * [dict get $boost l]}]
    dict for {role entry} $devices {
        set area [expr {$area + [total_width $entry] * [dict get $entry l]}]
    }
    return $area
}

# The boost capacitor that gives at least the required capacitance at every
# case, each at its own MIM density and width bias
proc ::aquas::bootstrap_switch::drawn_boost {cases required} {
    set entry ""
    dict for {name case} $cases {
        set candidate [capacitor [dict get $case mim] [dict get $required $name]]
        if {$entry eq "" || [dict get $candidate count] > [dict get $entry count]
                || ([dict get $candidate count] == [dict get $entry count]
                    && [dict get $candidate w] > [dict get $entry w])} {
            set entry $candidate
        }
    }
    return $entry
}

# Capacitance of the drawn boost capacitor at each case
proc ::aquas::bootstrap_switch::boost_at {cases entry} {
    return [dict map {name case} $cases {capacitance [dict get $case mim] $entry}]
}

# A design with the main device at a width and the boost at its ratio:
# {devices boost-entry {case -> boost capacitance}}
proc ::aquas::bootstrap_switch::with_width {cases devices ratio width} {
    dict set devices switch [main_device $width]
    set required [dict map {name case} $cases {boost_for $case $devices $ratio}]
    set entry [drawn_boost $cases $required]
    return [list $devices $entry [boost_at $cases $entry]]
}

# Largest tracking error of a design over the cases, in LSB rms, and the case
proc ::aquas::bootstrap_switch::worst_error {cases devices boosts spec load} {
    set errors [dict map {name case} $cases {
        dict get [tracking $case [curve $case $devices [dict get $boosts $name]] $spec $load] error_lsb
    }]
    set name [::aquas::greatest $errors]
    return [list [dict get $errors $name] $name]
}

# Sizes of the switch for its allocation, driving `load` farads a side. For
# each boost ratio: the main device that settles a full-swing step, helpers
# from their own times, a wider main device where the sine's tracking error
# is over the allocation, and of those the design of least area.
proc ::aquas::bootstrap_switch::size {spec cases load} {
    variable ratios
    variable step_limit
    variable droop_limit
    set allocation [dict get $spec budget switch_distortion]

    set best ""
    set tried {}
    foreach ratio $ratios {
        set devices [least 0.42 [dict get $spec digital]]
        for {set round 0} {$round < 4} {incr round} {
            set width [settling_width $cases $devices $ratio $spec $load $step_limit]
            lassign [with_width $cases $devices $ratio $width] devices entry boosts
            set widths [dict create]
            dict for {name case} $cases {
                dict for {role value} [helpers $case $devices [dict get $boosts $name] $spec] {
                    if {$role eq "fall"} continue
                    if {![dict exists $widths $role] || $value > [dict get $widths $role]} {
                        dict set widths $role $value
                    }
                }
            }
            set changed 0
            dict for {role value} $widths {
                if {[dict get $devices $role w] != $value} {
                    dict set devices $role w $value
                    set changed 1
                }
            }
            if {!$changed} break
        }

        # the least main width on the grid whose tracking error is within the
        # allocation at every case; the error falls as the width grows
        set bound "step"
        set error [lindex [worst_error $cases $devices $boosts $spec $load] 0]
        if {$error > $allocation} {
            set bound "tracking error"
            set excess [list apply {{cases devices ratio spec load allocation width} {
                lassign [::aquas::bootstrap_switch::with_width $cases $devices $ratio $width] devices entry boosts
                expr {[lindex [::aquas::bootstrap_switch::worst_error $cases $devices $boosts $spec $load] 0] - $allocation}
            }} $cases $devices $ratio $spec $load $allocation]
            if {[catch {widen $excess $width} width]} {
                lappend tried [format "ratio %s: no main device up to 1000 um meets the tracking error" $ratio]
                continue
            }
            lassign [with_width $cases $devices $ratio $width] devices entry boosts
            set error [lindex [worst_error $cases $devices $boosts $spec $load] 0]
        }

        set area [area $devices $entry]
        lappend tried [format "ratio %s: main %.2f um (%s), boost %.1f fF at tt, error %.4f LSB, area %.1f um2" $ratio \
            [total_width [dict get $devices switch]] $bound [expr {1e15 * [capacitance [::aquas::budget::mim sky130] $entry]}] \
            $error $area]
        if {$best eq "" || $area < [dict get $best area]} {
            set best [dict create ratio $ratio devices $devices boost $entry capacitance $boosts area $area bound $bound \
                error $error]
        }
    }
    if {$best eq ""} {
        error "bootstrap_switch: no boost ratio gives a switch within the allocation"
    }

    # leakage over the hold at every case
    set devices [dict get $best devices]
    dict for {name case} $cases {
        set figures [evaluate $case $devices [dict get $best capacitance $name] $spec $load]
        if {[dict get $figures droop_lsb] > $droop_limit} {
            error [format "bootstrap_switch: the held value droops by %.3f LSB at %s, above %s LSB" \
                [dict get $figures droop_lsb] $name $droop_limit]
        }
    }
    dict set best tried $tried
    return $best
}

proc ::aquas::bootstrap_switch::predict {spec cases sized load} {
    set result [dict create]
    set boosts [boost_at $cases [dict get $sized boost]]
    dict for {name case} $cases {
        dict set result $name [evaluate $case [dict get $sized devices] [dict get $boosts $name] $spec $load]
    }
    return $result
}

proc ::aquas::bootstrap_switch::sizes_text {sized predicted load} {
    variable topology
    set devices [dict get $sized devices]
    set lines [list "bootstrap_switch \{" "    devices \{"]
    foreach role [dict keys $topology] {
        lappend lines [format "        %-10s {%s}" $role [dict get $devices $role]]
    }
    lappend lines "    \}" "    boost {[dict get $sized boost]}"
    lappend lines [format "    load_fF %.4g" [expr {1e15 * $load}]]
    lappend lines [format "    boost_fF %.4g" [expr {1e15 * [capacitance [::aquas::budget::mim sky130] [dict get $sized boost]]}]]
    lappend lines "    predicted \{"
    dict for {name figures} $predicted {
        dict with figures {
            lappend lines [format "        %-7s {r_low %.4g r_mid %.4g r_high %.4g r_top %.4g vgs_low %.4g vgs_high %.4g\
                error_lsb %.3g hd3_dbc %.1f step_lsb %.3g droop_lsb %.3g gate_top %.4g}" \
                $name $r_low $r_mid $r_high $r_top $vgs_low $vgs_high $error_lsb $hd3_dbc $step_lsb $droop_lsb $gate_top]
        }
    }
    lappend lines "    \}" "\}" ""
    return [join $lines \n]
}

proc ::aquas::bootstrap_switch::report {sized predicted spec load} {
    variable track_share
    set window [expr {1e9 * $track_share / [dict get $spec sample_rate] / 2}]
    set allocation [dict get $spec budget switch_distortion]
    set lines [list [format "bootstrap_switch: %.4g pF a side, a full-swing step to %s LSB in %.4g ns,\
        tracking error within the %s LSB rms allocation (%s)" \
        [expr {1e12 * $load}] $::aquas::bootstrap_switch::step_limit $window $allocation [dict get $sized bound]] ""]
    lappend lines [format "%-7s %8s %8s %8s %8s %8s %8s %8s %9s %8s %9s %8s" \
        case r_low r_mid r_high r_top vgs_low vgs_high gate_top error_lsb hd3_dBc step_lsb droop_lsb]
    dict for {name figures} $predicted {
        dict with figures {
            lappend lines [format "%-7s %8.1f %8.1f %8.1f %8.1f %8.3f %8.3f %8.3f %9.4f %8.1f %9.4f %8.2e" \
                $name $r_low $r_mid $r_high $r_top $vgs_low $vgs_high $gate_top $error_lsb $hd3_dbc $step_lsb $droop_lsb]
        }
    }
    lappend lines "" "candidates:"
    foreach line [dict get $sized tried] {
        lappend lines "  $line"
    }
    set boost [dict get $sized boost]
    lappend lines "" [format "main %.2f um in %d fingers, boost %.1f fF at tt in %d x %.2f um x %.2f um, area %.1f um2" \
        [total_width [dict get $sized devices switch]] [dict get $sized devices switch fingers] \
        [expr {1e15 * [capacitance [::aquas::budget::mim sky130] $boost]}] [dict get $boost count] [dict get $boost w] [dict get $boost l] \
        [dict get $sized area]]
    return [join $lines \n]
}
