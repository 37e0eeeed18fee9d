namespace eval ::aquas::cdac {}

# Common mode after monotonic steps first..last with a common-mode decrease,
# v'cm = vcm (1 - sum from i = first to last of 2^-i) (SAR ADC in 22 nm FDSOI,
# section 3.3, Eq. (3.1))
proc ::aquas::cdac::common_mode {vcm first last} {
    foreach {name value} [list vcm $vcm first $first last $last] {
        if {![string is double -strict $value]} {
            error "cdac: common mode: $name '$value' is not a number"
        }
    }
    if {![string is integer -strict $first] || ![string is integer -strict $last] || $first < 1} {
        error "cdac: common mode: the bit range $first to $last is not of whole numbers from 1"
    }
    set sum 0.0
    for {set i $first} {$i <= $last} {incr i} {
        set sum [expr {$sum + 2.0 ** -$i}]
    }
    return [expr {$vcm * (1 - $sum)}]
}

# Steps of the array that fall on one side only. Decision k moves the
# capacitor of 2^(N-1-k) units, so decisions 1 to N-1 move plates and the
# last decision moves none. The split MSBs hold the common mode.
proc ::aquas::cdac::monotonic_steps {bits split} {
    return [list [expr {$split + 1}] [expr {$bits - 1}]]
}

# Lowest input common mode of the comparator over the supply, reached at the
# last decision, with the input common mode at half the supply
proc ::aquas::cdac::lowest_mode {spec} {
    return [common_mode 0.5 {*}[monotonic_steps [dict get $spec resolution] [dict get $spec cdac split]]]
}
