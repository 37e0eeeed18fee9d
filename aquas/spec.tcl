namespace eval ::aquas::spec {
    # entry and its kind, one level of nesting
    variable entries {
        limits path
        resolution bits
        supply positive
        sample_rate positive
        signal {amplitude fraction least_gain fraction}
        budget {comparator_noise positive switch_distortion positive settling_tau positive kt_c positive cdac_error positive}
        timing {bit_window positive decision positive logic positive reset positive}
        digital {wn positive wp positive l positive}
        cdac {split count}
    }
}

proc ::aquas::spec::check {path name kind value} {
    set where "specification $path: $name"
    switch -- $kind {
        path {
            if {![file readable $value]} {
                error "$where: file '$value' cannot be read"
            }
        }
        bits {
            if {![string is integer -strict $value] || $value < 2 || $value > 16} {
                error "$where '$value' is not a whole number of bits from 2 to 16"
            }
        }
        count {
            if {![string is integer -strict $value] || $value < 0} {
                error "$where '$value' is not a whole number of at least 0"
            }
        }
        positive {
            if {![string is double -strict $value] || $value <= 0} {
                error "$where '$value' is not a positive number"
            }
        }
        fraction {
            if {![string is double -strict $value] || $value <= 0 || $value > 1} {
                error "$where '$value' is not a fraction of full scale above 0 and at most 1"
            }
        }
        default {
            if {[catch {dict size $value}]} {
                error "$where is not a dict"
            }
            dict for {key inner} $kind {
                if {![dict exists $value $key]} {
                    error "specification $path: no entry $name.$key"
                }
                check $path $name.$key $inner [dict get $value $key]
            }
            foreach key [dict keys $value] {
                if {![dict exists $kind $key]} {
                    error "specification $path: unknown entry $name.$key"
                }
            }
        }
    }
}

# The specification as a dict, every entry checked
proc ::aquas::spec::read {path} {
    variable entries
    set body [::aquas::dict_file $path "specification"]
    dict for {name kind} $entries {
        if {![dict exists $body $name]} {
            error "specification $path: no entry $name"
        }
        check $path $name $kind [dict get $body $name]
    }
    foreach name [dict keys $body] {
        if {![dict exists $entries $name]} {
            error "specification $path: unknown entry $name"
        }
    }

    # the conversion fits the low half of the clock
    set bits [dict get $body resolution]
    set timing [dict get $body timing]
    set conversion [expr {0.5 / [dict get $body sample_rate]}]
    if {$bits * [dict get $timing bit_window] > $conversion * (1 + 1e-9)} {
        error "specification $path: timing.bit_window: $bits bits of [dict get $timing bit_window] s\
            do not fit the $conversion s low half of the clock"
    }
    set settling [expr {[dict get $timing bit_window] - [dict get $timing decision] - [dict get $timing logic]}]
    if {$settling <= 0} {
        error "specification $path: timing.decision and timing.logic leave no time in the bit window to settle"
    }
    if {[dict get $timing reset] > $settling} {
        error "specification $path: timing.reset [dict get $timing reset] s is longer than the\
            [format %.3g $settling] s in which the array settles"
    }
    # the array's range holds the test signal
    if {[dict get $body signal least_gain] <= [dict get $body signal amplitude]} {
        error "specification $path: signal.least_gain [dict get $body signal least_gain] is not above\
            the amplitude [dict get $body signal amplitude] of the test signal"
    }

    # each split capacitor must halve into whole units
    if {[dict get $body cdac split] > $bits - 2} {
        error "specification $path: cdac.split [dict get $body cdac split] leaves no whole unit in\
            each half of a split capacitor of a $bits bit array, at most [expr {$bits - 2}]"
    }
    set least [expr {log(2.0 ** $bits)}]
    if {[dict get $body budget settling_tau] < $least} {
        error "specification $path: budget.settling_tau [dict get $body budget settling_tau]\
            is below ln(2^$bits) = [format %.3f $least] time constants"
    }
    return $body
}
