namespace eval ::aquas::comparator {
    variable ports {clk inp inn outp outn vdd vss}

    # role {polarity {side drain gate source bulk} ...}
    # The pair is pMOS, so the lowest common mode of the last bits gives it
    # more gate drive, and every node resets to vss. Side p is the half
    # driven by inp: inp above inn starves mid_p, so lat_n rises, and outp
    # rises at the end of side n's two inverters. Each side's inverters read
    # its own latch node, so that no track crosses to the other half.
    variable topology {
        clock_n    {n {{""  clkb  clk    vss   vss}}}
        clock_p    {p {{""  clkb  clk    vdd   vdd}}}
        tail       {p {{""  tail  clkb   vdd   vdd}}}
        input      {p {{p mid_p  inp    tail  vdd} {n mid_n  inn    tail  vdd}}}
        latch_p    {p {{p lat_p  lat_n  mid_p vdd} {n lat_n  lat_p  mid_n vdd}}}
        latch_n    {n {{p lat_p  lat_n  vss   vss} {n lat_n  lat_p  vss   vss}}}
        reset      {n {{p lat_p  clkb   vss   vss} {n lat_n  clkb   vss   vss}}}
        precharge  {n {{p mid_p  clkb   vss   vss} {n mid_n  clkb   vss   vss}}}
        inverter_n {n {{p outb_p lat_p  vss   vss} {n outb_n lat_n  vss   vss}}}
        inverter_p {p {{p outb_p lat_p  vdd   vdd} {n outb_n lat_n  vdd   vdd}}}
        buffer_n   {n {{p outn   outb_p vss   vss} {n outp   outb_n vss   vss}}}
        buffer_p   {p {{p outn   outb_p vdd   vdd} {n outp   outb_n vdd   vdd}}}
        load       {p {{p vdd    mid_p  vdd   vdd} {n vdd    mid_n  vdd   vdd}}}
    }

    variable boltzmann 1.380649e-23

    # core devices at the shortest allowed length, for the least capacitance
    variable length 0.35

    # input devices per side, placed together on their own side of the tail
    variable input_count 2

    # One load device a side: the added capacitance is a few femtofarads, and
    # split in two each device would sit at the least width, where the
    # capacitance follows the width limit and not the equation. The load is a
    # pMOS gate on the mid node with the rest on vdd, inverted over the whole
    # rise of the node.
    variable load_model pfet_01v8_lvt
    variable load_count 1
    variable load_lengths {0.5 1 2}
    variable load_widest 3.0

    # tail width over the width of one side of the input pair
    variable tail_ratios {0.25 0.35 0.5 0.7 1.0 1.4 2.0}

    # input common mode over the supply
    variable common_mode 0.5

    # The comparator is sized for noise at the worse of these cases and for
    # its decision time at the slowest of these, each at the common mode of
    # the first bits and at the lowest one of the last bits. Cold, the pair
    # is far weaker than at the locked ss.
    variable noise_cases {ss ff_hot}
    variable timing_cases {ss ss_cold}

    # The decision-time model reads 5 % to 23 % below the bench at tt, ss
    # and ff, so the pair is sized for 0.85 of the window. At ss_cold, where
    # the window binds, it reads 15 % to 16 % above it.
    variable decision_guard 0.85
}

# Every transistor of the cell, one dict each, in netlist order.
# The load capacitors are pMOS gate capacitors with drain, source and bulk on vdd.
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

# Narrowest width on the grid, at least the given one, at which a function
# that grows with the width reaches zero. The per-um figures of a device
# change with its width, so each width is tried with its own.
proc ::aquas::comparator::least_width {function least what} {
    set steps [expr {double(round(1.0 / $::aquas::sizer::grid))}]
    set low [expr {int(ceil($least * $steps - 1e-6))}]
    if {[{*}$function [expr {$low / $steps}]] >= 0} {
        return [expr {$low / $steps}]
    }

    # bracket the width, then halve the bracket to one grid step
    set high [expr {2 * $low}]
    while {[{*}$function [expr {$high / $steps}]] < 0} {
        set low $high
        set high [expr {2 * $high}]
        if {$high / $steps > 1000} {
            error "sizer: $what needs more than 1000 um"
        }
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$function [expr {$middle / $steps}]] >= 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {$high / $steps}]
}

# Tail node with both inputs at the common mode and the mid nodes at vss:
# it settles where the tail device, its gate at a drive, carries the
# current of both halves of the pair. The result is the tail's drop below
# vdd. With the drive at vdd (evaluation) the tail is in triode, and with it
# at 0 (reset) the tail only leaks and the node floats down nearly to the
# common mode.
proc ::aquas::comparator::tail_voltage {case devices gate} {
    variable length
    set vdd [dict get $case vdd]
    set drive [pair_drive $case]
    set input [dict get $devices input]
    set tail [dict get $devices tail]
    set side_width [expr {[dict get $input w] * [dict get $input count]}]
    set tail_width [expr {[dict get $tail w] * [dict get $tail count]}]
    set input_width [dict get $input w]
    set tail_finger [dict get $tail w]

    set balance [list apply {{case length vdd drive gate side_width tail_width input_width tail_finger vt} {
        set pair [::aquas::sizer::get $case pfet_01v8_lvt id_w $length $input_width \
            -vgs [expr {$drive - $vt}] -vds [expr {$vdd - $vt}] -vsb $vt]
        set sink [::aquas::comparator::triode $case pfet_01v8_lvt $length $tail_finger $gate $vt]
        expr {2 * $side_width * $pair - $tail_width * $sink}
    }} $case $length $vdd $drive $gate $side_width $tail_width $input_width $tail_finger]
    # in reset the node falls to within tens of mV of the common mode
    set high [expr {$gate > 0 ? $drive - 0.05 : $drive - 0.001}]
    return [::aquas::sizer::solve $balance 1e-6 $high "the tail node at [dict get $case name]"]
}

# Gate drive of the pMOS pair with its source at vdd: the supply less the
# input common mode
proc ::aquas::comparator::pair_drive {case} {
    set vdd [dict get $case vdd]
    return [expr {$vdd - $vdd * [dict get $case common_mode]}]
}

# Start of evaluation: clk high
proc ::aquas::comparator::operating {case devices} {
    variable length
    set vdd [dict get $case vdd]
    set input [dict get $devices input]
    set side_width [expr {[dict get $input w] * [dict get $input count]}]
    set input_width [dict get $input w]
    set vt [tail_voltage $case $devices $vdd]

    set at [list -vgs [expr {[pair_drive $case] - $vt}] -vds [expr {$vdd - $vt}] -vsb $vt]
    set read [list ::aquas::sizer::get $case pfet_01v8_lvt]
    set current [expr {$side_width * [{*}$read id_w $length $input_width {*}$at]}]
    set gm_id [{*}$read gm_id $length $input_width {*}$at]
    return [dict create tail_v $vt current $current gm_id $gm_id \
        gamma [{*}$read gamma $length $input_width {*}$at] \
        input_cdd [expr {$side_width * [{*}$read cdd_w $length $input_width {*}$at]}]]
}

# Current density of a device with its source on a rail. Below the first VDS
# of the tables the device is taken as a resistor, which deep triode is.
proc ::aquas::comparator::triode {case device length width vgs vds} {
    set first [lindex $::aquas::gmid::vds_axis 0]
    if {$vds >= $first} {
        return [::aquas::sizer::get $case $device id_w $length $width -vgs $vgs -vds $vds -vsb 0]
    }
    return [expr {[::aquas::sizer::get $case $device id_w $length $width -vgs $vgs -vds $first -vsb 0] * $vds / $first}]
}

# Rise of a node reset to vss at which a device with its gate on vss carries
# a current: the latch pMOS with its source on the mid node and its bulk at
# vdd (body), or the latch nMOS with its source on vss and its drain on a
# latch node.
proc ::aquas::comparator::drop {case device width current body} {
    variable length
    set vdd [dict get $case vdd]
    set carried [list apply {{case device length vdd body width current v} {
        set vsb [expr {$body ? $vdd - $v : 0}]
        set density [::aquas::sizer::get $case $device id_w $length $width -vgs $v -vds $v -vsb $vsb]
        expr {$width * $density - $current}
    }} $case $device $length $vdd $body $width $current]

    # A device too narrow for the current leaves the node to rise to the rail.
    set low 0.05
    set high [expr {$vdd - 0.025}]
    if {[{*}$carried $high] < 0} {
        return $high
    }
    if {[{*}$carried $low] > 0} {
        return $low
    }
    return [::aquas::sizer::solve $carried $low $high "the turn-on rise of $device at [dict get $case name]"]
}

# Capacitance of one load device with its gate on a node at vss and the
# rest on vdd
proc ::aquas::comparator::load_capacitance {case load} {
    set width [dict get $load w]
    set per_width [::aquas::sizer::get $case [dict get $load model] cgg_w [dict get $load l] $width \
        -vgs [dict get $case vdd] -vds 0.025 -vsb 0]
    return [expr {$width * $per_width}]
}

# Every figure of one case: the integrating node and its noise, the latch
# node, and the decision time for an input step
proc ::aquas::comparator::evaluate {case devices wiring {input ""}} {
    variable boltzmann
    variable length
    set vdd [dict get $case vdd]
    set op [operating $case $devices]
    set current [dict get $op current]

    # integrating node: input drains, latch pMOS sources, precharge drains, loads, wiring
    set width_mid [dict get $devices latch_p w]
    set width_rail [dict get $devices latch_n w]
    set precharge [dict get $devices precharge w]
    set reset [dict get $devices reset w]
    set load [dict get $devices load]
    set near_off [list -vgs 0 -vds 0.025]
    set nmos [list ::aquas::sizer::get $case nfet_01v8_lvt]
    set pmos [list ::aquas::sizer::get $case pfet_01v8_lvt]
    set core [expr {[dict get $op input_cdd]
        + $width_mid * [{*}$pmos cdd_w $length $width_mid {*}$near_off -vsb $vdd]
        + $precharge * [{*}$nmos cdd_w $length $precharge {*}$near_off -vsb 0]
        + [::aquas::wiring::node $wiring mid]}]
    set added [expr {[dict get $load count] * [load_capacitance $case $load]}]
    set node [expr {$core + $added}]

    # latch node: both latch drains, the other side's latch gates, reset,
    # the first inverter's gates, wiring. At vss the nMOS gates are off and
    # the pMOS gates on.
    set on [list -vgs $vdd -vds 0.025 -vsb 0]
    set first_n [dict get $devices inverter_n]
    set first_p [dict get $devices inverter_p]
    set latch [expr {
        $width_mid * ([{*}$pmos cdd_w $length $width_mid {*}$near_off -vsb 0] + [{*}$pmos cgg_w $length $width_mid {*}$on])
        + $width_rail * ([{*}$nmos cdd_w $length $width_rail {*}$near_off -vsb 0] + [{*}$nmos cgg_w $length $width_rail {*}$near_off -vsb 0])
        + $reset * [{*}$nmos cdd_w $length $reset {*}$near_off -vsb 0]
        + [dict get $first_p w] * [{*}$pmos cgg_w [dict get $first_p l] [dict get $first_p w] {*}$on]
        + [dict get $first_n w] * [{*}$nmos cgg_w [dict get $first_n l] [dict get $first_n w] {*}$near_off -vsb 0]
        + [::aquas::wiring::node $wiring lat]}]

    # The mid node rises until the latch pMOS takes over the current of its
    # half, then both nodes rise until the latch nMOS conducts.
    set vth [drop $case pfet_01v8_lvt $width_mid $current 1]
    set vtl [drop $case nfet_01v8_lvt $width_rail [expr {1e-7 * $width_rail / $length}] 0]
    set gm_mid [expr {$current * [id_gm $case pfet_01v8_lvt $width_mid [expr {$current / $width_mid}]]}]
    set gm_rail [expr {$current * [id_gm $case nfet_01v8_lvt $width_rail [expr {$current / $width_rail}]]}]

    set kt [expr {$boltzmann * ([dict get $case temp] + 273.15)}]
    set gamma [dict get $op gamma]
    set gm_id [dict get $op gm_id]
    set phases [phases $node $latch $vth $vtl $current $gm_mid]
    set sigma [sigma $kt $gamma $gm_id $current [dict get $phases window]]
    set halved_phases [phases [expr {$node - $added / 2}] $latch $vth $vtl $current $gm_mid]
    set halved [sigma $kt $gamma $gm_id $current [dict get $halved_phases window]]

    set result [dict create node $node core $core added $added share [expr {$added / $node}] \
        sigma $sigma halved $halved gamma $gamma gm_id $gm_id vth $vth vtl $vtl current $current \
        tail_v [dict get $op tail_v] latch $latch gm_mid $gm_mid gm_rail $gm_rail kt $kt phases $phases \
        chain [chain $case $devices $wiring]]
    if {$input ne ""} {
        dict set result decision [decision $case $result $input]
    }
    return $result
}

# Integration of the two rising phases. The mid node integrates for
# C Vth / I until the latch pMOS conducts. Then the mid and latch nodes rise
# together for (C + Clatch) Vtl / I until the latch nMOS conducts, while the
# input still integrates onto the latch nodes and the pMOS pair regenerates
# with Clatch / gm_mid. Charge that enters later in that phase is amplified
# less, so the phase counts with weight exp(-t / tau). The window is the
# integration time that gives the same noise with a flat weight:
# (integral of the weight)^2 / (integral of its square).
proc ::aquas::comparator::phases {node latch vth vtl current gm_mid} {
    set integrate [expr {$node * $vth / $current}]
    set rise [expr {($node + $latch) * $vtl / $current}]
    set tau [expr {$latch / $gm_mid}]
    set weight [expr {$integrate + $tau * (1 - exp(-$rise / $tau))}]
    set square [expr {$integrate + $tau / 2 * (1 - exp(-2 * $rise / $tau))}]
    return [dict create integrate $integrate rise $rise tau $tau window [expr {$weight ** 2 / $square}]]
}

# Input-referred noise of the pair over an integration window:
# sigma^2 = 4kT gamma / (gm T). With T = C Vth / I it is
# 4kT gamma / ((gm/ID) C Vth).
proc ::aquas::comparator::sigma {kt gamma gm_id current window} {
    return [expr {sqrt(4 * $kt * $gamma / ($gm_id * $current * $window))}]
}

# Decision time for a differential input, from the clock's edge to the
# output at half the supply: the clock inverter, the two rising phases, the
# latch's regeneration from the difference gathered so far to half the
# supply, and the output chain. After regeneration the winning latch node
# rises only as fast as the pair charges it together with its mid node, so
# it slews on to the first inverter's switching level. An inverter whose
# input ramps at S past its switching level, with g = gm_n + gm_p there,
# moves its output by half the supply in sqrt(2 C vdd/2 / (g S)), and the
# output leaves it at sqrt(2 g S vdd/2 / C). The buffer follows that ramp
# the same way, from the moment its input passes its own switching level.
proc ::aquas::comparator::decision {case figures input} {
    set vdd [dict get $case vdd]
    dict with figures {}
    set integrate [dict get $phases integrate]
    set rise [dict get $phases rise]
    set start [expr {$input * $gm_id * ($vth + $vtl)}]
    set regenerate [expr {max(0.0, $latch / ($gm_mid + $gm_rail) * log(($vdd / 2) / $start))}]
    set rate [expr {$current / ($node + $latch)}]
    set slew [expr {max(0.0, [dict get $chain level] - $vdd / 2) / $rate}]
    lassign [follow [dict get $chain gain] $rate [dict get $chain inverted] $vdd] follow ramp
    lassign [follow [dict get $chain buffer_gain] $ramp [dict get $chain output] $vdd] buffer
    set buffer [expr {max(0.0, $buffer - ([dict get $chain buffer_level] - $vdd / 2) / $ramp)}]
    set output [expr {[dict get $chain clock] + $slew + $follow + $buffer}]
    return [dict create time [expr {$integrate + $rise + $regenerate + $output}] \
        integrate $integrate rise $rise regenerate $regenerate output $output]
}

# Time for an inverter to move its output by half the supply while its input
# ramps past its switching level, and the rate of the output then
proc ::aquas::comparator::follow {gain rate capacitance vdd} {
    set time [expr {sqrt(2 * $capacitance * $vdd / 2 / ($gain * $rate))}]
    return [list $time [expr {$gain * $rate * $time / $capacitance}]]
}

# The clock inverter and the output chain of a case: the time of the
# clock's complement as a stage, the charge of its node over the saturation
# current of the inverter's nMOS, and the switching level, gain and output
# capacitance of both inverters of an output
proc ::aquas::comparator::chain {case devices wiring} {
    set vdd [dict get $case vdd]
    set half [expr {$vdd / 2}]
    set read [list apply {{case device quantity vgs vds} {
        ::aquas::sizer::get $case [dict get $device model] $quantity [dict get $device l] [dict get $device w] \
            -vgs $vgs -vds $vds -vsb 0
    }} $case]
    set width [list apply {{device} {expr {[dict get $device w] * [dict get $device count]}}}]
    set first_n [dict get $devices inverter_n]
    set first_p [dict get $devices inverter_p]
    set buffer_n [dict get $devices buffer_n]
    set buffer_p [dict get $devices buffer_p]
    set clock_n [dict get $devices clock_n]
    set clock_p [dict get $devices clock_p]

    # switching level of each inverter, where both its devices carry the
    # same current with the output at half the supply, and its gain there
    set switching [dict create]
    foreach {name device_n device_p} [list first $first_n $first_p buffer $buffer_n $buffer_p] {
        set balance [list apply {{read width device_n device_p vdd half v} {
            expr {[{*}$width $device_n] * [{*}$read $device_n id_w $v $half]
                - [{*}$width $device_p] * [{*}$read $device_p id_w [expr {$vdd - $v}] $half]}
        }} $read $width $device_n $device_p $vdd $half]
        set level [::aquas::sizer::solve $balance 0.05 [expr {$vdd - 0.05}] \
            "the switching level of the $name inverter at [dict get $case name]"]
        set gain 0.0
        foreach device [list $device_n $device_p] vgs [list $level [expr {$vdd - $level}]] {
            set gain [expr {$gain + [{*}$width $device] * [{*}$read $device id_w $vgs $half] * [{*}$read $device gm_id $vgs $half]}]
        }
        dict set switching $name [list $level $gain]
    }
    lassign [dict get $switching first] level gain
    lassign [dict get $switching buffer] buffer_level buffer_gain

    # nodes: the first inverter's output, the output, the clock's complement
    set inverted [expr {[{*}$width $first_n] * [{*}$read $first_n cdd_w 0 $half]
        + [{*}$width $first_p] * [{*}$read $first_p cdd_w 0 $half]
        + [{*}$width $buffer_n] * [{*}$read $buffer_n cgg_w $half $half]
        + [{*}$width $buffer_p] * [{*}$read $buffer_p cgg_w $half $half]
        + [::aquas::wiring::node $wiring outb]}]
    set output [expr {[{*}$width $buffer_n] * [{*}$read $buffer_n cdd_w 0 $half]
        + [{*}$width $buffer_p] * [{*}$read $buffer_p cdd_w 0 $half] + [::aquas::wiring::node $wiring out]}]
    set clock [expr {[{*}$width $clock_n] * [{*}$read $clock_n cdd_w 0 $half]
        + [{*}$width $clock_p] * [{*}$read $clock_p cdd_w 0 $half] + [::aquas::wiring::single $wiring clkb]}]
    foreach role {tail reset precharge} {
        set device [dict get $devices $role]
        set sides [llength [lindex [dict get $::aquas::comparator::topology $role] 1]]
        set clock [expr {$clock + $sides * [{*}$width $device] * [{*}$read $device cgg_w $half $half]}]
    }
    set clock [expr {$clock * $half / ([{*}$width $clock_n] * [{*}$read $clock_n id_w $vdd $half])}]
    return [dict create level $level gain $gain inverted $inverted buffer_level $buffer_level \
        buffer_gain $buffer_gain output $output clock $clock]
}

# gm/ID of a device of a finger width at a current density, at half the
# supply across it
proc ::aquas::comparator::id_gm {case device width density} {
    variable length
    set vdd [dict get $case vdd]
    set carried [list apply {{case device length width vdd density v} {
        expr {[::aquas::sizer::get $case $device id_w $length $width -vgs $v -vds [expr {$vdd / 2}] -vsb 0] - $density}
    }} $case $device $length $width $vdd $density]

    # past either end of the gate range the device is taken at that end
    set vgs [expr {[{*}$carried $vdd] < 0 ? $vdd : [{*}$carried 0.1] > 0 ? 0.1
        : [::aquas::sizer::solve $carried 0.1 $vdd "the gate voltage of $device at [format %.3g $density] A/um"]}]
    return [::aquas::sizer::get $case $device gm_id $length $width -vgs $vgs -vds [expr {$vdd / 2}] -vsb 0]
}

# Node capacitance that gives the target noise with the figures of a case
proc ::aquas::comparator::required {figures target} {
    set excess [list apply {{figures target node} {
        set get [list dict get $figures]
        set window [dict get [::aquas::comparator::phases $node [{*}$get latch] [{*}$get vth] [{*}$get vtl] \
            [{*}$get current] [{*}$get gm_mid]] window]
        expr {[::aquas::comparator::sigma [{*}$get kt] [{*}$get gamma] [{*}$get gm_id] [{*}$get current] $window] - $target}
    }} $figures $target]

    # the latch phase alone can be quiet enough
    if {[{*}$excess 1e-16] <= 0} {
        return 0.0
    }
    return [::aquas::sizer::solve $excess 1e-16 1e-11 "the node capacitance for [format %.3g $target] V rms"]
}

# The noisiest of the sizing cases: the one that needs the most added capacitance
proc ::aquas::comparator::noisiest {needs} {
    return [::aquas::greatest $needs]
}

# Core devices of a candidate: the pair, the tail, and the latch, reset and
# precharge devices at the least width, the clock inverter and the output
# buffers at the digital size, with no load yet. The first inverter of
# each output only drives its buffer, so it is drawn at the least width,
# which keeps the latch node light.
proc ::aquas::comparator::core {side_width ratio digital} {
    variable length
    variable input_count
    variable load_model
    set least [dict get $::aquas::sizes::models pfet_01v8_lvt wmin]
    set device [list apply {{model w l count} {
        dict create model $model w $w l $l fingers 1 count $count
    }}]
    set result [dict create \
        tail [{*}$device pfet_01v8_lvt [::aquas::sizer::snap [expr {$ratio * $side_width}] $least] $length 1] \
        input [{*}$device pfet_01v8_lvt [::aquas::sizer::snap [expr {$side_width / $input_count}] $least] $length $input_count] \
        latch_p [{*}$device pfet_01v8_lvt $least $length 1] \
        latch_n [{*}$device nfet_01v8_lvt $least $length 1] \
        reset [{*}$device nfet_01v8_lvt $least $length 1] \
        precharge [{*}$device nfet_01v8_lvt $least $length 1]]
    foreach stage {clock buffer} {
        dict set result ${stage}_n [{*}$device nfet_01v8_lvt [dict get $digital wn] [dict get $digital l] 1]
        dict set result ${stage}_p [{*}$device pfet_01v8_lvt [dict get $digital wp] [dict get $digital l] 1]
    }
    dict set result inverter_n [{*}$device nfet_01v8_lvt [dict get $::aquas::sizes::models nfet_01v8_lvt wmin] $length 1]
    dict set result inverter_p [{*}$device pfet_01v8_lvt $least $length 1]
    dict set result load [{*}$device $load_model 0.42 1 0]
    return $result
}

# The latch pMOS widened until each mid node hands its current over to it
# while the pair is still in saturation: at every case the rise Vth plus the
# pair's saturation voltage, 2 / (gm/ID), stays below the tail node. A
# narrower latch lets the mid nodes rise into the tail, the pair goes into
# triode, and the difference it has integrated collapses. The latch then
# starts from near a tie at its own trip level.
proc ::aquas::comparator::latched {cases devices} {
    variable length
    set width [dict get $::aquas::sizes::models pfet_01v8_lvt wmin]
    dict for {name case} $cases {
        set vdd [dict get $case vdd]
        set op [operating $case $devices]
        set rise [expr {$vdd - [dict get $op tail_v] - 2.0 / [dict get $op gm_id]}]
        if {$rise < 0.1} {
            error "sizer: the pair at $name leaves no room for the mid node to rise before it leaves saturation"
        }

        # the width that carries the side current at that rise, read at its
        # own finger width
        set needed $width
        for {set k 0} {$k < 4} {incr k} {
            set density [::aquas::sizer::get $case pfet_01v8_lvt id_w $length $needed \
                -vgs $rise -vds $rise -vsb [expr {$vdd - $rise}]]
            set needed [expr {max($width, [dict get $op current] / $density)}]
        }
        set width [expr {max($width, $needed)}]
    }
    dict set devices latch_p w [::aquas::sizer::snap $width]
    return $devices
}

# A case at the lowest input common mode that the array reaches
proc ::aquas::comparator::lowest {case} {
    return [dict replace $case common_mode [dict get $case lowest_mode]]
}

# Decision time for an input on a node of added capacitance, with the
# figures of the case taken afresh where the case is given
proc ::aquas::comparator::timed {case devices wiring added input} {
    set figures [evaluate $case $devices $wiring]
    set node [expr {[dict get $figures core] + max(0.0, $added)}]
    dict set figures node $node
    dict set figures phases [phases $node {*}[lmap key {latch vth vtl current gm_mid} {dict get $figures $key}]]
    return [decision $case $figures $input]
}

# The slowest of the timed cases: the one whose decision takes longest
proc ::aquas::comparator::slowest {times} {
    return [::aquas::greatest [dict map {name time} $times {dict get $time time}]]
}

# A candidate with the node capacitance that the noise asks for: the added
# capacitance is what the noisiest case needs beyond its core, and the
# decision time is taken with the load device that gives it, which can be
# larger, at each timing case, at the common mode of the first bits and at
# the lowest one (NAME_low), where the last decisions of a conversion are
# made. The input is half an LSB of each case's supply.
proc ::aquas::comparator::candidate {cases devices wiring target bits} {
    variable noise_cases
    variable timing_cases
    set needs [dict create]
    set figures [dict create]
    foreach name $noise_cases {
        set bare [evaluate [dict get $cases $name] $devices $wiring]
        dict set figures $name $bare
        dict set needs $name [expr {[required $bare $target] - [dict get $bare core]}]
    }
    set worst [noisiest $needs]
    set added [dict get $needs $worst]
    set load [load_device [dict get $cases $worst] [expr {max($added, 0.0)}]]
    set times [dict create]
    foreach name $timing_cases {
        set case [dict get $cases $name]
        set input [expr {[dict get $case vdd] / 2.0 ** $bits}]
        set drawn [expr {[dict get $load count] * [load_capacitance $case $load]}]
        dict set times $name [timed $case $devices $wiring $drawn $input]
        dict set times ${name}_low [timed [lowest $case] $devices $wiring $drawn $input]
    }
    set slowest [slowest $times]
    return [dict create added $added worst $worst needs $needs decision [dict get $times $slowest] slowest $slowest \
        figures $figures]
}

# Turn the added capacitance a side into load devices: the narrowest width
# on the grid that gives it, at the shortest table length that keeps each
# device within the widest row
proc ::aquas::comparator::load_device {case added} {
    variable load_model
    variable load_count
    variable load_lengths
    variable load_widest
    set least [dict get $::aquas::sizes::models $load_model wmin]
    set each [expr {$added / $load_count}]
    foreach length $load_lengths {
        set shortfall [list apply {{case model length each width} {
            expr {[::aquas::comparator::load_capacitance $case [dict create model $model w $width l $length]] - $each}
        }} $case $load_model $length $each]
        if {[{*}$shortfall $load_widest] >= 0} break
    }
    set width [least_width $shortfall $least "the load device for [format %.3g $added] F"]
    return [dict create model $load_model w $width l $length fingers 1 count $load_count]
}

# Least width of a reset nMOS that restores a node to within 2^-(N+1) of
# the supply from vss in the reset time
proc ::aquas::comparator::reset_width {case capacitance time bits} {
    variable length
    set least [dict get $::aquas::sizes::models nfet_01v8_lvt wmin]
    set first [lindex $::aquas::gmid::vds_axis 0]
    set constants [expr {log(2.0 ** ($bits + 1))}]
    set needed [expr {$constants * $capacitance * $first / $time}]
    set shortfall [list apply {{case length first needed width} {
        set density [::aquas::sizer::get $case nfet_01v8_lvt id_w $length $width \
            -vgs [dict get $case vdd] -vds $first -vsb 0]
        expr {$width * $density - $needed}
    }} $case $length $first $needed]
    return [least_width $shortfall $least "the reset nMOS for [format %.3g $capacitance] F"]
}

# Comparator sizes for the noise target and the decision window: for each
# tail ratio the narrowest pair that decides half an LSB in time at the
# slowest timing case, and of those the one that spends the least energy a
# decision
proc ::aquas::comparator::size {spec cases wiring} {
    variable tail_ratios
    variable input_count
    variable timing_cases
    set grid $::aquas::sizer::grid
    set bits [dict get $spec resolution]
    set target [dict get $spec budget comparator_noise]
    set window [expr {$::aquas::comparator::decision_guard * [dict get $spec timing decision]}]
    set digital [dict get $spec digital]
    set narrowest [expr {$input_count * [dict get $::aquas::sizes::models pfet_01v8_lvt wmin]}]

    set best ""
    set tried {}
    foreach ratio $tail_ratios {
        set late [list apply {{cases wiring target bits window ratio digital width} {
            set devices [::aquas::comparator::latched $cases [::aquas::comparator::core $width $ratio $digital]]
            set result [::aquas::comparator::candidate $cases $devices $wiring $target $bits]
            expr {[dict get $result decision time] - $window}
        }} $cases $wiring $target $bits $window $ratio $digital]

        # bracket the width, then halve the bracket to one grid step
        set low $narrowest
        if {[{*}$late $low] <= 0} {
            set high $low
        } else {
            set high [expr {2 * $low}]
            while {[{*}$late $high] > 0} {
                set low $high
                set high [expr {2 * $high}]
                if {$high > 64} break
            }
            if {$high > 64} {
                lappend tried [format "tail ratio %s: no pair up to 64 um decides in time" $ratio]
                continue
            }
            while {$high - $low > $input_count * $grid} {
                set middle [expr {($low + $high) / 2.0}]
                if {[{*}$late $middle] > 0} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
        }
        set devices [latched $cases [core $high $ratio $digital]]
        set result [candidate $cases $devices $wiring $target $bits]
        if {[dict get $result added] <= 0} {
            lappend tried [format "tail ratio %s: the core alone is quieter than the target" $ratio]
            continue
        }
        dict set devices load [load_device [dict get $cases [dict get $result worst]] [dict get $result added]]
        set typical [evaluate [dict get $cases tt] $devices $wiring]
        set energy [expr {2 * ([dict get $typical node] + [dict get $typical latch]) * [dict get $cases tt vdd] ** 2}]
        lappend tried [format "tail ratio %s: pair %.2f um a side, added %.2f fF, %.1f fJ a decision" \
            $ratio $high [expr {1e15 * [dict get $result added]}] [expr {1e15 * $energy}]]
        if {$best eq "" || $energy < [dict get $best energy]} {
            set best [dict create ratio $ratio devices $devices energy $energy worst [dict get $result worst] \
                slowest [dict get $result slowest]]
        }
    }
    if {$best eq ""} {
        error "sizer: no comparator meets [format %.3g $target] V rms and [format %.3g $window] s:\n[join $tried \n]"
    }

    # reset and precharge restore their nodes in the reset time at every timing case
    set devices [dict get $best devices]
    set reset_time [dict get $spec timing reset]
    foreach {role node} {precharge node reset latch} {
        set widths {}
        foreach name $timing_cases {
            set case [dict get $cases $name]
            set figures [evaluate $case $devices $wiring]
            lappend widths [reset_width $case [dict get $figures $node] $reset_time $bits]
        }
        dict set devices $role w [tcl::mathfunc::max {*}$widths]
    }
    return [dict create devices $devices ratio [dict get $best ratio] worst [dict get $best worst] \
        slowest [dict get $best slowest] tried $tried]
}

# Figures of the sized comparator at every case, for the report and the sizes file
proc ::aquas::comparator::predict {spec cases devices wiring} {
    set bits [dict get $spec resolution]
    set result [dict create]
    dict for {name case} $cases {
        set half [expr {[dict get $case vdd] / 2.0 ** $bits}]
        set figures [evaluate $case $devices $wiring $half]
        set low [lowest $case]
        dict set figures mode_v [expr {[dict get $case vdd] * [dict get $case common_mode]}]
        dict set figures low_mode_v [expr {[dict get $low vdd] * [dict get $low common_mode]}]
        dict set figures low_decision [dict get [evaluate $low $devices $wiring $half] decision]
        dict set result $name $figures
    }
    return $result
}

proc ::aquas::comparator::sizes_text {command devices predicted} {
    set lines [list "# Generated by $command; do not edit." "comparator \{" "    devices \{"]
    dict for {role entry} $devices {
        if {$role eq "load"} continue
        lappend lines [format "        %-10s {%s}" $role $entry]
    }
    lappend lines "    \}" "    load {[dict get $devices load]}"
    lappend lines "    predicted \{"
    dict for {name figures} $predicted {
        dict with figures {
            lappend lines [format "        %-7s {node_fF %.3g added_fF %.3g share %.2f sigma_mV %.3g halved_mV %.3g decision_ns %.3g low_mode_V %.4g low_decision_ns %.3g}" \
                $name [expr {1e15 * $node}] [expr {1e15 * $added}] $share [expr {1e3 * $sigma}] \
                [expr {1e3 * $halved}] [expr {1e9 * [dict get $decision time]}] $low_mode_v \
                [expr {1e9 * [dict get $low_decision time]}]]
        }
    }
    lappend lines "    \}" "\}" ""
    return [join $lines \n]
}

proc ::aquas::comparator::report {sized predicted spec} {
    set window [expr {1e9 * [dict get $spec timing decision]}]
    set lines [list "comparator: sized for [format %.3g [expr {1e3 * [dict get $spec budget comparator_noise]}]] mV rms\
        at [dict get $sized worst], half an LSB decided within [format %.3g [expr {$::aquas::comparator::decision_guard * $window}]] ns\
        ([format %.3g $window] ns less the model's guard) at [dict get $sized slowest], the slowest of\
        [join $::aquas::comparator::timing_cases {, }] at either common mode (_low the lowest)" ""]
    lappend lines [format "%-7s %7s %7s %7s %6s %6s %6s %6s %6s %7s %9s %9s %8s %8s %7s %7s %7s %7s" \
        case node_fF core_fF added_fF share gamma gm/ID vth_V vtl_V id_uA sigma_mV halved_mV latch_fF \
        decide_ns integ rise regen output]
    dict for {name figures} $predicted {
        dict with figures {
            lappend lines [format "%-7s %7.2f %7.2f %7.2f %5.1f%% %6.3f %6.2f %6.3f %6.3f %7.3f %9.4f %9.4f %8.2f %8.2f %7.2f %7.2f %7.2f %7.2f" \
                $name [expr {1e15 * $node}] [expr {1e15 * $core}] [expr {1e15 * $added}] [expr {100 * $share}] \
                $gamma $gm_id $vth $vtl [expr {1e6 * $current}] [expr {1e3 * $sigma}] [expr {1e3 * $halved}] \
                [expr {1e15 * $latch}] [expr {1e9 * [dict get $decision time]}] \
                [expr {1e9 * [dict get $decision integrate]}] [expr {1e9 * [dict get $decision rise]}] \
                [expr {1e9 * [dict get $decision regenerate]}] [expr {1e9 * [dict get $decision output]}]]
        }
    }

    # the first decisions of a conversion are made at the input common mode,
    # the last ones at the lowest
    lappend lines "" [format "%-7s %9s %9s %9s %11s %7s" case mode_V decide_ns low_mode_V low_decide_ns window]
    dict for {name figures} $predicted {
        set time [expr {1e9 * [dict get $figures decision time]}]
        set low [expr {1e9 * [dict get $figures low_decision time]}]
        lappend lines [format "%-7s %9.4f %9.2f %9.4f %11.2f %7s" $name [dict get $figures mode_v] $time \
            [dict get $figures low_mode_v] $low [expr {max($time, $low) <= $window ? "met" : "MISSED"}]]
    }
    lappend lines "" "candidates:"
    foreach line [dict get $sized tried] {
        lappend lines "  $line"
    }
    set area 0.0
    dict for {role entry} [dict get $sized devices] {
        set sides [llength [lindex [dict get $::aquas::comparator::topology $role] 1]]
        set area [expr {$area + $sides * [dict get $entry count] * [dict get $entry w] * [dict get $entry l]}]
    }
    lappend lines "" [format "gate area %.2f um2" $area]
    return [join $lines \n]
}
