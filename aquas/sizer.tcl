namespace eval ::aquas::sizer {
    variable boltzmann 1.380649e-23

    # drawn widths and lengths snap to this grid, in um
    variable grid 0.01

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

# Quantity of a device from the gm/ID tables at one case
proc ::aquas::sizer::get {case device quantity length args} {
    return [::aquas::gmid::lookup [dict get $case tables] $device [dict get $case name] $quantity -l $length {*}$args]
}

proc ::aquas::sizer::snap {value {least 0}} {
    variable grid
    return [expr {max($least, $grid * ceil($value / $grid - 1e-6))}]
}

# Root of a monotonic function of one variable between two bounds
proc ::aquas::sizer::solve {function low high what} {
    set f_low [{*}$function $low]
    set f_high [{*}$function $high]
    if {$f_low * $f_high > 0} {
        error "sizer: $what has no solution between $low and $high"
    }
    for {set k 0} {$k < 40} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        set f_middle [{*}$function $middle]
        if {($f_middle > 0) == ($f_low > 0)} {
            set low $middle
            set f_low $f_middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Start of evaluation: clk high, both inputs at the common mode and the mid
# nodes at vdd. The tail node settles where the tail in triode carries the
# current of both halves of the pair.
proc ::aquas::sizer::operating {case devices} {
    variable length
    set vdd [dict get $case vdd]
    set vcm [expr {$vdd * [dict get $case common_mode]}]
    set input [dict get $devices input]
    set tail [dict get $devices tail]
    set side_width [expr {[dict get $input w] * [dict get $input count]}]
    set tail_width [expr {[dict get $tail w] * [dict get $tail count]}]

    set balance [list apply {{case length vdd vcm side_width tail_width vt} {
        set pair [::aquas::sizer::get $case nfet_01v8_lvt id_w $length \
            -vgs [expr {$vcm - $vt}] -vds [expr {$vdd - $vt}] -vsb $vt]
        set sink [::aquas::sizer::triode $case nfet_01v8_lvt $length $vdd $vt]
        expr {2 * $side_width * $pair - $tail_width * $sink}
    }} $case $length $vdd $vcm $side_width $tail_width]
    set vt [solve $balance 0.001 [expr {$vcm - 0.05}] "the tail node at [dict get $case name]"]

    set at [list -vgs [expr {$vcm - $vt}] -vds [expr {$vdd - $vt}] -vsb $vt]
    set current [expr {$side_width * [get $case nfet_01v8_lvt id_w $length {*}$at]}]
    set gm_id [get $case nfet_01v8_lvt gm_id $length {*}$at]
    return [dict create tail_v $vt current $current gm_id $gm_id \
        gamma [get $case nfet_01v8_lvt gamma $length {*}$at] \
        input_cdd [expr {$side_width * [get $case nfet_01v8_lvt cdd_w $length {*}$at]}]]
}

# Current density of a device with its source on vss. Below the first VDS of
# the tables the device is taken as a resistor, which deep triode is.
proc ::aquas::sizer::triode {case device length vgs vds} {
    set first [lindex $::aquas::gmid::vds_axis 0]
    if {$vds >= $first} {
        return [get $case $device id_w $length -vgs $vgs -vds $vds -vsb 0]
    }
    return [expr {[get $case $device id_w $length -vgs $vgs -vds $first -vsb 0] * $vds / $first}]
}

# Drop of a precharged node at which a device with its gate at vdd and its
# bulk on a rail carries a current: the latch nMOS with its source on the mid
# node, or the latch pMOS with its source at vdd and its drain on a latch node.
proc ::aquas::sizer::drop {case device width current} {
    variable length
    set vdd [dict get $case vdd]
    set body [expr {$device eq "nfet_01v8_lvt"}]
    set carried [list apply {{case device length vdd body width current v} {
        set vsb [expr {$body ? $vdd - $v : 0}]
        set density [::aquas::sizer::get $case $device id_w $length -vgs $v -vds $v -vsb $vsb]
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
    return [solve $carried $low $high "the turn-on drop of $device at [dict get $case name]"]
}

# Capacitance of one load device with its gate at vdd and the rest on vss
proc ::aquas::sizer::load_capacitance {case load} {
    set per_width [get $case nfet_01v8_lvt cgg_w [dict get $load l] -vgs [dict get $case vdd] -vds 0.025 -vsb 0]
    return [expr {[dict get $load w] * $per_width}]
}

# Every figure of one case: the integrating node and its noise, the latch
# node, and the decision time for an input step
proc ::aquas::sizer::evaluate {case devices wiring {input ""}} {
    variable boltzmann
    variable length
    set vdd [dict get $case vdd]
    set op [operating $case $devices]
    set current [dict get $op current]

    # integrating node: input drains, latch nMOS sources, precharge drains, loads, wiring
    set latch_n [dict get $devices latch_n]
    set latch_p [dict get $devices latch_p]
    set precharge [dict get $devices precharge]
    set reset [dict get $devices reset]
    set load [dict get $devices load]
    set near_off [list -vgs 0 -vds 0.025]
    set core [expr {[dict get $op input_cdd]
        + [dict get $latch_n w] * [get $case nfet_01v8_lvt cdd_w $length {*}$near_off -vsb $vdd]
        + [dict get $precharge w] * [get $case pfet_01v8_lvt cdd_w $length {*}$near_off -vsb 0]
        + [::aquas::wiring::node $wiring mid]}]
    set added [expr {[dict get $load count] * [load_capacitance $case $load]}]
    set node [expr {$core + $added}]

    # latch node: both latch drains, the other side's latch gates, reset, inverter gates, wiring
    set digital [dict get $case digital]
    set on [list -vgs $vdd -vds 0.025 -vsb 0]
    set latch [expr {
        [dict get $latch_n w] * ([get $case nfet_01v8_lvt cdd_w $length {*}$near_off -vsb 0]
            + [get $case nfet_01v8_lvt cgg_w $length {*}$on])
        + [dict get $latch_p w] * ([get $case pfet_01v8_lvt cdd_w $length {*}$near_off -vsb 0]
            + [get $case pfet_01v8_lvt cgg_w $length -vgs 0 -vds 0.025 -vsb 0])
        + [dict get $reset w] * [get $case pfet_01v8_lvt cdd_w $length {*}$near_off -vsb 0]
        + [dict get $digital wn] * [get $case nfet_01v8_lvt cgg_w [dict get $digital l] {*}$on]
        + [dict get $digital wp] * [get $case pfet_01v8_lvt cgg_w [dict get $digital l] -vgs 0 -vds 0.025 -vsb 0]
        + [::aquas::wiring::node $wiring lat]}]

    # The mid node falls until the latch nMOS takes over the current of its
    # half, then both nodes fall until the latch pMOS conducts.
    set vth [drop $case nfet_01v8_lvt [dict get $latch_n w] $current]
    set vtp [drop $case pfet_01v8_lvt [dict get $latch_p w] [expr {1e-7 * [dict get $latch_p w] / $length}]]
    set gm_n [expr {$current * [id_gm $case nfet_01v8_lvt [expr {$current / [dict get $latch_n w]}]]}]
    set gm_p [expr {$current * [id_gm $case pfet_01v8_lvt [expr {$current / [dict get $latch_p w]}]]}]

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
proc ::aquas::sizer::phases {node latch vth vtp current gm_n} {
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
proc ::aquas::sizer::sigma {kt gamma gm_id current window} {
    return [expr {sqrt(4 * $kt * $gamma / ($gm_id * $current * $window))}]
}

# Decision time for a differential input: the two falling phases, then the
# latch regenerates from the difference gathered so far to half the supply.
proc ::aquas::sizer::decision {case figures input} {
    set vdd [dict get $case vdd]
    dict with figures {}
    set integrate [dict get $phases integrate]
    set fall [dict get $phases fall]
    set start [expr {$input * $gm_id * ($vth + $vtp)}]
    set regenerate [expr {max(0.0, $latch / ($gm_n + $gm_p) * log(($vdd / 2) / $start))}]
    return [dict create time [expr {$integrate + $fall + $regenerate}] \
        integrate $integrate fall $fall regenerate $regenerate]
}

# gm/ID of a device at a current density, at half the supply across it
proc ::aquas::sizer::id_gm {case device density} {
    variable length
    set vdd [dict get $case vdd]
    set carried [list apply {{case device length vdd density v} {
        expr {[::aquas::sizer::get $case $device id_w $length -vgs $v -vds [expr {$vdd / 2}] -vsb 0] - $density}
    }} $case $device $length $vdd $density]

    # past either end of the gate range the device is taken at that end
    set vgs [expr {[{*}$carried $vdd] < 0 ? $vdd : [{*}$carried 0.1] > 0 ? 0.1
        : [solve $carried 0.1 $vdd "the gate voltage of $device at [format %.3g $density] A/um"]}]
    return [get $case $device gm_id $length -vgs $vgs -vds [expr {$vdd / 2}] -vsb 0]
}

# Cases of the sizer: the locked corners and the hot fast one, each with what
# the equations need besides its process, supply and temperature
proc ::aquas::sizer::cases {spec tables} {
    variable common_mode
    set result [dict create]
    dict for {name corner} [::aquas::corners::cases [::aquas::corners::read [dict get $spec limits]]] {
        dict set result $name [dict merge $corner [dict create name $name tables $tables \
            common_mode $common_mode lowest_mode [::aquas::cdac::lowest_mode $spec] digital [dict get $spec digital]]]
    }
    foreach name [concat $::aquas::sizer::noise_cases $::aquas::sizer::timing_case] {
        if {![dict exists $result $name]} {
            error "sizer: the limits file gives no case '$name'"
        }
    }
    return $result
}

# Node capacitance that gives the target noise with the figures of a case
proc ::aquas::sizer::required {figures target} {
    set excess [list apply {{figures target node} {
        set get [list dict get $figures]
        set window [dict get [::aquas::sizer::phases $node [{*}$get latch] [{*}$get vth] [{*}$get vtp] \
            [{*}$get current] [{*}$get gm_n]] window]
        expr {[::aquas::sizer::sigma [{*}$get kt] [{*}$get gamma] [{*}$get gm_id] [{*}$get current] $window] - $target}
    }} $figures $target]

    # the latch phase alone can be quiet enough
    if {[{*}$excess 1e-16] <= 0} {
        return 0.0
    }
    return [solve $excess 1e-16 1e-11 "the node capacitance for [format %.3g $target] V rms"]
}

# The noisiest of the sizing cases: the one that needs the most added capacitance
proc ::aquas::sizer::noisiest {needs} {
    return [::aquas::greatest $needs]
}

# Core devices of a candidate: the pair, the tail, and the latch, reset and
# precharge devices at the least width, with no load yet
proc ::aquas::sizer::core {side_width ratio digital} {
    variable length
    variable input_count
    set least [dict get $::aquas::sizes::models nfet_01v8_lvt wmin]
    set device [list apply {{model w l count} {
        dict create model $model w $w l $l fingers 1 count $count
    }}]
    return [dict create \
        tail [{*}$device nfet_01v8_lvt [snap [expr {$ratio * $side_width}] $least] $length 1] \
        input [{*}$device nfet_01v8_lvt [snap [expr {$side_width / $input_count}] $least] $length $input_count] \
        latch_n [{*}$device nfet_01v8_lvt $least $length 1] \
        latch_p [{*}$device pfet_01v8_lvt $least $length 1] \
        reset [{*}$device pfet_01v8_lvt $least $length 1] \
        precharge [{*}$device pfet_01v8_lvt $least $length 1] \
        inverter_n [{*}$device nfet_01v8_lvt [dict get $digital wn] [dict get $digital l] 1] \
        inverter_p [{*}$device pfet_01v8_lvt [dict get $digital wp] [dict get $digital l] 1] \
        load [{*}$device nfet_01v8_lvt 0.42 1 0]]
}

# A case at the lowest input common mode that the array reaches
proc ::aquas::sizer::lowest {case} {
    return [dict replace $case common_mode [dict get $case lowest_mode]]
}

# Decision time for an input on a node of added capacitance, with the
# figures of the case taken afresh where the case is given
proc ::aquas::sizer::timed {case devices wiring added input} {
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
proc ::aquas::sizer::candidate {cases devices wiring target input} {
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

# Turn the added capacitance a side into load devices, at the shortest table
# length that keeps each device within the widest row
proc ::aquas::sizer::load_device {case added} {
    variable load_count
    variable load_lengths
    variable load_widest
    set least [dict get $::aquas::sizes::models nfet_01v8_lvt wmin]
    foreach length $load_lengths {
        set per_width [get $case nfet_01v8_lvt cgg_w $length -vgs [dict get $case vdd] -vds 0.025 -vsb 0]
        set width [expr {$added / ($load_count * $per_width)}]
        if {$width <= $load_widest} break
    }
    return [dict create model nfet_01v8_lvt w [snap $width $least] l $length fingers 1 count $load_count]
}

# Least width of a precharge pMOS that restores a node to within
# 2^-(N+1) of the supply in the reset time
proc ::aquas::sizer::reset_width {case capacitance time bits} {
    variable length
    set least [dict get $::aquas::sizes::models pfet_01v8_lvt wmin]
    set first [lindex $::aquas::gmid::vds_axis 0]
    set density [get $case pfet_01v8_lvt id_w $length -vgs [dict get $case vdd] -vds $first -vsb 0]
    set constants [expr {log(2.0 ** ($bits + 1))}]
    set width [expr {$constants * $capacitance * $first / ($density * $time)}]
    return [snap $width $least]
}

# Comparator sizes for the noise target and the decision window: for each
# tail ratio the narrowest pair that decides half an LSB in time at the slow
# corner, and of those the one that spends the least energy a decision
proc ::aquas::sizer::comparator {spec cases wiring} {
    variable tail_ratios
    variable input_count
    variable timing_case
    variable grid
    set bits [dict get $spec resolution]
    set target [dict get $spec budget comparator_noise]
    set window [expr {$::aquas::sizer::decision_guard * [dict get $spec timing decision]}]
    set digital [dict get $spec digital]
    set slow [dict get $cases $timing_case]
    set input [expr {[dict get $slow vdd] / 2.0 ** $bits}]
    set narrowest [expr {$input_count * [dict get $::aquas::sizes::models nfet_01v8_lvt wmin]}]

    set best ""
    set tried {}
    foreach ratio $tail_ratios {
        set late [list apply {{cases wiring target input window ratio digital width} {
            set devices [::aquas::sizer::core $width $ratio $digital]
            set result [::aquas::sizer::candidate $cases $devices $wiring $target $input]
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
proc ::aquas::sizer::predict {spec cases devices wiring} {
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

proc ::aquas::sizer::sizes_text {command devices predicted} {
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

proc ::aquas::sizer::report {sized predicted spec} {
    set window [expr {1e9 * [dict get $spec timing decision]}]
    set lines [list "comparator: sized for [format %.3g [expr {1e3 * [dict get $spec budget comparator_noise]}]] mV rms\
        at [dict get $sized worst], half an LSB decided within [format %.3g [expr {$::aquas::sizer::decision_guard * $window}]] ns\
        ([format %.3g $window] ns less the model's guard) at $::aquas::sizer::timing_case and the lowest common mode" ""]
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

# Size every block that the sizer knows from a specification: {sizes report}
proc ::aquas::sizer::run {spec_path tables wiring_path command {switch_wiring_path sizes/switch_wiring.tcl}} {
    set spec [::aquas::spec::read $spec_path]
    set budget [::aquas::budget::compute $spec]
    set wiring [::aquas::sizes::read $wiring_path]
    foreach pair {mid lat} {
        ::aquas::wiring::node $wiring $pair
    }
    set cases [cases $spec $tables]

    set sized [comparator $spec $cases $wiring]
    set predicted [predict $spec $cases [dict get $sized devices] $wiring]
    set text [sizes_text $command [dict get $sized devices] $predicted]

    # unit capacitor, then the sampling switch that drives one side of the array
    set bits [dict get $spec resolution]
    set unit [::aquas::cdac::unit $spec [dict get $budget mim]]
    set load [expr {2 ** ($bits - 1) * [dict get $unit capacitance]}]
    ::aquas::bootstrap_switch::use_wiring [::aquas::sizes::read $switch_wiring_path]
    set switch [::aquas::bootstrap_switch::size $spec $cases $load]
    set switch_predicted [::aquas::bootstrap_switch::predict $spec $cases $switch $load]
    append text [::aquas::bootstrap_switch::sizes_text $switch $switch_predicted $load]

    set cdac [::aquas::cdac::finish $spec $cases $unit [dict get $sized devices] [dict get $switch devices]]
    append text [::aquas::cdac::sizes_text $cdac]

    # the budget again with the array's own kT/C, error and power
    set power [dict create]
    foreach name {tt ff} {
        dict set power $name [dict get $cdac corners $name power_uW]
    }
    set array [dict create side_F $load unit_F [dict get $unit capacitance] error_lsb [dict get $cdac error] power_uw $power]
    set sized_budget [::aquas::budget::compute $spec $array]

    set report [join [list "error budget, allocations:" [::aquas::budget::report $budget] "" \
        "error budget with the sized array:" [::aquas::budget::report $sized_budget] "" \
        [report $sized $predicted $spec] "" \
        [::aquas::bootstrap_switch::report $switch $switch_predicted $spec $load] "" \
        [::aquas::cdac::report $cdac $predicted $spec]] \n]
    return [list $text $report]
}
