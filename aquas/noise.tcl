namespace eval ::aquas::noise {
    variable boltzmann 1.380649e-23

    # Frequency at which the white density and the node capacitance are read
    variable frequency 30e6

    variable hold 10
    variable figures {input_gm input_id latch_vth load_cgg node_capacitance onoise}
}

# Integrated input-referred noise of a StrongARM input pair, in volts rms:
# sigma^2 = 4kT gamma / ((gm/ID) C Vth), with C the whole integrating node.
proc ::aquas::noise::sigma {gamma gm_over_id capacitance vth temp} {
    variable boltzmann
    foreach {name value} [list gamma $gamma gm/ID $gm_over_id capacitance $capacitance vth $vth] {
        if {![string is double -strict $value] || $value <= 0} {
            error "noise: $name '$value' is not a positive number"
        }
    }
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    return [expr {sqrt(4 * $kt * $gamma / ($gm_over_id * $capacitance * $vth))}]
}

# Prediction for one corner from the figures of its deck:
# {node_ff added_ff share sigma_mv halved_mv gamma gm_over_id vth}
proc ::aquas::noise::predict {figures wiring temp} {
    variable boltzmann
    foreach key $::aquas::noise::figures {
        if {![dict exists $figures $key]} {
            error "noise: figure '$key' is missing"
        }
        set value [dict get $figures $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "noise: figure $key '$value' is not a positive number"
        }
    }
    dict with figures {}
    set kt [expr {$boltzmann * ($temp + 273.15)}]

    # drain noise of both halves through the noiseless hold resistors
    set gamma [expr {$onoise ** 2 / ($::aquas::noise::hold ** 2 * 4 * $kt * 2 * $input_gm)}]
    set gm_over_id [expr {$input_gm / $input_id}]

    set node [expr {$node_capacitance + [::aquas::wiring::node $wiring mid]}]
    set share [expr {$load_cgg / $node}]
    set sigma [sigma $gamma $gm_over_id $node $latch_vth $temp]
    set halved [sigma $gamma $gm_over_id [expr {$node - $load_cgg / 2}] $latch_vth $temp]
    return [dict create node_ff [expr {1e15 * $node}] added_ff [expr {1e15 * $load_cgg}] \
        share $share sigma_mv [expr {1e3 * $sigma}] halved_mv [expr {1e3 * $halved}] \
        gamma $gamma gm_over_id $gm_over_id vth $latch_vth]
}

# Name of the case with the largest predicted sigma
proc ::aquas::noise::worst {predictions} {
    if {[dict size $predictions] == 0} {
        error "noise: no prediction to choose from"
    }
    return [::aquas::greatest [dict map {name prediction} $predictions {dict get $prediction sigma_mv}]]
}

# Comparator subcircuit with junction areas and perimeters on every device
proc ::aquas::noise::subcircuit {sizes} {
    set diffusion_length $::aquas::sizes::diffusion_length
    set lines [list ".subckt comparator [join $::aquas::comparator::ports]"]
    foreach device [::aquas::comparator::devices $sizes] {
        set width [expr {[dict get $device w] * [dict get $device fingers]}]
        set area [::aquas::netlist::number [expr {$width * $diffusion_length}]]
        set perimeter [::aquas::netlist::number [expr {2 * ($width + $diffusion_length)}]]
        lappend lines "[::aquas::netlist::device_line $device] ad=$area as=$area pd=$perimeter ps=$perimeter"
    }
    lappend lines ".ends comparator"
    return [join $lines \n]
}

# Start-of-evaluation deck for one case: clk high, both inputs at vdd/2 and
# the mid nodes held at vss, as in the comparator_noise bench. The pMOS
# pair reads a negative drain current, so its magnitude is taken.
proc ::aquas::noise::deck {sizes library case} {
    variable frequency
    variable hold
    foreach key {process vdd temp} {
        if {![dict exists $case $key]} {
            error "noise: the case has no $key"
        }
    }
    ::aquas::comparator::devices $sizes
    set cell [dict get $sizes comparator]
    set input [dict get $cell devices input]
    set load [dict get $cell load]

    set instance {@m.xdut.x%s.msky130_fd_pr__%s[%s]}
    set gm {}
    set id {}
    for {set k 1} {$k <= [dict get $input count]} {incr k} {
        lappend gm [format $instance input_p$k [dict get $input model] gm]
        lappend id [format $instance input_p$k [dict get $input model] id]
    }
    set cgg {}
    for {set k 1} {$k <= [dict get $load count]} {incr k} {
        lappend cgg [format $instance load_p$k [dict get $load model] cgg]
    }
    set latch [dict get $cell devices latch_p]

    return [join [list \
        "* comparator start of evaluation for the predicted noise, [dict get $case process]" \
        ".lib $library [dict get $case process]" \
        ".temp [dict get $case temp]" \
        ".param vdd=[dict get $case vdd]" \
        [subcircuit $sizes] \
        "xdut clk inp inn outp outn vdd 0 comparator" \
        "vdd vdd 0 {vdd}" \
        "vclk clk 0 {vdd}" \
        "vinp inp 0 {vdd/2}" \
        "vinn inn 0 {vdd/2}" \
        "rhold_p xdut.mid_p 0 $hold noisy=0" \
        "rhold_n xdut.mid_n 0 $hold noisy=0" \
        "iprobe 0 xdut.mid_p dc 0 ac 1" \
        "xprobe 0 0 probe_source vdd sky130_fd_pr__[dict get $latch model] w=[dict get $latch w] l=[dict get $latch l]" \
        "vprobe probe_source 0 0" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let input_gm = [join $gm { + }]" \
        "let input_id = abs([join $id { + }])" \
        "let load_cgg = [join $cgg { + }]" \
        "print input_gm input_id load_cgg" \
        "set side_current = \"\$&input_id\"" \
        "save probe_source vprobe#branch" \
        "dc vprobe 0 [dict get $case vdd] 0.002" \
        "let drop = v(probe_source)" \
        "let latch_vth = vecmin(drop + 10 * (abs(vprobe#branch) lt \$side_current))" \
        "print latch_vth" \
        "save all" \
        "ac lin 1 $frequency $frequency" \
        "let node_capacitance = imag(1 / v(xdut.mid_p)) / (2 * pi * $frequency)" \
        "print node_capacitance" \
        "noise v(xdut.mid_p,xdut.mid_n) iprobe lin 1 $frequency $frequency" \
        "let onoise = onoise_spectrum" \
        "print onoise" \
        ".endc" \
        ".end" ""] \n]
}

# Figures from the log of a prediction deck. Each must appear exactly once.
proc ::aquas::noise::parse {text} {
    variable figures
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $figures} {
            if {[dict exists $result $name]} {
                error "noise: figure '$name' is printed twice"
            }
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "noise: figure $name '$value' is not a number"
            }
            dict set result $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $result $name]} {
            error "noise: the deck printed no '$name'"
        }
    }
    return $result
}

# Run the deck of every case in its own folder, at most `jobs` at a time
proc ::aquas::noise::simulate {sizes cases library folder jobs} {
    set decks [dict create]
    dict for {name case} $cases {
        dict set decks $name [deck $sizes $library $case]
    }
    if {[catch {::aquas::ngspice::batch $decks $folder $jobs} logs]} {
        error "noise: $logs"
    }
    set results [dict create]
    dict for {name log} $logs {
        dict set results $name [parse $log]
    }
    return $results
}

proc ::aquas::noise::report {predictions} {
    set lines [list [format "%-8s %8s %8s %6s %6s %6s %6s %9s %9s" \
        case node_fF added_fF share gamma gm/ID vth_V sigma_mV halved_mV]]
    dict for {name prediction} $predictions {
        dict with prediction {
            lappend lines [format "%-8s %8.2f %8.2f %5.1f%% %6.3f %6.2f %6.3f %9.4f %9.4f" \
                $name $node_ff $added_ff [expr {100 * $share}] $gamma $gm_over_id $vth $sigma_mv $halved_mv]
        }
    }
    lappend lines "noisiest: [worst $predictions]"
    return [join $lines \n]
}

# Predicted noise of every case from a sizes file
proc ::aquas::noise::run {sizes_path wiring_path limits_path folder jobs} {
    if {[catch {::aquas::ngspice::library} library]} {
        error "noise: $library"
    }
    set sizes [::aquas::sizes::read $sizes_path]
    ::aquas::comparator::devices $sizes
    set wiring [::aquas::sizes::read $wiring_path]
    ::aquas::wiring::node $wiring mid
    set cases [::aquas::corners::cases [::aquas::corners::read $limits_path]]

    set figures [simulate $sizes $cases $library [file normalize $folder] $jobs]
    set predictions [dict create]
    dict for {name case} $cases {
        dict set predictions $name [predict [dict get $figures $name] $wiring [dict get $case temp]]
    }
    return $predictions
}
