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

    # Widest finger of the main device, in um. The tables are swept at 2 um,
    # and the kit's ngspice setting (ngbehavior hsa) bins a device by its
    # finger width, with bin edges at 1, 3, 5 and 7 um, so fingers of at most
    # this width keep the main device in the bin that the tables describe.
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

    # On the extracted switch the boost read 0.044 V below the prediction at
    # ss, evenly over the input, and the tracking error 0.356 against
    # 0.236 LSB rms; the lost charge is not traced yet. The main device is
    # therefore sized for this share of the allocation.
    variable error_guard 0.6

    # extracted wiring of the boosted node, from sizes/switch_wiring.tcl
    variable wiring {top 0.0 gate 0.0 following 0.0}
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

proc ::aquas::bootstrap_switch::get {case device quantity length args} {
    return [::aquas::gmid::lookup [dict get $case tables] $device [dict get $case name] $quantity -l $length {*}$args]
}

# Conductance a um of a device in deep triode, source at vsb above its bulk
proc ::aquas::bootstrap_switch::conductance {case device length vgs vsb} {
    variable probe
    set vdd [dict get $case vdd]
    set vgs [expr {min($vgs, $vdd)}]
    return [get $case $device gds_w $length -vgs $vgs -vds $probe -vsb [expr {min($vsb, $vdd)}]]
}

# Width at which a rail-driven device has the given on-resistance
proc ::aquas::bootstrap_switch::width_for {case device length resistance} {
    set least [dict get $::aquas::sizes::models $device wmin]
    set unit [conductance $case $device $length [dict get $case vdd] 0]
    return [snap [expr {1.0 / ($unit * $resistance)}] $least]
}

# On-resistance of a device of total width W at an input level
proc ::aquas::bootstrap_switch::resistance {case device length width vgs vin} {
    return [expr {1.0 / ($width * [conductance $case $device $length $vgs $vin])}]
}

# Gate charge a um of width of a device in triode, against VGS and VSB:
# {vsb_axis vgs_axis rows}, each row the integral of cgg from VGS = 0. It is
# made once for each case, from the tables.
proc ::aquas::bootstrap_switch::charge_table {case} {
    variable charges
    variable length
    variable probe
    set key [list [dict get $case tables] [dict get $case name]]
    if {[info exists charges($key)]} {
        return $charges($key)
    }
    set vdd [dict get $case vdd]
    set steps 24
    set vsb_axis {}
    set vgs_axis {}
    for {set k 0} {$k <= $steps} {incr k} {
        lappend vsb_axis [expr {$vdd * $k / double($steps)}]
        lappend vgs_axis [expr {$vdd * $k / double($steps)}]
    }
    set rows {}
    foreach vsb $vsb_axis {
        set row {0.0}
        set total 0.0
        set previous [get $case nfet_01v8_lvt cgg_w $length -vgs 0 -vds $probe -vsb $vsb]
        foreach vgs [lrange $vgs_axis 1 end] {
            set here [get $case nfet_01v8_lvt cgg_w $length -vgs $vgs -vds $probe -vsb $vsb]
            set total [expr {$total + ($previous + $here) / 2 * $vdd / $steps}]
            lappend row $total
            set previous $here
        }
        lappend rows $row
    }
    set charges($key) [dict create step [expr {$vdd / double($steps)}] count $steps rows $rows]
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

# The boosted node in track: the width of the channels that ride on the
# input (main and sample devices), their mean capacitance at the common
# mode, and the capacitance to fixed nodes on the gate and on top
proc ::aquas::bootstrap_switch::loads {case devices} {
    variable length
    variable connect_length
    variable charge_length
    set vdd [dict get $case vdd]
    set off [list -vgs 0 -vds 0.025 -vsb 0]
    set width [total_width [dict get $devices switch]]
    set channel_width [expr {$width + [total_width [dict get $devices sample]]}]
    set charge [gate_charge [charge_table $case] $vdd [expr {$vdd / 2}]]
    set gate [expr {[total_width [dict get $devices charge]] * [get $case pfet_01v8_lvt cgg_w $charge_length {*}$off]
        + [total_width [dict get $devices connect]] * [get $case pfet_01v8_lvt cdd_w $connect_length {*}$off]
        + [total_width [dict get $devices guard]] * [get $case nfet_01v8_lvt cdd_w $length {*}$off]}]
    set top [expr {[total_width [dict get $devices charge]] * [get $case pfet_01v8_lvt cdd_w $charge_length {*}$off]
        + [total_width [dict get $devices connect]] * [get $case pfet_01v8_lvt cdd_w $connect_length {*}$off]}]
    variable wiring
    return [dict create width $channel_width main $width channel [expr {$channel_width * $charge / $vdd}] \
        gate [expr {$gate + [dict get $wiring gate]}] top [expr {$top + [dict get $wiring top]}] \
        following [dict get $wiring following] table [charge_table $case]]
}

# Gate over source in track after charge sharing. The boost capacitor
# charged to vdd meets the gate node, which starts at vss, and rides up with
# the input, so that
# (Cb + Cf) Vgs + Qch(Vgs, vin) + Qoff(vin) = (Cb + Ctop) vdd - Cf vin
# with Qch the gate charge of the channels at the input's VSB from Vgs = 0.
# In hold the gate sits at vss, a whole input below the sources and half the
# supply below the main device's drain, where the array returns between
# samples, so that overlap charge, Qov = Cgs vin + Cgd vdd / 2 at Vgs = 0, is
# paid first. The depletion charge under the channel comes from the source.
proc ::aquas::bootstrap_switch::boosted {case loads boost vin} {
    variable length
    set vdd [dict get $case vdd]
    set fixed [expr {[dict get $loads gate] + [dict get $loads top]}]
    set at [list -vgs 0 -vds 0.025 -vsb [expr {min($vin, $vdd)}]]
    set overlap [expr {[dict get $loads width] * [get $case nfet_01v8_lvt cgs_w $length {*}$at] * $vin
        + [dict get $loads main] * [get $case nfet_01v8_lvt cgd_w $length {*}$at] * $vdd / 2}]
    set boost [expr {$boost + ([dict exists $loads following] ? [dict get $loads following] : 0.0)}]
    set right [expr {($boost + [dict get $loads top]) * $vdd - $fixed * $vin - $overlap}]
    set width [dict get $loads width]
    set table [dict get $loads table]
    set low 0.0
    set high $vdd
    for {set k 0} {$k < 30} {incr k} {
        set vgs [expr {($low + $high) / 2}]
        set left [expr {($boost + $fixed) * $vgs + $width * [gate_charge $table $vgs $vin]}]
        if {$left > $right} {
            set high $vgs
        } else {
            set low $vgs
        }
    }
    return [expr {($low + $high) / 2}]
}

# Turn-off: once clk falls, guard and discharge pull the gate, and with it
# top and the boost capacitor through connect, while sample still holds bot
# at the input. The channel keeps conducting, about linearly less, until the
# gate is a threshold above the input, so the sample is taken on average
# half that fall later, which depends on the input through the threshold.
proc ::aquas::bootstrap_switch::fall_rate {case devices loads boost} {
    variable length
    set vdd [dict get $case vdd]
    set guard [total_width [dict get $devices guard]]
    set discharge [total_width [dict get $devices discharge]]
    set width [expr {$guard * $discharge / ($guard + $discharge)}]
    set current [expr {$width * [get $case nfet_01v8_lvt id_w $length -vgs $vdd -vds [expr {$vdd / 2}] -vsb 0]}]
    set node [expr {[dict get $loads channel] + [dict get $loads gate] + [dict get $loads top] + $boost}]
    return [expr {$current / $node}]
}

# Threshold of the main device at an input, extrapolated from its triode
# conductance 0.1 V below the boosted gate
proc ::aquas::bootstrap_switch::threshold {case vgs vin} {
    variable length
    set upper [conductance $case nfet_01v8_lvt $length $vgs $vin]
    set lower [conductance $case nfet_01v8_lvt $length [expr {$vgs - 0.1}] $vin]
    return [expr {$vgs - $upper * 0.1 / ($upper - $lower)}]
}

# Conductance of the main device over the input range as
# {vin g vgs delay overdrive} points, the delay being the late part of the
# sampling instant
proc ::aquas::bootstrap_switch::curve {case devices boost} {
    variable length
    variable curve_points
    set vdd [dict get $case vdd]
    set loads [loads $case $devices]
    set rate [fall_rate $case $devices $loads $boost]
    set width [total_width [dict get $devices switch]]
    set points {}
    for {set k 0} {$k < $curve_points} {incr k} {
        set vin [expr {$vdd * $k / ($curve_points - 1.0)}]
        set vgs [boosted $case $loads $boost $vin]
        set overdrive [expr {$vgs - [threshold $case $vgs $vin]}]
        set delay [expr {0.5 * $overdrive / $rate}]
        lappend points [list $vin [expr {$width * [conductance $case nfet_01v8_lvt $length $vgs $vin]}] $vgs $delay $overdrive]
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
    variable length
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
    set width [expr {[dict get $main w] * [dict get $main fingers] * [dict get $main count]}]
    set leak [expr {$width * [get $case nfet_01v8_lvt ioff_w $length -vgs 0 -vds [expr {2 * $amplitude}] -vsb 0]}]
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
    variable length
    variable track_share
    set vdd [dict get $case vdd]
    set lsb [expr {2.0 * $vdd / 2 ** [dict get $spec resolution]}]
    set window [expr {$track_share / [dict get $spec sample_rate] / 2}]
    set loads [loads $case $devices]
    set width [total_width [dict get $devices switch]]
    set residual 0.0
    foreach vin [list 0.0 $vdd] {
        set tau [expr {$load * [resistance $case nfet_01v8_lvt $length $width [boosted $case $loads $boost $vin] $vin]}]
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
    set unit [conductance $case nfet_01v8_lvt $length $vgs $high]
    dict set result sample [snap [expr {$boosted_node / ($rise * $unit)}] 0.42]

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
        lappend delays [expr {0.5 * ($vgs - [threshold $case $vgs $vin]) / $rate}]
    }
    set spread [expr {max(1e-15, [tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays])}]
    set guard [total_width [dict get $devices guard]]
    set discharge [total_width [dict get $devices discharge]]
    set series [expr {$guard * $discharge / ($guard + $discharge) * $spread / $allowed}]
    dict set result guard [snap [expr {2 * $series}] 0.42]
    dict set result discharge [snap [expr {2 * $series}] 0.42]
    set fall [expr {$vdd * $allowed / ($rate * $spread)}]

    # the inverter drives the gates of ground and discharge within that fall
    set gates [expr {([dict get $result ground] + [dict get $result discharge])
        * [get $case nfet_01v8_lvt cgg_w $length -vgs $vdd -vds 0.025 -vsb 0]}]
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
        dict set devices switch [::aquas::bootstrap_switch::main_device $width]
        set worst 0.0
        dict for {name case} $cases {
            set boost [::aquas::bootstrap_switch::boost_for $case $devices $ratio]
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

# A design with the main device at a width and the boost at its ratio:
# {devices boost-entry boost-capacitance}
proc ::aquas::bootstrap_switch::with_width {cases devices ratio width mim} {
    dict set devices switch [main_device $width]
    set required 0.0
    dict for {name case} $cases {
        set required [expr {max($required, [boost_for $case $devices $ratio])}]
    }
    set entry [capacitor $mim $required]
    return [list $devices $entry [capacitance $mim $entry]]
}

# Largest tracking error of a design over the cases, in LSB rms, and the case
proc ::aquas::bootstrap_switch::worst_error {cases devices boost spec load} {
    set errors [dict map {key case} $cases {
        dict get [tracking $case [curve $case $devices $boost] $spec $load] error_lsb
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
    variable error_guard
    set allocation [expr {$error_guard * [dict get $spec budget switch_distortion]}]
    set mim [::aquas::budget::mim sky130]

    set best ""
    set tried {}
    foreach ratio $ratios {
        set devices [least 0.42 [dict get $spec digital]]
        set boost 0.0
        for {set round 0} {$round < 4} {incr round} {
            set width [settling_width $cases $devices $ratio $spec $load $step_limit]
            dict set devices switch [main_device $width]
            set boost 0.0
            dict for {name case} $cases {
                set boost [expr {max($boost, [boost_for $case $devices $ratio])}]
            }
            set widths [dict create]
            dict for {name case} $cases {
                dict for {role value} [helpers $case $devices $boost $spec] {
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
        set entry [capacitor $mim $boost]
        set boost [capacitance $mim $entry]

        # the sine's tracking error, where the step alone is not enough. The
        # error falls as a power of the width, so the width is found by a
        # secant on log error against log width, aiming a little inside the
        # allocation, then stepped up by 2 % while any case is over it.
        set bound "step"
        set width [total_width [dict get $devices switch]]
        lassign [worst_error $cases $devices $boost $spec $load] error worst
        set binding [dict create $worst [dict get $cases $worst]]
        set tries [list [list $width $error]]
        set power 2.0
        for {set round 0} {$error > $allocation && $round < 8} {incr round} {
            set bound "tracking error"
            if {[llength $tries] >= 2} {
                lassign [lindex $tries end-1] w0 e0
                lassign [lindex $tries end] w1 e1
                if {$w1 != $w0 && $e1 != $e0} {
                    set power [expr {min(3.0, max(0.5, -log($e1 / $e0) / log($w1 / $w0)))}]
                }
            }
            set aim [expr {$round < 6 ? 0.95 * $allocation : $allocation}]
            set width [expr {$width * min(4.0, ($error / $aim) ** (1.0 / $power))}]
            if {$round >= 6} {
                set width [expr {1.02 * $width}]
            }
            if {$width > 1000} {
                break
            }
            lassign [with_width $cases $devices $ratio $width $mim] devices entry boost
            set error [lindex [worst_error $binding $devices $boost $spec $load] 0]
            lappend tries [list $width $error]
        }
        if {$bound ne "step"} {
            set width [total_width [dict get $devices switch]]
            set error [lindex [worst_error $cases $devices $boost $spec $load] 0]
            for {set round 0} {$error > $allocation && $round < 10} {incr round} {
                set width [expr {1.02 * $width}]
                lassign [with_width $cases $devices $ratio $width $mim] devices entry boost
                set error [lindex [worst_error $cases $devices $boost $spec $load] 0]
            }
        }
        if {$error > $allocation} {
            lappend tried [format "ratio %s: no main device within 20 rounds meets the tracking error" $ratio]
            continue
        }

        set area [area $devices $entry]
        lappend tried [format "ratio %s: main %.2f um (%s), boost %.1f fF, area %.1f um2" $ratio \
            [total_width [dict get $devices switch]] $bound [expr {1e15 * $boost}] $area]
        if {$best eq "" || $area < [dict get $best area]} {
            set best [dict create ratio $ratio devices $devices boost $entry capacitance $boost area $area bound $bound]
        }
    }

    # leakage over the hold at every case
    set devices [dict get $best devices]
    dict for {name case} $cases {
        set figures [evaluate $case $devices [dict get $best capacitance] $spec $load]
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
    dict for {name case} $cases {
        dict set result $name [evaluate $case [dict get $sized devices] [dict get $sized capacitance] $spec $load]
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
    lappend lines [format "    boost_fF %.4g" [expr {1e15 * [dict get $sized capacitance]}]]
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
        tracking error within %.3g LSB rms (%s of the %s LSB allocation, for the model's error; %s)" \
        [expr {1e12 * $load}] $::aquas::bootstrap_switch::step_limit $window \
        [expr {$::aquas::bootstrap_switch::error_guard * $allocation}] $::aquas::bootstrap_switch::error_guard \
        $allocation [dict get $sized bound]] ""]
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
    lappend lines "" [format "main %.2f um in %d fingers, boost %.1f fF in %d x %.2f um x %.2f um, area %.1f um2" \
        [total_width [dict get $sized devices switch]] [dict get $sized devices switch fingers] \
        [expr {1e15 * [dict get $sized capacitance]}] [dict get $boost count] [dict get $boost w] [dict get $boost l] \
        [dict get $sized area]]
    return [join $lines \n]
}
