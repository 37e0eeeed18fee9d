namespace eval ::aquas::comparator {
    variable ports {clk inp inn outp outn vdd vss}

    # role {polarity {side drain gate source bulk} ...}
    # Side p is the half driven by inp: inp above inn pulls lat_p low and outp high.
    variable topology {
        tail       {n {{""  tail  clk   vss   vss}}}
        input      {n {{p mid_p inp   tail  vss} {n mid_n inn   tail  vss}}}
        latch_n    {n {{p lat_p lat_n mid_p vss} {n lat_n lat_p mid_n vss}}}
        latch_p    {p {{p lat_p lat_n vdd   vdd} {n lat_n lat_p vdd   vdd}}}
        reset      {p {{p lat_p clk   vdd   vdd} {n lat_n clk   vdd   vdd}}}
        precharge  {p {{p mid_p clk   vdd   vdd} {n mid_n clk   vdd   vdd}}}
        inverter_n {n {{p outp  lat_p vss   vss} {n outn  lat_n vss   vss}}}
        inverter_p {p {{p outp  lat_p vdd   vdd} {n outn  lat_n vdd   vdd}}}
        load       {n {{p vss   mid_p vss   vss} {n vss   mid_n vss   vss}}}
    }

    variable boltzmann 1.380649e-23

    # core devices at the shortest allowed length, for the least capacitance
    variable length 0.35

    # input devices per side, for the common-centroid pair
    variable input_count 2

    # One load device a side: the added capacitance is a few femtofarads, and
    # split in two each device would sit at the least width, where the
    # capacitance follows the width limit and not the equation.
    variable load_count 1
    variable load_lengths {0.5 1 2}
    variable load_widest 3.0

    # tail width over the width of one side of the input pair
    variable tail_ratios {0.25 0.35 0.5 0.7 1.0 1.4 2.0}

    # input common mode over the supply
    variable common_mode 0.5

    # The comparator is sized for noise at the worse of these cases and for
    # its decision time at the slow corner.
    variable noise_cases {ss ff_hot}
    variable timing_case ss

    # The decision-time model read within 8 % of the bench either way at mid
    # supply, and 11 % below it at the lowest common mode at ss (13.5 ns
    # against 15.2 ns half an LSB from the threshold), so the pair is sized
    # for 0.85 of the window.
    variable decision_guard 0.85
}

# Every transistor of the cell, one dict each, in netlist order.
# The load capacitors are nMOS gate capacitors with drain, source and bulk on vss.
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

# Tail node with both inputs at the common mode and the mid nodes at vdd:
# it settles where the tail device, its gate at a voltage, carries the
# current of both halves of the pair. With the gate at vdd (evaluation) the
# tail is in triode, and with it at 0 (reset) the tail only leaks and the
# node floats up nearly to the common mode.
proc ::aquas::comparator::tail_voltage {case devices gate} {
    variable length
    set vdd [dict get $case vdd]
    set vcm [expr {$vdd * [dict get $case common_mode]}]
    set input [dict get $devices input]
    set tail [dict get $devices tail]
    set side_width [expr {[dict get $input w] * [dict get $input count]}]
    set tail_width [expr {[dict get $tail w] * [dict get $tail count]}]
    set input_width [dict get $input w]
    set tail_finger [dict get $tail w]

    set balance [list apply {{case length vdd vcm gate side_width tail_width input_width tail_finger vt} {
        set pair [::aquas::sizer::get $case nfet_01v8_lvt id_w $length $input_width \
            -vgs [expr {$vcm - $vt}] -vds [expr {$vdd - $vt}] -vsb $vt]
        set sink [::aquas::comparator::triode $case nfet_01v8_lvt $length $tail_finger $gate $vt]
        expr {2 * $side_width * $pair - $tail_width * $sink}
    }} $case $length $vdd $vcm $gate $side_width $tail_width $input_width $tail_finger]
    # in reset the node rises to within tens of mV of the common mode
    set high [expr {$gate > 0 ? $vcm - 0.05 : $vcm - 0.001}]
    return [::aquas::sizer::solve $balance 0.001 $high "the tail node at [dict get $case name]"]
}

# Start of evaluation: clk high
proc ::aquas::comparator::operating {case devices} {
    variable length
    set vdd [dict get $case vdd]
    set vcm [expr {$vdd * [dict get $case common_mode]}]
    set input [dict get $devices input]
    set side_width [expr {[dict get $input w] * [dict get $input count]}]
    set input_width [dict get $input w]
    set vt [tail_voltage $case $devices $vdd]

    set at [list -vgs [expr {$vcm - $vt}] -vds [expr {$vdd - $vt}] -vsb $vt]
    set read [list ::aquas::sizer::get $case nfet_01v8_lvt]
    set current [expr {$side_width * [{*}$read id_w $length $input_width {*}$at]}]
    set gm_id [{*}$read gm_id $length $input_width {*}$at]
    return [dict create tail_v $vt current $current gm_id $gm_id \
        gamma [{*}$read gamma $length $input_width {*}$at] \
        input_cdd [expr {$side_width * [{*}$read cdd_w $length $input_width {*}$at]}]]
}

# Current density of a device with its source on vss. Below the first VDS of
# the tables the device is taken as a resistor, which deep triode is.
proc ::aquas::comparator::triode {case device length width vgs vds} {
    set first [lindex $::aquas::gmid::vds_axis 0]
    if {$vds >= $first} {
        return [::aquas::sizer::get $case $device id_w $length $width -vgs $vgs -vds $vds -vsb 0]
    }
    return [expr {[::aquas::sizer::get $case $device id_w $length $width -vgs $vgs -vds $first -vsb 0] * $vds / $first}]
}

# Drop of a precharged node at which a device with its gate at vdd and its
# bulk on a rail carries a current: the latch nMOS with its source on the mid
# node, or the latch pMOS with its source at vdd and its drain on a latch node.
proc ::aquas::comparator::drop {case device width current} {
    variable length
    set vdd [dict get $case vdd]
    set body [expr {$device eq "nfet_01v8_lvt"}]
    set carried [list apply {{case device length vdd body width current v} {
        set vsb [expr {$body ? $vdd - $v : 0}]
        set density [::aquas::sizer::get $case $device id_w $length $width -vgs $v -vds $v -vsb $vsb]
        expr {$width * $density - $current}
    }} $case $device $length $vdd $body $width $current]

    # A device too narrow for the current leaves the node to fall to the rail.
    set low 0.05
    set high [expr {$vdd - 0.025}]
    if {[{*}$carried $high] < 0} {
        return $high
    }
    if {[{*}$carried $low] > 0} {
        return $low
    }
    return [::aquas::sizer::solve $carried $low $high "the turn-on drop of $device at [dict get $case name]"]
}

# Capacitance of one load device with its gate at vdd and the rest on vss
proc ::aquas::comparator::load_capacitance {case load} {
    set width [dict get $load w]
    set per_width [::aquas::sizer::get $case nfet_01v8_lvt cgg_w [dict get $load l] $width -vgs [dict get $case vdd] -vds 0.025 -vsb 0]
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

    # integrating node: input drains, latch nMOS sources, precharge drains, loads, wiring
    set width_n [dict get $devices latch_n w]
    set width_p [dict get $devices latch_p w]
    set precharge [dict get $devices precharge w]
    set reset [dict get $devices reset w]
    set load [dict get $devices load]
    set near_off [list -vgs 0 -vds 0.025]
    set nmos [list ::aquas::sizer::get $case nfet_01v8_lvt]
    set pmos [list ::aquas::sizer::get $case pfet_01v8_lvt]
    set core [expr {[dict get $op input_cdd]
        + $width_n * [{*}$nmos cdd_w $length $width_n {*}$near_off -vsb $vdd]
        + $precharge * [{*}$pmos cdd_w $length $precharge {*}$near_off -vsb 0]
        + [::aquas::wiring::node $wiring mid]}]
    set added [expr {[dict get $load count] * [load_capacitance $case $load]}]
    set node [expr {$core + $added}]

    # latch node: both latch drains, the other side's latch gates, reset, inverter gates, wiring
    set digital [dict get $case digital]
    set on [list -vgs $vdd -vds 0.025 -vsb 0]
    set latch [expr {
        $width_n * ([{*}$nmos cdd_w $length $width_n {*}$near_off -vsb 0] + [{*}$nmos cgg_w $length $width_n {*}$on])
        + $width_p * ([{*}$pmos cdd_w $length $width_p {*}$near_off -vsb 0] + [{*}$pmos cgg_w $length $width_p -vgs 0 -vds 0.025 -vsb 0])
        + $reset * [{*}$pmos cdd_w $length $reset {*}$near_off -vsb 0]
        + [dict get $digital wn] * [{*}$nmos cgg_w [dict get $digital l] [dict get $digital wn] {*}$on]
        + [dict get $digital wp] * [{*}$pmos cgg_w [dict get $digital l] [dict get $digital wp] -vgs 0 -vds 0.025 -vsb 0]
        + [::aquas::wiring::node $wiring lat]}]

    # The mid node falls until the latch nMOS takes over the current of its
    # half, then both nodes fall until the latch pMOS conducts.
    set vth [drop $case nfet_01v8_lvt $width_n $current]
    set vtp [drop $case pfet_01v8_lvt $width_p [expr {1e-7 * $width_p / $length}]]
    set gm_n [expr {$current * [id_gm $case nfet_01v8_lvt $width_n [expr {$current / $width_n}]]}]
    set gm_p [expr {$current * [id_gm $case pfet_01v8_lvt $width_p [expr {$current / $width_p}]]}]

    set kt [expr {$boltzmann * ([dict get $case temp] + 273.15)}]
    set gamma [dict get $op gamma]
    set gm_id [dict get $op gm_id]
    set phases [phases $node $latch $vth $vtp $current $gm_n]
    set sigma [sigma $kt $gamma $gm_id $current [dict get $phases window]]
    set halved_phases [phases [expr {$node - $added / 2}] $latch $vth $vtp $current $gm_n]
    set halved [sigma $kt $gamma $gm_id $current [dict get $halved_phases window]]

    set result [dict create node $node core $core added $added share [expr {$added / $node}] \
        sigma $sigma halved $halved gamma $gamma gm_id $gm_id vth $vth vtp $vtp current $current \
        tail_v [dict get $op tail_v] latch $latch gm_n $gm_n gm_p $gm_p kt $kt phases $phases]
    if {$input ne ""} {
        dict set result decision [decision $case $result $input]
    }
    return $result
}

# Integration of the two falling phases. The mid node integrates for
# C Vth / I until the latch nMOS conducts. Then the mid and latch nodes fall
# together for (C + Clatch) Vtp / I until the latch pMOS conducts, while the
# input still integrates onto the latch nodes and the nMOS pair regenerates
# with Clatch / gm_n. Charge that enters later in that phase is amplified
# less, so the phase counts with weight exp(-t / tau). The window is the
# integration time that gives the same noise with a flat weight:
# (integral of the weight)^2 / (integral of its square).
proc ::aquas::comparator::phases {node latch vth vtp current gm_n} {
    set integrate [expr {$node * $vth / $current}]
    set fall [expr {($node + $latch) * $vtp / $current}]
    set tau [expr {$latch / $gm_n}]
    set weight [expr {$integrate + $tau * (1 - exp(-$fall / $tau))}]
    set square [expr {$integrate + $tau / 2 * (1 - exp(-2 * $fall / $tau))}]
    return [dict create integrate $integrate fall $fall tau $tau window [expr {$weight ** 2 / $square}]]
}

# Input-referred noise of the pair over an integration window:
# sigma^2 = 4kT gamma / (gm T). With T = C Vth / I it is
# 4kT gamma / ((gm/ID) C Vth).
proc ::aquas::comparator::sigma {kt gamma gm_id current window} {
    return [expr {sqrt(4 * $kt * $gamma / ($gm_id * $current * $window))}]
}

# Decision time for a differential input: the two falling phases, then the
# latch regenerates from the difference gathered so far to half the supply.
proc ::aquas::comparator::decision {case figures input} {
    set vdd [dict get $case vdd]
    dict with figures {}
    set integrate [dict get $phases integrate]
    set fall [dict get $phases fall]
    set start [expr {$input * $gm_id * ($vth + $vtp)}]
    set regenerate [expr {max(0.0, $latch / ($gm_n + $gm_p) * log(($vdd / 2) / $start))}]
    return [dict create time [expr {$integrate + $fall + $regenerate}] \
        integrate $integrate fall $fall regenerate $regenerate]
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
        set window [dict get [::aquas::comparator::phases $node [{*}$get latch] [{*}$get vth] [{*}$get vtp] \
            [{*}$get current] [{*}$get gm_n]] window]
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
# precharge devices at the least width, with no load yet
proc ::aquas::comparator::core {side_width ratio digital} {
    variable length
    variable input_count
    set least [dict get $::aquas::sizes::models nfet_01v8_lvt wmin]
    set device [list apply {{model w l count} {
        dict create model $model w $w l $l fingers 1 count $count
    }}]
    return [dict create \
        tail [{*}$device nfet_01v8_lvt [::aquas::sizer::snap [expr {$ratio * $side_width}] $least] $length 1] \
        input [{*}$device nfet_01v8_lvt [::aquas::sizer::snap [expr {$side_width / $input_count}] $least] $length $input_count] \
        latch_n [{*}$device nfet_01v8_lvt $least $length 1] \
        latch_p [{*}$device pfet_01v8_lvt $least $length 1] \
        reset [{*}$device pfet_01v8_lvt $least $length 1] \
        precharge [{*}$device pfet_01v8_lvt $least $length 1] \
        inverter_n [{*}$device nfet_01v8_lvt [dict get $digital wn] [dict get $digital l] 1] \
        inverter_p [{*}$device pfet_01v8_lvt [dict get $digital wp] [dict get $digital l] 1] \
        load [{*}$device nfet_01v8_lvt 0.42 1 0]]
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
    dict set figures phases [phases $node {*}[lmap key {latch vth vtp current gm_n} {dict get $figures $key}]]
    return [decision $case $figures $input]
}

# A candidate with the node capacitance that the noise asks for: the added
# capacitance is what the noisiest case needs beyond its core, and the
# decision time is taken on that node at the timing case and the lowest
# common mode, where the last decisions of a conversion are made.
proc ::aquas::comparator::candidate {cases devices wiring target input} {
    variable noise_cases
    variable timing_case
    set needs [dict create]
    set figures [dict create]
    foreach name $noise_cases {
        set bare [evaluate [dict get $cases $name] $devices $wiring]
        dict set figures $name $bare
        dict set needs $name [expr {[required $bare $target] - [dict get $bare core]}]
    }
    set worst [noisiest $needs]
    set added [dict get $needs $worst]
    set time [timed [lowest [dict get $cases $timing_case]] $devices $wiring $added $input]
    return [dict create added $added worst $worst needs $needs decision $time figures $figures]
}

# Turn the added capacitance a side into load devices: the narrowest width
# on the grid that gives it, at the shortest table length that keeps each
# device within the widest row
proc ::aquas::comparator::load_device {case added} {
    variable load_count
    variable load_lengths
    variable load_widest
    set least [dict get $::aquas::sizes::models nfet_01v8_lvt wmin]
    set each [expr {$added / $load_count}]
    foreach length $load_lengths {
        set shortfall [list apply {{case length each width} {
            expr {[::aquas::comparator::load_capacitance $case [dict create w $width l $length]] - $each}
        }} $case $length $each]
        if {[{*}$shortfall $load_widest] >= 0} break
    }
    set width [least_width $shortfall $least "the load device for [format %.3g $added] F"]
    return [dict create model nfet_01v8_lvt w $width l $length fingers 1 count $load_count]
}

# Least width of a precharge pMOS that restores a node to within
# 2^-(N+1) of the supply in the reset time
proc ::aquas::comparator::reset_width {case capacitance time bits} {
    variable length
    set least [dict get $::aquas::sizes::models pfet_01v8_lvt wmin]
    set first [lindex $::aquas::gmid::vds_axis 0]
    set constants [expr {log(2.0 ** ($bits + 1))}]
    set needed [expr {$constants * $capacitance * $first / $time}]
    set shortfall [list apply {{case length first needed width} {
        set density [::aquas::sizer::get $case pfet_01v8_lvt id_w $length $width \
            -vgs [dict get $case vdd] -vds $first -vsb 0]
        expr {$width * $density - $needed}
    }} $case $length $first $needed]
    return [least_width $shortfall $least "the precharge pMOS for [format %.3g $capacitance] F"]
}

# Comparator sizes for the noise target and the decision window: for each
# tail ratio the narrowest pair that decides half an LSB in time at the slow
# corner, and of those the one that spends the least energy a decision
proc ::aquas::comparator::size {spec cases wiring} {
    variable tail_ratios
    variable input_count
    variable timing_case
    set grid $::aquas::sizer::grid
    set bits [dict get $spec resolution]
    set target [dict get $spec budget comparator_noise]
    set window [expr {$::aquas::comparator::decision_guard * [dict get $spec timing decision]}]
    set digital [dict get $spec digital]
    set slow [dict get $cases $timing_case]
    set input [expr {[dict get $slow vdd] / 2.0 ** $bits}]
    set narrowest [expr {$input_count * [dict get $::aquas::sizes::models nfet_01v8_lvt wmin]}]

    set best ""
    set tried {}
    foreach ratio $tail_ratios {
        set late [list apply {{cases wiring target input window ratio digital width} {
            set devices [::aquas::comparator::core $width $ratio $digital]
            set result [::aquas::comparator::candidate $cases $devices $wiring $target $input]
            expr {[dict get $result decision time] - $window}
        }} $cases $wiring $target $input $window $ratio $digital]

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
        set devices [core $high $ratio $digital]
        set result [candidate $cases $devices $wiring $target $input]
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
            set best [dict create ratio $ratio devices $devices energy $energy worst [dict get $result worst]]
        }
    }
    if {$best eq ""} {
        error "sizer: no comparator meets [format %.3g $target] V rms and [format %.3g $window] s:\n[join $tried \n]"
    }

    # reset and precharge restore their nodes in the reset time at the slow corner
    set devices [dict get $best devices]
    set figures [evaluate $slow $devices $wiring]
    set reset_time [dict get $spec timing reset]
    dict set devices precharge w [reset_width $slow [dict get $figures node] $reset_time $bits]
    dict set devices reset w [reset_width $slow [dict get $figures latch] $reset_time $bits]
    return [dict create devices $devices ratio [dict get $best ratio] worst [dict get $best worst] tried $tried]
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
        ([format %.3g $window] ns less the model's guard) at $::aquas::comparator::timing_case and the lowest common mode" ""]
    lappend lines [format "%-7s %7s %7s %7s %6s %6s %6s %6s %6s %7s %9s %9s %8s %8s %7s %7s %7s" \
        case node_fF core_fF added_fF share gamma gm/ID vth_V vtp_V id_uA sigma_mV halved_mV latch_fF \
        decide_ns integ fall regen]
    dict for {name figures} $predicted {
        dict with figures {
            lappend lines [format "%-7s %7.2f %7.2f %7.2f %5.1f%% %6.3f %6.2f %6.3f %6.3f %7.3f %9.4f %9.4f %8.2f %8.2f %7.2f %7.2f %7.2f" \
                $name [expr {1e15 * $node}] [expr {1e15 * $core}] [expr {1e15 * $added}] [expr {100 * $share}] \
                $gamma $gm_id $vth $vtp [expr {1e6 * $current}] [expr {1e3 * $sigma}] [expr {1e3 * $halved}] \
                [expr {1e15 * $latch}] [expr {1e9 * [dict get $decision time]}] \
                [expr {1e9 * [dict get $decision integrate]}] [expr {1e9 * [dict get $decision fall]}] \
                [expr {1e9 * [dict get $decision regenerate]}]]
        }
    }

    # the last decisions of a conversion are made at the lowest common mode
    lappend lines "" [format "%-7s %9s %9s %11s %7s" case mode_V low_mode_V low_decide_ns window]
    dict for {name figures} $predicted {
        set time [expr {1e9 * [dict get $figures low_decision time]}]
        lappend lines [format "%-7s %9.4f %9.4f %11.2f %7s" $name \
            [dict get $figures mode_v] [dict get $figures low_mode_v] $time [expr {$time <= $window ? "met" : "MISSED"}]]
    }
    lappend lines "" "candidates:"
    foreach line [dict get $sized tried] {
        lappend lines "  $line"
    }
    set area 0.0
    dict for {role entry} [dict get $sized devices] {
        set sides [expr {$role eq "tail" ? 1 : 2}]
        set area [expr {$area + $sides * [dict get $entry count] * [dict get $entry w] * [dict get $entry l]}]
    }
    lappend lines "" [format "gate area %.2f um2" $area]
    return [join $lines \n]
}
