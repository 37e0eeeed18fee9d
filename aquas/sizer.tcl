namespace eval ::aquas::sizer {
    # drawn widths and lengths snap to this grid, in um
    variable grid 0.01
}

# Quantity of a device of a length and finger width from the gm/ID tables at
# one case. A finger wider than the widest table is read at that table: up to
# 7 um a finger stays in the kit's width bin of the 5 um table, and the wide
# candidates of the searches (comparator tails, switch helpers) get there.
proc ::aquas::sizer::get {case device quantity length width args} {
    set folder [dict get $case tables]
    set widths [lindex [::aquas::gmid::tables_of $folder $device [dict get $case name]] 1]
    return [::aquas::gmid::lookup $folder $device [dict get $case name] $quantity \
        -l $length -w [expr {min($width, [lindex $widths end])}] {*}$args]
}

proc ::aquas::sizer::snap {value {least 0}} {
    variable grid
    return [format %.6g [expr {max($least, $grid * ceil($value / $grid - 1e-6))}]]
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

# Cases of the sizer: the locked corners, the hot fast one and the cold slow
# one, each with what the equations need besides its process, supply and
# temperature
proc ::aquas::sizer::cases {spec tables} {
    set common_mode $::aquas::comparator::common_mode
    set kit [::aquas::corners::kit [dict get $spec limits]]
    set result [dict create]
    dict for {name corner} [::aquas::corners::cases [::aquas::corners::read [dict get $spec limits]]] {
        set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
        dict set result $name [dict merge $corner [dict create name $name tables $tables \
            common_mode $common_mode lowest_mode [::aquas::cdac::lowest_mode $spec] digital [dict get $spec digital] \
            mim [::aquas::budget::mim $kit $cap] sample_rate [dict get $spec sample_rate]]]
    }
    foreach name [concat $::aquas::comparator::noise_cases $::aquas::comparator::timing_cases] {
        if {![dict exists $result $name]} {
            error "sizer: the limits file gives no case '$name'"
        }
    }
    return $result
}

# Size every block that the sizer knows from a specification: {sizes report}
proc ::aquas::sizer::run {spec_path tables wiring_path command {switch_wiring_path sizes/switch_wiring.tcl}
        {cdac_wiring_path sizes/cdac_wiring.tcl}} {
    set spec [::aquas::spec::read $spec_path]
    set budget [::aquas::budget::compute $spec]
    set wiring [::aquas::sizes::read $wiring_path]
    foreach pair {mid lat outb out} {
        ::aquas::wiring::node $wiring $pair
    }
    ::aquas::wiring::single $wiring clkb
    ::aquas::wiring::inputs $wiring
    set bits [dict get $spec resolution]
    set cdac_wiring [::aquas::wiring::cdac_node [::aquas::sizes::read $cdac_wiring_path] \
        [::aquas::cdac::plate_ports [::aquas::cdac::plates $bits [dict get $spec cdac split]]]]
    set cases [cases $spec $tables]

    set sized [::aquas::comparator::size $spec $cases $wiring]
    set predicted [::aquas::comparator::predict $spec $cases [dict get $sized devices] $wiring]
    set text [::aquas::comparator::sizes_text $command [dict get $sized devices] $predicted]

    # Unit capacitor, then the sampling switch that drives one side of the
    # array. The cold slow case times the comparator and the logic only, so
    # the switch and the array are sized and predicted without it.
    set unit [::aquas::cdac::unit $spec [dict get $budget mim]]
    set load [expr {2 ** ($bits - 1) * [dict get $unit capacitance]}]
    set sizing [dict remove $cases ss_cold]
    ::aquas::bootstrap_switch::use_wiring [::aquas::sizes::read $switch_wiring_path]
    set switch [::aquas::bootstrap_switch::size $spec $sizing $load]
    set switch_predicted [::aquas::bootstrap_switch::predict $spec $sizing $switch $load]
    append text [::aquas::bootstrap_switch::sizes_text $switch $switch_predicted $load]

    set cdac [::aquas::cdac::finish $spec $sizing $unit [dict get $sized devices] [dict get $switch devices] $cdac_wiring \
        $wiring]
    append text [::aquas::cdac::sizes_text $cdac]

    # the logic and drivers on the sizes so far
    set leakage_cases [::aquas::leakage::cases [dict get $spec limits] $tables]
    set logic [::aquas::logic::size $spec $cases $leakage_cases [::aquas::dict_text $text]]
    append text [::aquas::logic::sizes_text $logic]

    # the budget again with the array's own kT/C, error and power
    set power [dict create]
    foreach name {tt ff} {
        dict set power $name [expr {1e6 * [dict get $cdac corners $name power]}]
    }
    set array [dict create side_F $load unit_F [dict get $unit capacitance] error_lsb [dict get $cdac error] power_uw $power]
    set sized_budget [::aquas::budget::compute $spec $array]

    set report [join [list "error budget, allocations:" [::aquas::budget::report $budget] "" \
        "error budget with the sized array:" [::aquas::budget::report $sized_budget] "" \
        [::aquas::comparator::report $sized $predicted $spec] "" \
        [::aquas::bootstrap_switch::report $switch $switch_predicted $spec $load] "" \
        [::aquas::cdac::report $cdac $predicted $spec] "" \
        [::aquas::logic::report $logic $spec]] \n]
    return [list $text $report]
}
