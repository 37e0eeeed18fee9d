namespace eval ::aquas::budget {
    variable boltzmann 1.380649e-23
}

# Leading numbers of the named parameters in the text of one kit file, as a
# dict name -> number. A braced value gives its nominal, the number before
# the corner term, or with `corner` set the nominal plus the corner term at
# the kit's corner_factor of 1.
proc ::aquas::budget::parameters {text path names {corner 0}} {
    set number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match {\**} [string trimleft $line]]} continue
        foreach name $names {
            if {![regexp -nocase "^\\s*(?:\\.param\\s+|\\+\\s*)$name\\s*=\\s*(.*)\$" $line -> value]} continue
            set value [string trim $value]
            if {$corner && [string match "\{*corner_factor*" $value]} {
                if {![regexp "^\\{($number_pattern)\\+corner_factor\\*($number_pattern)\\}" $value -> nominal shift]} {
                    error "budget: $path:$number: cannot read $name '$value'"
                }
                set figure [expr {$nominal + $shift}]
            } elseif {![regexp "^\\{($number_pattern)(?:\\}|\[-+\])" $value -> figure]
                && ![regexp "^($number_pattern)(?:\[\\s;\]|\$)" $value -> figure]} {
                error "budget: $path:$number: cannot read $name '$value'"
            }
            if {[dict exists $found $name]} {
                error "budget: $path:$number: $name is set a second time"
            }
            dict set found $name $figure
        }
    }

    foreach name $names {
        if {![dict exists $found $name]} {
            error "budget: $path has no entry $name"
        }
    }
    return $found
}

# Figures of one kit file's named parameters
proc ::aquas::budget::kit_parameters {path names {corner 0}} {
    if {![file readable $path]} {
        error "budget: kit file $path cannot be read for [join $names {, }]"
    }
    return [parameters [join [::aquas::file_lines $path "kit file"] \n] $path $names $corner]
}

# MIM capacitor of the kit at a corner of its capacitor parameters (nom,
# high or low): {density F/um2 dw um matching relative*um}
proc ::aquas::budget::mim {kit {corner nom}} {
    if {$corner ni {nom high low}} {
        error "budget: no MIM corner '$corner' (nom, high, low)"
    }
    set folder [file join [file dirname [::aquas::ngspice::library $kit]] continuous]
    set global_path [file join $folder models_global.spice]
    set cap_path [file join $folder parameters_cap_$corner.spice]
    set global [kit_parameters $global_path sw_mm_cmim]
    set cap [kit_parameters $cap_path {sw_cap_mim_ca sw_cap_mim_dw} 1]

    foreach {path name figure} [list $global_path sw_mm_cmim [dict get $global sw_mm_cmim] \
            $cap_path sw_cap_mim_ca [dict get $cap sw_cap_mim_ca]] {
        if {$figure <= 0} {
            error "budget: $path: $name '$figure' is not a positive number"
        }
    }

    # the kit gives dw in metres and w, l in um
    return [dict create density [expr {double([dict get $cap sw_cap_mim_ca])}] \
        dw [expr {1e6 * [dict get $cap sw_cap_mim_dw]}] \
        matching [expr {double([dict get $global sw_mm_cmim])}]]
}

# Mean square mismatch error of the differential array in LSB^2. Each side
# holds weights 2^i units for i = 0..bits-2 and one dummy unit, and one unit
# is one LSB of the differential output. Every code is counted, each side's
# error taken after normalising to its own total. Monotonic switching moves
# one side per decision, so the sides carry complementary codes and their
# errors add: the result is twice one side's.
proc ::aquas::budget::mismatch {bits sigma} {
    set weights [expr {$bits - 1}]
    set codes [expr {2 ** $weights}]
    set sum 0.0
    for {set code 0} {$code < $codes} {incr code} {
        set x [expr {double($code) / $codes}]
        set square [expr {$x ** 2}]
        for {set i 0} {$i < $weights} {incr i} {
            set square [expr {$square + 2 ** $i * ((($code >> $i) & 1) - $x) ** 2}]
        }
        set sum [expr {$sum + $square}]
    }
    return [expr {2 * $sigma ** 2 * $sum / $codes}]
}

# Error budget of a checked specification. Without an array, kT/C and the
# CDAC error stand at their allocations. With the sized array, a dict of
# side_F (one side's capacitance), unit_F, error_lsb (rms) and power_uw
# (corner -> switching power), they are that array's figures.
proc ::aquas::budget::compute {spec {array ""}} {
    variable boltzmann
    set bits [dict get $spec resolution]
    set vdd [dict get $spec supply]
    set amplitude [dict get $spec signal amplitude]
    set allocations [dict get $spec budget]
    set limits [dict get $spec limits]

    # limits and kit
    set corners [::aquas::corners::read $limits]
    if {![dict exists $corners tt]} {
        error "budget: limits file $limits has no corner tt"
    }
    set temp [dict get $corners tt temp]
    if {![string is double -strict $temp]} {
        error "budget: corner tt of $limits has temp '$temp', not a number"
    }
    set target [::aquas::corners::limit $limits enob min]
    set ceiling [::aquas::corners::limit $limits comparator_noise max]

    # The row is in mV and the allocation in V; the slack keeps an allocation
    # written exactly at the row from failing on the change of unit.
    set comparator [dict get $allocations comparator_noise]
    if {$comparator * 1e3 > $ceiling * (1 + 1e-9)} {
        error "budget: budget.comparator_noise [expr {$comparator * 1e3}] mV rms is above\
            the $ceiling mV rms of row comparator_noise"
    }
    set mim [mim [::aquas::corners::kit $limits]]

    # kT/C of both sides and the CDAC error
    set lsb [expr {2.0 * $vdd / 2 ** $bits}]
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    if {$array eq ""} {
        set kt_c [expr {([dict get $allocations kt_c] / $lsb) ** 2}]
        set cdac [expr {[dict get $allocations cdac_error] ** 2}]
    } else {
        set kt_c [expr {2 * $kt / [dict get $array side_F] / $lsb ** 2}]
        set cdac [expr {[dict get $array error_lsb] ** 2}]
    }

    # powers in LSB^2
    set residual [expr {2 ** ($bits - 1) * exp(-[dict get $allocations settling_tau])}]
    set powers [dict create \
        quantisation [expr {1 / 12.0}] \
        kt_c $kt_c \
        comparator [expr {($comparator / $lsb) ** 2}] \
        cdac_mismatch $cdac \
        settling [expr {$residual ** 2}] \
        switch_distortion [expr {[dict get $allocations switch_distortion] ** 2}]]

    set sources [dict create]
    set total 0.0
    set largest ""
    dict for {name power} $powers {
        dict set sources $name [dict create lsb2 $power lsb_rms [expr {sqrt($power)}] \
            mv_rms [expr {1e3 * sqrt($power) * $lsb}]]
        set total [expr {$total + $power}]
        if {$largest eq "" || $power > [dict get $powers $largest]} {
            set largest $name
        }
    }

    # SNDR and ENOB
    set signal [expr {$amplitude * $vdd / sqrt(2) / $lsb}]
    set sndr [expr {10 * log10($signal ** 2 / $total)}]
    set enob [expr {($sndr - 1.76) / 6.02}]
    set allowed [expr {1e3 * $signal * $lsb / 10 ** ((6.02 * $target + 1.76) / 20)}]
    if {$enob < $target} {
        error "budget: ENOB [format %.2f $enob] bit is below the target of $target bit of row enob,\
            the largest source is $largest at [format %.4f [dict get $powers $largest]] LSB^2"
    }

    set budget [dict create lsb_v $lsb temp $temp mim $mim sources $sources total_lsb2 $total rms_lsb [expr {sqrt($total)}] \
        rms_mv [expr {1e3 * sqrt($total) * $lsb}] allowed_mv $allowed signal_lsb $signal \
        sndr_db $sndr enob $enob target $target margin [expr {$enob - $target}]]
    if {$array ne ""} {
        dict set budget unit_fF [expr {1e15 * [dict get $array unit_F]}]
        dict set budget side_pF [expr {1e12 * [dict get $array side_F]}]
        dict set budget power_uw [dict get $array power_uw]
    }
    return $budget
}

# The budget as a text table
proc ::aquas::budget::report {budget} {
    set lines [list [format "%-18s %10s %9s %9s" source LSB^2 "LSB rms" "mV rms"]]
    dict for {name source} [dict get $budget sources] {
        lappend lines [format "%-18s %10.6f %9.4f %9.4f" $name \
            [dict get $source lsb2] [dict get $source lsb_rms] [dict get $source mv_rms]]
    }
    lappend lines [format "%-18s %10.6f %9.4f %9.4f" sum \
        [dict get $budget total_lsb2] [dict get $budget rms_lsb] [dict get $budget rms_mv]]
    lappend lines [format "%-18s %10s %9s %9.4f" "allowed at target" "" "" [dict get $budget allowed_mv]]
    lappend lines ""
    lappend lines [format "%-18s %10.2f dB" SNDR [dict get $budget sndr_db]]
    lappend lines [format "%-18s %10.2f bit" ENOB [dict get $budget enob]]
    lappend lines [format "%-18s %10.2f bit" target [dict get $budget target]]
    lappend lines [format "%-18s %10.2f bit" margin [dict get $budget margin]]
    if {[dict exists $budget side_pF]} {
        lappend lines "" [format "%-18s %10.4g fF" "unit capacitor" [dict get $budget unit_fF]]
        lappend lines [format "%-18s %10.4g pF" "array side" [dict get $budget side_pF]]
        dict for {corner power} [dict get $budget power_uw] {
            lappend lines [format "%-18s %10.3f uW" "CDAC power $corner" $power]
        }
    }
    return [join $lines \n]
}

# Budget of a specification file
proc ::aquas::budget::run {path} {
    return [compute [::aquas::spec::read $path]]
}
