namespace eval ::aquas::leakage {}

# Leakage cases of a limits file in the form the sizer's lookups take:
# name -> {name tables process vdd temp ...}
proc ::aquas::leakage::cases {limits tables} {
    set result [dict create]
    dict for {name corner} [::aquas::corners::leakage_cases [::aquas::corners::read $limits]] {
        dict set result $name [dict merge $corner [dict create name $name tables $tables]]
    }
    return $result
}

# Off current in amperes of devices that are off (VGS = 0) with the whole
# supply of the case across them. Each is read at its own finger width and
# length, at VDS = vdd and VSB = 0, and counted w x count times.
proc ::aquas::leakage::sum {case devices} {
    foreach key {name tables vdd} {
        if {![dict exists $case $key]} {
            error "leakage: the case has no $key"
        }
    }
    set name [dict get $case name]
    set vdd [dict get $case vdd]

    set total 0.0
    foreach device $devices {
        if {[catch {dict size $device}] || ![dict exists $device name]} {
            error "leakage: a device at $name is not a dict with a name: $device"
        }
        set label [dict get $device name]
        foreach key {model w l count} {
            if {![dict exists $device $key]} {
                error "leakage: device $label at $name has no $key"
            }
        }
        set model [dict get $device model]
        foreach key {w l} {
            set value [dict get $device $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "leakage: device $label at $name: $key '$value' is not a positive number of um"
            }
        }
        set count [dict get $device count]
        if {![string is integer -strict $count] || $count < 1} {
            error "leakage: device $label at $name: count '$count' is not a whole number of at least 1"
        }

        set width [dict get $device w]
        if {[catch {
            ::aquas::sizer::get $case $model ioff_w [dict get $device l] $width -vgs 0 -vds $vdd -vsb 0
        } off]} {
            error "leakage: device $label ($model) at $name: $off"
        }
        if {!($off > 0)} {
            error "leakage: device $label ($model) at $name: the tables give no off current (ioff_w $off A/um)"
        }
        set total [expr {$total + $width * $count * $off}]
    }
    return $total
}

# The sum at every case, held to a limit in amperes:
# {worst CASE amps A sums {CASE A ...}}
proc ::aquas::leakage::check {cases devices limit} {
    if {![string is double -strict $limit] || $limit <= 0} {
        error "leakage: limit '$limit' is not a positive current"
    }
    if {[dict size $cases] == 0} {
        error "leakage: no case"
    }

    set sums [dict create]
    set worst ""
    dict for {name case} $cases {
        set amps [sum [dict replace $case name $name] $devices]
        dict set sums $name $amps
        if {$worst eq "" || $amps > [dict get $sums $worst]} {
            set worst $name
        }
    }

    set amps [dict get $sums $worst]
    if {$amps > $limit} {
        set figures [join [lmap {name value} $sums {format "%s %.4g A" $name $value}] ", "]
        error "leakage: $worst leaks [format %.4g $amps] A in power-down, above the limit of\
            [format %.4g $limit] A ($figures)"
    }
    return [dict create worst $worst amps $amps sums $sums]
}
