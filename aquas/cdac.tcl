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

namespace eval ::aquas::cdac {
    variable sides {p n}

    # The unit is a square MIM capacitor, drawn on the sizer's grid. Magic's
    # rule capm.1 of the kit gives its least width.
    variable side_least 1.0

    # matching Monte Carlo
    variable seed 1
    variable search_low 0.05
    variable search_high 30.0

    # ramp of the ideal model, in points a code
    variable ramp_points 8

    # The sampled sine must stay inside the array's range, which the
    # top-plate parasitics shrink, by this many LSB.
    variable range_margin 1

    # devices of the bottom-plate inverters
    variable driver_models {n nfet_01v8_lvt p pfet_01v8_lvt}
}

# Bottom plates of one side in switching order, name -> units. Decision k
# moves the capacitor of 2^(N-1-k) units; a split capacitor is two halves,
# h starting at vdd and l at vss. The dummy unit makes the side 2^(N-1).
proc ::aquas::cdac::plates {bits split} {
    set plates [dict create]
    for {set k 1} {$k < $bits} {incr k} {
        set units [expr {2 ** ($bits - 1 - $k)}]
        if {$k <= $split} {
            dict set plates ${k}h [expr {$units / 2}]
            dict set plates ${k}l [expr {$units / 2}]
        } else {
            dict set plates $k $units
        }
    }
    dict set plates dummy 1
    return $plates
}

# Bottom-plate states while the input is tracked, 1 for vdd. The monotonic
# plates start high, so that the common mode falls.
proc ::aquas::cdac::initial {plates} {
    return [dict map {name units} $plates {
        expr {[string match *l $name] || $name eq "dummy" ? 0 : 1}
    }]
}

# Switching scheme: decision -> outcome -> moves {side plate direction}.
# Outcome p is the positive top plate above the negative one, bit 1, and
# the step takes that difference down.
proc ::aquas::cdac::scheme {bits split} {
    set scheme [dict create]
    for {set k 1} {$k <= $bits} {incr k} {
        set moves [dict create p {} n {}]
        if {$k < $bits} {
            foreach {high low} {p n n p} {
                if {$k <= $split} {
                    dict set moves $high [list [list $high ${k}h down] [list $low ${k}l up]]
                } else {
                    dict set moves $high [list [list $high $k down]]
                }
            }
        }
        dict set scheme $k $moves
    }
    return $scheme
}

# A scheme that can drive the array: every decision with both outcomes,
# each plate moved away from its tracking state, and no plate moved twice
# on any path through the decisions
proc ::aquas::cdac::check_scheme {bits plates initial scheme} {
    variable sides
    if {[catch {dict size $scheme}]} {
        error "cdac: the switching scheme is not a dict"
    }
    foreach decision [dict keys $scheme] {
        if {![string is integer -strict $decision] || $decision < 1 || $decision > $bits} {
            error "cdac: the switching scheme has decision '$decision', not one of 1 to $bits"
        }
    }
    set moved [dict create]
    for {set decision 1} {$decision <= $bits} {incr decision} {
        if {![dict exists $scheme $decision]} {
            error "cdac: the switching scheme has no decision $decision"
        }
        set outcomes [dict get $scheme $decision]
        if {[catch {dict size $outcomes}] || [lsort [dict keys $outcomes]] ne {n p}} {
            error "cdac: decision $decision of the switching scheme does not give outcomes p and n"
        }
        dict for {outcome moves} $outcomes {
            set here {}
            foreach move $moves {
                if {[llength $move] != 3} {
                    error "cdac: decision $decision, outcome $outcome: move '$move' is not side, plate and direction"
                }
                lassign $move side plate direction
                if {$side ni $sides} {
                    error "cdac: decision $decision, outcome $outcome: side '$side' is not p or n"
                }
                if {![dict exists $plates $plate]} {
                    error "cdac: decision $decision, outcome $outcome: no plate '$plate'"
                }
                set from [expr {[dict get $initial $plate] ? "high" : "low"}]
                if {$direction ni {up down} || ($direction eq "down") != ($from eq "high")} {
                    error "cdac: decision $decision, outcome $outcome: plate $plate of side $side starts $from\
                        and cannot move '$direction'"
                }
                if {"$side $plate" in $here} {
                    error "cdac: decision $decision, outcome $outcome: plate $plate of side $side moves twice"
                }
                lappend here "$side $plate"
                if {[dict exists $moved "$side $plate"] && [dict get $moved "$side $plate"] != $decision} {
                    error "cdac: plate $plate of side $side moves at decisions [dict get $moved "$side $plate"]\
                        and $decision"
                }
                dict set moved "$side $plate" $decision
            }
        }
    }
    return $scheme
}

# An ideal array: {bits vref units capacitance {p {plate F ...} n {...}}
# parasitic {p F n F} initial scheme}, both sides alike
proc ::aquas::cdac::array {bits vref units capacitance initial scheme parasitic} {
    return [dict create bits $bits vref $vref units $units capacitance [dict create p $capacitance n $capacitance] \
        parasitic [dict create p $parasitic n $parasitic] initial $initial scheme $scheme]
}

# The ideal array of a resolution and split, from unit weights and a unit
proc ::aquas::cdac::model {bits split unit vref {parasitic 0.0}} {
    set plates [plates $bits $split]
    set initial [initial $plates]
    set scheme [check_scheme $bits $plates $initial [scheme $bits $split]]
    set capacitance [dict map {name units} $plates {expr {$units * $unit}}]
    return [array $bits $vref $plates $capacitance $initial $scheme $parasitic]
}

proc ::aquas::cdac::total {model side} {
    set sum [dict get $model parasitic $side]
    foreach value [dict values [dict get $model capacitance $side]] {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# Top-plate steps of every decision and outcome: decision -> outcome ->
# {p dv n dv}. A plate moves once, from its tracking state, so a step does
# not depend on the path that led to it.
proc ::aquas::cdac::steps {model} {
    set vref [dict get $model vref]
    set plates [dict create]
    foreach side {p n} {
        set other [expr {$side eq "p" ? "n" : "p"}]
        set total [total $model $side]
        dict for {plate value} [dict get $model capacitance $side] {
            dict set plates $side $plate [dict create $side [expr {$vref * $value / $total}] $other 0.0]
        }
    }
    return [scheme_steps [dict get $model scheme] $plates]
}

# Top-plate steps of every decision and outcome from the step that each
# plate gives both top plates when it moves up, side -> plate -> {p dv n dv}
proc ::aquas::cdac::scheme_steps {scheme plates} {
    set steps [dict create]
    dict for {decision outcomes} $scheme {
        dict for {outcome moves} $outcomes {
            set change [dict create p 0.0 n 0.0]
            foreach move $moves {
                lassign $move side plate direction
                set sign [expr {$direction eq "up" ? 1.0 : -1.0}]
                foreach top {p n} {
                    dict set change $top [expr {[dict get $change $top] + $sign * [dict get $plates $side $plate $top]}]
                }
            }
            dict set steps $decision $outcome $change
        }
    }
    return $steps
}

# Code of a differential input with the top plates sampled at vcm +- vd / 2,
# and the final top-plate voltages: {code p n}
proc ::aquas::cdac::convert {model steps vd {vcm ""}} {
    if {$vcm eq ""} {
        set vcm [expr {[dict get $model vref] / 2.0}]
    }
    set top [dict create p [expr {$vcm + $vd / 2.0}] n [expr {$vcm - $vd / 2.0}]]
    set code 0
    for {set decision 1} {$decision <= [dict get $model bits]} {incr decision} {
        set outcome [expr {[dict get $top p] > [dict get $top n] ? "p" : "n"}]
        set code [expr {2 * $code + ($outcome eq "p")}]
        dict for {side change} [dict get $steps $decision $outcome] {
            dict set top $side [expr {[dict get $top $side] + $change}]
        }
    }
    return [list $code [dict get $top p] [dict get $top n]]
}

# Charge that the reference delivers while the plates of one side move
# together: each plate at vref afterwards takes C (dVbottom - dVtop).
proc ::aquas::cdac::drawn {model side states targets} {
    set vref [dict get $model vref]
    set total [total $model $side]
    set shift 0.0
    dict for {plate target} $targets {
        set shift [expr {$shift + ($target - [dict get $states $plate]) * $vref
            * [dict get $model capacitance $side $plate] / $total}]
    }
    set charge 0.0
    dict for {plate state} $states {
        set after [expr {[dict exists $targets $plate] ? [dict get $targets $plate] : $state}]
        if {$after} {
            set charge [expr {$charge + [dict get $model capacitance $side $plate]
                * (($after - $state) * $vref - $shift)}]
        }
    }
    return $charge
}

# Energy that the reference delivers in one conversion of an input and in
# the return of the plates to their tracking states: {conversion reset}
proc ::aquas::cdac::energy {model vd} {
    set vref [dict get $model vref]
    set bits [dict get $model bits]
    set code [lindex [convert $model [steps $model] $vd] 0]
    set states [dict create p [dict get $model initial] n [dict get $model initial]]
    set conversion 0.0
    for {set decision 1} {$decision <= $bits} {incr decision} {
        set outcome [expr {($code >> ($bits - $decision)) & 1 ? "p" : "n"}]
        set targets [dict create p {} n {}]
        foreach move [dict get $model scheme $decision $outcome] {
            lassign $move side plate direction
            dict set targets $side $plate [expr {$direction eq "up"}]
        }
        foreach side {p n} {
            if {![dict size [dict get $targets $side]]} continue
            set conversion [expr {$conversion + $vref * [drawn $model $side [dict get $states $side] [dict get $targets $side]]}]
            dict for {plate state} [dict get $targets $side] {
                dict set states $side $plate $state
            }
        }
    }
    set reset 0.0
    foreach side {p n} {
        set reset [expr {$reset + $vref * [drawn $model $side [dict get $states $side] [dict get $model initial]]}]
    }
    return [list $conversion $reset]
}

# Mean energy a conversion over the middle of every code, {conversion reset}
proc ::aquas::cdac::mean_energy {model} {
    set codes [expr {2 ** [dict get $model bits]}]
    set vref [dict get $model vref]
    set conversion 0.0
    set reset 0.0
    for {set code 0} {$code < $codes} {incr code} {
        lassign [energy $model [expr {$vref * (2.0 * $code + 1 - $codes) / $codes}]] one two
        set conversion [expr {$conversion + $one}]
        set reset [expr {$reset + $two}]
    }
    return [list [expr {$conversion / $codes}] [expr {$reset / $codes}]]
}

# The array with its wiring as a network of capacitors, node -> {other ->
# F}, both directions listed. Each unit joins its side's top plate to its
# plate's bottom-plate wire, the dummy's to vss. The wiring table and the
# extra load on each top plate, {p F n F} to vss and between F from one top
# plate to the other, add to it.
proc ::aquas::cdac::network {model wiring extra} {
    set network [dict create]
    set add [list apply {{network first second farads} {
        set network [::aquas::wiring::add $network $first $second $farads]
        ::aquas::wiring::add $network $second $first $farads
    }}]
    foreach side {p n} {
        dict for {plate farads} [dict get $model capacitance $side] {
            set network [{*}$add $network top$side [wire $side $plate] $farads]
        }
        set network [{*}$add $network top$side vss [dict get $extra $side]]
    }
    if {[dict exists $extra between]} {
        set network [{*}$add $network topp topn [dict get $extra between]]
    }
    dict for {node others} $wiring {
        dict for {other farads} $others {
            if {$other ne "vss" && [string compare $node $other] > 0} continue
            set network [{*}$add $network $node $other $farads]
        }
    }
    return $network
}

proc ::aquas::cdac::wire {side plate} {
    return [expr {$plate eq "dummy" ? "vss" : "bot${side}_$plate"}]
}

# Bottom-plate wires of one side that a driver moves, plate -> node
proc ::aquas::cdac::wires {model side} {
    set wires [dict create]
    foreach plate [dict keys [dict get $model capacitance $side]] {
        if {$plate ne "dummy"} {
            dict set wires $plate [wire $side $plate]
        }
    }
    return $wires
}

proc ::aquas::cdac::node_total {network node} {
    return [::tcl::mathop::+ 0.0 {*}[dict values [dict get $network $node]]]
}

# Step of both floating top plates for a bottom-plate wire that moves by
# one volt while every other wire holds, from charge conservation on the
# two top plates: {p dV n dV}
proc ::aquas::cdac::network_step {network node} {
    set cpp [node_total $network topp]
    set cnn [node_total $network topn]
    set cpn [expr {[dict exists $network topp topn] ? [dict get $network topp topn] : 0.0}]
    set bp [expr {[dict exists $network topp $node] ? [dict get $network topp $node] : 0.0}]
    set bn [expr {[dict exists $network topn $node] ? [dict get $network topn $node] : 0.0}]
    set determinant [expr {$cpp * $cnn - $cpn ** 2}]
    return [dict create p [expr {($bp * $cnn + $cpn * $bn) / $determinant}] \
        n [expr {($bn * $cpp + $cpn * $bp) / $determinant}]]
}

# Steps of both top plates for every plate moving up by vref, side ->
# plate -> {p dV n dV}, the form that scheme_steps takes
proc ::aquas::cdac::network_plates {model network} {
    set vref [dict get $model vref]
    set plates [dict create]
    foreach side {p n} {
        dict for {plate node} [wires $model $side] {
            set step [network_step $network $node]
            dict set plates $side $plate [dict map {top value} $step {expr {$vref * $value}}]
        }
    }
    return $plates
}

# Gain of each side: its own steps over vref against the share of its
# units that move, as the weights bench reads it
proc ::aquas::cdac::network_gain {model plates} {
    set gains [dict create]
    foreach side {p n} {
        set total 0
        set moved 0
        set sum 0.0
        dict for {plate units} [dict get $model units] {
            incr total $units
            if {$plate eq "dummy"} continue
            incr moved $units
            set sum [expr {$sum + [dict get $plates $side $plate $side]}]
        }
        dict set gains $side [expr {$sum / [dict get $model vref] * $total / $moved}]
    }
    return $gains
}

# Charge that each bottom-plate wire takes from its driver when one wire
# moves up by one volt, node -> moving node -> C. The moving wire's own
# entry is its driver's load.
proc ::aquas::cdac::network_charges {network nodes} {
    set steps [dict create]
    foreach node $nodes {
        dict set steps $node [network_step $network $node]
    }
    set charges [dict create]
    foreach node $nodes {
        foreach moving $nodes {
            set step [dict get $steps $moving]
            set charge [expr {$node eq $moving ? [node_total $network $node] : 0.0}]
            foreach top {p n} {
                if {[dict exists $network $node top$top]} {
                    set charge [expr {$charge - [dict get $network $node top$top] * [dict get $step $top]}]
                }
            }
            if {$node ne $moving && [dict exists $network $node $moving]} {
                set charge [expr {$charge - [dict get $network $node $moving]}]
            }
            dict set charges $node $moving $charge
        }
    }
    return $charges
}

# Load of each plate's driver: its wire's charge for a move of one volt
# while the other wires hold and the top plates float, plate -> F
proc ::aquas::cdac::network_loads {model network side} {
    dict map {plate node} [wires $model $side] {
        dict get [network_charges $network [list $node]] $node $node
    }
}

# Energy that the reference delivers in one conversion of an input and in
# the return of the plates to their tracking states, {conversion reset},
# from the network's steps and charges. Every wire at vref after a move
# takes its charge from the reference.
proc ::aquas::cdac::network_energy {model steps charges vd} {
    set vref [dict get $model vref]
    set bits [dict get $model bits]
    set code [lindex [convert $model $steps $vd] 0]
    set states [dict create]
    foreach side {p n} {
        dict for {plate node} [wires $model $side] {
            dict set states $node [dict get $model initial $plate]
        }
    }
    set energy [list apply {{charges vref states targets} {
        set total 0.0
        dict for {node state} $states {
            set after [expr {[dict exists $targets $node] ? [dict get $targets $node] : $state}]
            if {!$after} continue
            dict for {moving target} $targets {
                set sign [expr {$target - [dict get $states $moving]}]
                set total [expr {$total + $sign * $vref ** 2 * [dict get $charges $node $moving]}]
            }
        }
        return $total
    }}]

    set conversion 0.0
    for {set decision 1} {$decision <= $bits} {incr decision} {
        set outcome [expr {($code >> ($bits - $decision)) & 1 ? "p" : "n"}]
        set targets [dict create]
        foreach move [dict get $model scheme $decision $outcome] {
            lassign $move side plate direction
            dict set targets [wire $side $plate] [expr {$direction eq "up"}]
        }
        set conversion [expr {$conversion + [{*}$energy $charges $vref $states $targets]}]
        set states [dict merge $states $targets]
    }
    set targets [dict create]
    foreach side {p n} {
        dict for {plate node} [wires $model $side] {
            if {[dict get $states $node] != [dict get $model initial $plate]} {
                dict set targets $node [dict get $model initial $plate]
            }
        }
    }
    return [list $conversion [{*}$energy $charges $vref $states $targets]]
}

# Mean energy a conversion over the middle of every code, {conversion reset}
proc ::aquas::cdac::network_mean_energy {model network} {
    set nodes [concat [dict values [wires $model p]] [dict values [wires $model n]]]
    set charges [network_charges $network $nodes]
    set steps [scheme_steps [dict get $model scheme] [network_plates $model $network]]
    set codes [expr {2 ** [dict get $model bits]}]
    set vref [dict get $model vref]
    set conversion 0.0
    set reset 0.0
    for {set code 0} {$code < $codes} {incr code} {
        lassign [network_energy $model $steps $charges [expr {$vref * (2.0 * $code + 1 - $codes) / $codes}]] one two
        set conversion [expr {$conversion + $one}]
        set reset [expr {$reset + $two}]
    }
    return [list [expr {$conversion / $codes}] [expr {$reset / $codes}]]
}

# Codes of a slow ramp over the whole differential range
proc ::aquas::cdac::ramp {model {points ""}} {
    variable ramp_points
    if {$points eq ""} {
        set points $ramp_points
    }
    set count [expr {$points * 2 ** [dict get $model bits]}]
    set vref [dict get $model vref]
    set steps [steps $model]
    set codes {}
    for {set i 0} {$i < $count} {incr i} {
        lappend codes [lindex [convert $model $steps [expr {$vref * (2.0 * $i + 1 - $count) / $count}]] 0]
    }
    return $codes
}

# Runs of a code sequence: {missing repeated transitions}. A ramp must give
# every code in one run, in order.
proc ::aquas::cdac::runs {codes bits} {
    set seen [dict create]
    set transitions 0
    set previous ""
    set repeated {}
    foreach code $codes {
        if {$code eq $previous} continue
        if {$previous ne ""} {
            incr transitions
        }
        if {[dict exists $seen $code] && $code ni $repeated} {
            lappend repeated $code
        }
        dict set seen $code 1
        set previous $code
    }
    set missing {}
    for {set code 0} {$code < 2 ** $bits} {incr code} {
        if {![dict exists $seen $code]} {
            lappend missing $code
        }
    }
    set ordered [expr {[lsort -integer [dict keys $seen]] eq [dict keys $seen]}]
    return [dict create missing $missing repeated [lsort -integer $repeated] transitions $transitions ordered $ordered]
}

# The ramp test: every code exactly once and in order, else an error
proc ::aquas::cdac::ramp_test {model} {
    set bits [dict get $model bits]
    set codes [ramp $model]
    set runs [runs $codes $bits]
    set problems {}
    foreach {key words} {missing "missing codes" repeated "codes given twice"} {
        set list [dict get $runs $key]
        if {[llength $list]} {
            lappend problems "[llength $list] $words ([join [lrange $list 0 7] {, }][expr {[llength $list] > 8 ? ", ..." : ""}])"
        }
    }
    if {![dict get $runs ordered]} {
        lappend problems "codes out of order"
    }
    if {![llength $problems]} {
        return [dict get $runs transitions]
    }
    error "cdac: ramp of [llength $codes] points: [join $problems {; }]"
}

# Input range of every code through the decision tree: the comparator
# chooses p at decision d when vd lies above minus the steps taken so far,
# so each code lies above the levels where it chose p and below the others.
# Returns a list of {lower upper}, code 0 first. Steps measured on the
# array may stand in for those of the model.
proc ::aquas::cdac::ranges {model {steps ""}} {
    set bits [dict get $model bits]
    if {$steps eq ""} {
        set steps [steps $model]
    }
    set differences {}
    for {set decision 1} {$decision <= $bits} {incr decision} {
        foreach outcome {p n} {
            set change [dict get $steps $decision $outcome]
            lappend differences [expr {[dict get $change p] - [dict get $change n]}]
        }
    }
    set infinite [expr {1e3 * [dict get $model vref]}]
    set ranges {}
    for {set code 0} {$code < 2 ** $bits} {incr code} {
        set lower -$infinite
        set upper $infinite
        set shift 0.0
        for {set decision 1} {$decision <= $bits} {incr decision} {
            set bit [expr {($code >> ($bits - $decision)) & 1}]
            set level [expr {-$shift}]
            if {$bit} {
                set lower [expr {max($lower, $level)}]
            } else {
                set upper [expr {min($upper, $level)}]
            }
            set shift [expr {$shift + [lindex $differences [expr {2 * $decision - 2 + !$bit}]]}]
        }
        lappend ranges [list $lower $upper]
    }
    return $ranges
}

# DNL of the inner codes and INL of the transitions, in LSB of the mean
# step between the first and the last transition: {dnl inl worst rms}
proc ::aquas::cdac::linearity {model {steps ""}} {
    set ranges [ranges $model $steps]
    set codes [llength $ranges]
    set first [lindex $ranges 0 1]
    set last [lindex $ranges end 0]
    set lsb [expr {($last - $first) / ($codes - 2)}]
    if {$lsb <= 0} {
        error "cdac: the array has no range between its first and last transition"
    }
    set dnl {}
    set inl {}
    set worst 0.0
    set square 0.0
    for {set code 1} {$code < $codes} {incr code} {
        lassign [lindex $ranges $code] lower upper
        set error [expr {($lower - $first) / $lsb - ($code - 1)}]
        lappend inl $error
        set square [expr {$square + $error ** 2}]
        if {$code < $codes - 1} {
            set value [expr {max(0.0, $upper - $lower) / $lsb - 1}]
            lappend dnl $value
            set worst [expr {max($worst, abs($value))}]
        }
    }
    return [dict create dnl $dnl inl $inl worst $worst rms [expr {sqrt($square / ($codes - 1))}]]
}

# Standard normal draws for the plates of both sides of `count` arrays, one
# dict side -> plate -> z an array. Tcl's own generator repeats for a seed
# on every platform.
proc ::aquas::cdac::draws {seed count plates} {
    expr {srand($seed)}
    set samples {}
    for {set sample 0} {$sample < $count} {incr sample} {
        set draw [dict create]
        foreach side {p n} {
            foreach plate [dict keys $plates] {
                set u [expr {1.0 - rand()}]
                dict set draw $side $plate [expr {sqrt(-2 * log($u)) * cos(2 * acos(-1) * rand())}]
            }
        }
        lappend samples $draw
    }
    return $samples
}

# The model with each plate off by its draw. A plate of n units varies by
# sigma / sqrt(n), the sum of n independent units of relative sigma.
proc ::aquas::cdac::varied {model sigma draw} {
    foreach side {p n} {
        dict for {plate value} [dict get $model capacitance $side] {
            set units [dict get $model units $plate]
            dict set model capacitance $side $plate \
                [expr {$value * (1 + $sigma / sqrt($units) * [dict get $draw $side $plate])}]
        }
    }
    return $model
}

# Largest abs(DNL) over the drawn arrays and the rms INL over all of them,
# for a unit sigma: {worst rms}
proc ::aquas::cdac::matching {model sigma samples} {
    set worst 0.0
    set square 0.0
    foreach draw $samples {
        set figures [linearity [varied $model $sigma $draw]]
        set worst [expr {max($worst, [dict get $figures worst])}]
        set square [expr {$square + [dict get $figures rms] ** 2}]
    }
    return [list $worst [expr {sqrt($square / [llength $samples])}]]
}

# Relative sigma of a square unit of drawn side s: the kit's mismatch over
# the square root of the area that its model counts
proc ::aquas::cdac::unit_sigma {mim side} {
    return [expr {[dict get $mim matching] / ($side + [dict get $mim dw])}]
}

proc ::aquas::cdac::unit_capacitance {mim side} {
    return [expr {[dict get $mim density] * ($side + [dict get $mim dw]) ** 2}]
}

# Least side on the grid of a square unit of at least a capacitance
proc ::aquas::cdac::side_for {mim capacitance} {
    return [::aquas::sizer::snap [expr {sqrt($capacitance / [dict get $mim density]) - [dict get $mim dw]}]]
}

# Smallest side on the grid for which a figure of the drawn arrays stays
# within a limit; the figure grows as the unit shrinks.
proc ::aquas::cdac::smallest_side {figure limit what} {
    variable search_low
    variable search_high
    set grid $::aquas::sizer::grid
    set low [expr {int(round($search_low / $grid))}]
    set high [expr {int(round($search_high / $grid))}]
    if {[{*}$figure [expr {$high * $grid}]] > $limit} {
        error "cdac: no unit up to $search_high um meets $what"
    }
    if {[{*}$figure [expr {$low * $grid}]] <= $limit} {
        return [expr {$low * $grid}]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$figure [expr {$middle * $grid}]] > $limit} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$high * $grid}]
}

# The unit from the larger of the matching floor (Monte Carlo of the
# arrays), the kT/C allocation and the least width of the MIM rule
proc ::aquas::cdac::unit {spec mim} {
    variable seed
    variable side_least
    set grid $::aquas::sizer::grid
    set bits [dict get $spec resolution]
    set split [dict get $spec cdac split]
    set limits [dict get $spec limits]
    set model [model $bits $split 1.0 1.0]
    set samples [::aquas::corners::limit $limits dnl_mismatch samples]
    set dnl_limit [::aquas::corners::limit $limits dnl_mismatch max]
    set error_limit [dict get $spec budget cdac_error]
    set draws [draws $seed $samples [dict get $model units]]

    set worst_of [list apply {{model mim draws side} {
        lindex [::aquas::cdac::matching $model [::aquas::cdac::unit_sigma $mim $side] $draws] 0
    }} $model $mim $draws]
    set rms_of [list apply {{model mim draws side} {
        lindex [::aquas::cdac::matching $model [::aquas::cdac::unit_sigma $mim $side] $draws] 1
    }} $model $mim $draws]
    set floors [dict create \
        matching [smallest_side $worst_of $dnl_limit "a DNL of $dnl_limit LSB in $samples arrays"] \
        error [smallest_side $rms_of $error_limit "$error_limit LSB rms of CDAC error"]]

    # kT/C of both sides at the typical corner
    set temp [dict get [::aquas::corners::read $limits] tt temp]
    set kt [expr {$::aquas::budget::boltzmann * ($temp + 273.15)}]
    set least [expr {2 * $kt / [dict get $spec budget kt_c] ** 2 / 2 ** ($bits - 1)}]
    dict set floors kt_c [side_for $mim $least]
    dict set floors rule $side_least

    set bound [::aquas::greatest $floors]
    set side [dict get $floors $bound]
    set sigma [unit_sigma $mim $side]
    lassign [matching $model $sigma $draws] worst rms
    set smaller [lindex [matching $model [unit_sigma $mim [expr {$side - $grid}]] $draws] 0]
    return [dict create mim $mim side $side bound $bound floors $floors sigma $sigma \
        capacitance [unit_capacitance $mim $side] dnl $worst error $rms dnl_smaller $smaller \
        samples $samples seed $seed]
}

# Figures of a plate's inverter with the driving device at a VDS: the drain
# capacitance of both devices on the plate, the driving device's current at
# full gate drive and the leakage of the other device, off, against it. Below
# the first VDS of the tables each figure is taken there.
proc ::aquas::cdac::plate_node {case moving length widths vds} {
    variable driver_models
    set vdd [dict get $case vdd]
    set first [lindex $::aquas::gmid::vds_axis 0]
    set other [expr {$moving eq "n" ? "p" : "n"}]
    set on [expr {max($first, $vds)}]
    set off [expr {max($first, $vdd - $vds)}]
    set device [dict get $driver_models $moving]
    set width [dict get $widths $moving]
    set opposite [dict get $driver_models $other]
    set other_width [dict get $widths $other]
    set capacitance [expr {$width * [::aquas::sizer::get $case $device cdd_w $length $width -vgs $vdd -vds $on -vsb 0]
        + $other_width * [::aquas::sizer::get $case $opposite cdd_w $length $other_width -vgs 0 -vds $off -vsb 0]}]
    set current [expr {$width * [::aquas::sizer::get $case $device id_w $length $width -vgs $vdd -vds $on -vsb 0]}]
    set leakage [expr {$other_width * [::aquas::sizer::get $case $opposite id_w $length $other_width -vgs 0 -vds $off -vsb 0]}]
    return [dict create capacitance $capacitance current $current leakage $leakage]
}

# Time for a plate's inverter, gate at full drive, to take its plate from one
# rail to within a residual of the other: (C + Cdd) dV / (I - Ileak) from the
# tables at each device's own finger width, and below the first VDS of the
# tables the driving device as a resistor. Widths are {n um p um}, and moving
# names the driving device.
proc ::aquas::cdac::settling {case moving length widths load residual} {
    variable driver_models
    set vdd [dict get $case vdd]
    set first [lindex $::aquas::gmid::vds_axis 0]
    set count 64
    set time 0.0
    set previous ""
    for {set i 0} {$i <= $count} {incr i} {
        set vds [expr {$vdd - ($vdd - $first) * $i / double($count)}]
        set node [plate_node $case $moving $length $widths $vds]
        set current [expr {[dict get $node current] - [dict get $node leakage]}]
        if {$current <= 0} {
            error "cdac: the [format %g [dict get $widths $moving]] um [dict get $driver_models $moving] of a driver\
                carries no current at [format %.3g $vds] V at [dict get $case name]"
        }
        set slope [expr {($load + [dict get $node capacitance]) / $current}]
        if {$previous ne ""} {
            set time [expr {$time + ($vdd - $first) / $count * ($slope + $previous) / 2}]
        }
        set previous $slope
    }

    # resistor tail, settling on the offset that the leakage leaves
    set resistance [expr {$first / [dict get $node current]}]
    set offset [expr {[dict get $node leakage] * $resistance}]
    if {$offset >= $residual} {
        error "cdac: the leakage against the [format %g [dict get $widths $moving]] um [dict get $driver_models $moving]\
            of a driver holds the plate [format %.3g [expr {1e3 * $offset}]] mV off the rail at [dict get $case name]"
    }
    return [expr {$time + $resistance * ($load + [dict get $node capacitance])
        * log(($first - $offset) / ($residual - $offset))}]
}

# Least width on the grid, from the kit's least, at which the driving device
# settles within the window. The settling time falls as the width grows, so a
# bisection over the grid finds it.
proc ::aquas::cdac::driver_width {case moving length widths load residual window} {
    variable driver_models
    set device [dict get $driver_models $moving]
    set steps [expr {round(1.0 / $::aquas::sizer::grid)}]
    set low [expr {round([dict get $::aquas::sizes::models $device wmin] * $steps)}]
    set widest [lindex [dict get $::aquas::gmid::widths $device] end]
    set high [expr {round($widest * $steps)}]
    set late [list apply {{case moving length widths load residual window width} {
        dict set widths $moving $width
        expr {[::aquas::cdac::settling $case $moving $length $widths $load $residual] > $window}
    }} $case $moving $length $widths $load $residual $window]

    if {![{*}$late [expr {double($low) / $steps}]]} {
        return [expr {double($low) / $steps}]
    }
    if {[{*}$late [expr {double($high) / $steps}]]} {
        error "cdac: a $device of [format %g $widest] um, the widest of the tables, takes\
            [format %.4g [expr {1e15 * $load}]] fF to the residual in more than [format %.3g [expr {1e9 * $window}]] ns\
            at [dict get $case name]"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$late [expr {double($middle) / $steps}]]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {double($high) / $steps}]
}

# Drivers of the bottom plates. The device that makes the plate's move in a
# conversion takes its load, by default its capacitor in series with the
# rest of the side, to
# within 2^-(N+1) of the supply, ln(2^(N+1)) time constants, in the part of
# the bit window left after the decision and the logic, at the slow corner.
# It gets the least width that does so. The other device returns the plate
# while the input is tracked and is taken at the least width.
proc ::aquas::cdac::drivers {spec case model {loads ""}} {
    variable driver_models
    set bits [dict get $spec resolution]
    set timing [dict get $spec timing]
    set length [dict get $spec digital l]
    set window [expr {[dict get $timing bit_window] - [dict get $timing decision] - [dict get $timing logic]}]
    set residual [expr {[dict get $case vdd] * 2.0 ** -($bits + 1)}]
    set total [total $model p]
    set least [dict map {polarity device} $driver_models {dict get $::aquas::sizes::models $device wmin}]
    set drivers [dict create]
    dict for {plate value} [dict get $model capacitance p] {
        if {$plate eq "dummy"} continue
        if {$loads eq ""} {
            set load [expr {$value * ($total - $value) / $total}]
        } else {
            set load [dict get $loads $plate]
        }
        set moving [expr {[dict get $model initial $plate] ? "n" : "p"}]
        set widths $least
        dict set widths $moving [driver_width $case $moving $length $widths $load $residual $window]

        set entry [dict create load_fF [expr {1e15 * $load}] \
            settle_ns [expr {1e9 * [settling $case $moving $length $widths $load $residual]}]]
        dict for {polarity device} $driver_models {
            dict set entry $polarity [dict create model $device w [dict get $widths $polarity] l $length fingers 1 count 1]
        }
        dict set drivers $plate $entry
    }
    return [dict create drivers $drivers window_ns [expr {1e9 * $window}]]
}

# Loads of the comparator and the sampling switch on the top plates while
# the array settles, the comparator in reset and the switch in hold:
# {comparator {p F n F} between F switch F}. Each input gate sees its
# channel to bulk and drain, its wiring, and its source on the floating
# tail, which is resolved into a load to ground and a coupling between the
# inputs. The pair's source junctions are read as their drains with no
# current through them.
proc ::aquas::cdac::top_loads {case comparator switch wiring} {
    set inputs [::aquas::wiring::inputs $wiring]
    set vdd [dict get $case vdd]
    set vcm [expr {$vdd / 2}]
    set first [lindex $::aquas::gmid::vds_axis 0]
    set input [dict get $comparator input]
    set tail [dict get $comparator tail]
    set pair_width [::aquas::bootstrap_switch::total_width $input]
    set vtail [::aquas::comparator::tail_voltage $case $comparator 0]

    set read [list apply {{case device quantity args} {
        ::aquas::sizer::get $case [dict get $device model] $quantity [dict get $device l] [dict get $device w] {*}$args
    }}]
    set drive [expr {$vdd - $vcm}]
    set gate [list -vgs [expr {$drive - $vtail}] -vds [expr {$vdd - $vtail}] -vsb $vtail]
    set cgg [expr {$pair_width * [{*}$read $case $input cgg_w {*}$gate]}]
    set cgs [expr {$pair_width * [{*}$read $case $input cgs_w {*}$gate]}]
    set still [list -vgs [expr {$drive - $vtail}] -vds $first -vsb $vtail]
    set source [expr {$pair_width * ([{*}$read $case $input cdd_w {*}$still] - [{*}$read $case $input cgd_w {*}$still])}]
    set tail_drain [expr {[::aquas::bootstrap_switch::total_width $tail] \
        * [{*}$read $case $tail cdd_w -vgs 0 -vds [expr {max($first, $vtail)}] -vsb 0]}]

    # star of the tail node to delta
    set ground [expr {[dict get $inputs tail] + $tail_drain + 2 * $source}]
    set sum [expr {2 * $cgs + $ground}]
    set comparator_loads [dict create]
    foreach side {p n} node {inp inn} {
        dict set comparator_loads $side [expr {$cgg - $cgs + $cgs * $ground / $sum
            + [dict get $inputs $node] - [dict get $inputs in_pair]}]
    }

    set main [dict get $switch switch]
    set drain [expr {[::aquas::bootstrap_switch::total_width $main] * [::aquas::sizer::get $case nfet_01v8_lvt cdd_w \
        [dict get $main l] [dict get $main w] -vgs 0 -vds $vcm -vsb 0]}]
    return [dict create comparator $comparator_loads between [expr {[dict get $inputs in_pair] + $cgs ** 2 / $sum}] \
        switch $drain]
}

# The comparator's load on the heavier top plate, with its coupling to the
# other counted as to ground
proc ::aquas::cdac::comparator_load {loads} {
    return [expr {max([dict get $loads comparator p], [dict get $loads comparator n]) + [dict get $loads between]}]
}

# Wiring of a top plate that does not move with its own plates: to vss,
# to the other top plate and to the other side's wires
proc ::aquas::cdac::top_wiring {wiring side} {
    set sum 0.0
    if {[dict exists $wiring top$side]} {
        dict for {other farads} [dict get $wiring top$side] {
            if {![string match bot${side}_* $other]} {
                set sum [expr {$sum + $farads}]
            }
        }
    }
    return $sum
}

# The array of one case with the wiring and the loads on its top plates:
# the steps, gain, DNL, energy with and without the wiring, and the loads of
# the drivers
proc ::aquas::cdac::predict {spec case side wiring loads} {
    set bits [dict get $spec resolution]
    set vdd [dict get $case vdd]
    set unit [unit_capacitance [dict get $case mim] $side]
    set model [model $bits [dict get $spec cdac split] $unit $vdd]
    set tops [dict create between [dict get $loads between]]
    foreach side {p n} {
        dict set tops $side [expr {[dict get $loads comparator $side] + [dict get $loads switch]}]
    }
    set network [network $model $wiring $tops]
    set plates [network_plates $model $network]
    set steps [scheme_steps [dict get $model scheme] $plates]
    set gains [network_gain $model $plates]
    set linearity [linearity $model $steps]
    lassign [network_mean_energy $model $network] conversion reset
    set bare [network $model {} $tops]
    lassign [network_mean_energy $model $bare] bare_conversion bare_reset
    set energy [expr {$conversion + $reset}]

    # drivers of both sides alike, on the heavier side's load
    set wired_loads [network_loads $model $network p]
    dict for {plate farads} [network_loads $model $network n] {
        dict set wired_loads $plate [expr {max($farads, [dict get $wired_loads $plate])}]
    }
    return [dict create unit $unit model $model plates $plates gain [expr {min([dict get $gains p], [dict get $gains n])}] \
        gains $gains dnl [dict get $linearity worst] energy $energy bare_energy [expr {$bare_conversion + $bare_reset}] \
        power [expr {$energy * [dict get $spec sample_rate]}] loads $wired_loads \
        bare_loads [network_loads $model $bare p] \
        terms [dict create wiring [top_wiring $wiring p] comparator [comparator_load $loads] \
            switch [dict get $loads switch]]]
}

# A case whose gain leaves too little range fails, naming the load on the
# top plate that takes the most of it
proc ::aquas::cdac::check_gain {name predicted least} {
    set gain [dict get $predicted gain]
    if {$gain >= $least} {
        return $gain
    }
    set terms [dict get $predicted terms]
    set largest [::aquas::greatest $terms]
    set words {wiring "the top plate's wiring to vss and the other side" comparator "the comparator's input"
        switch "the sampling switch's drain"}
    set others {}
    dict for {term farads} $terms {
        if {$term ne $largest} {
            lappend others [format "%.3g fF of %s" [expr {1e15 * $farads}] [dict get $words $term]]
        }
    }
    error [format "cdac: the array's gain at %s is %.4f, below the least gain of %.4f that the test signal\
        needs; %s takes the most of the range with %.3g fF, against %s" $name $gain $least \
        [dict get $words $largest] [expr {1e15 * [dict get $terms $largest]}] [join $others " and "]]
}

# Case of the lowest gain, {name gain}; the first of equal ones
proc ::aquas::cdac::lowest_gain {corners} {
    set lowest ""
    dict for {name figures} $corners {
        set gain [dict get $figures gain]
        if {![string is double -strict $gain]} {
            error "cdac: the gain '$gain' of case $name is not a number"
        }
        if {$lowest eq "" || $gain < [lindex $lowest 1]} {
            set lowest [list $name $gain]
        }
    }
    if {$lowest eq ""} {
        error "cdac: no case gives a gain"
    }
    return $lowest
}

# Every figure of the sized array after the switch is known: the floor of
# the unit that the fixed top-plate loads set, the figures of every case
# with the wiring, and the drivers
proc ::aquas::cdac::finish {spec cases unit comparator switch wiring comparator_wiring} {
    variable range_margin
    set bits [dict get $spec resolution]
    set split [dict get $spec cdac split]
    set mim [dict get $unit mim]
    set capacitance [dict get $unit capacitance]
    set side [expr {2 ** ($bits - 1) * $capacitance}]
    set least_gain [dict get $spec signal least_gain]

    # the sampled sine stays inside the range that the fixed loads leave
    set loads [dict create]
    set parasitic 0.0
    dict for {name case} $cases {
        dict set loads $name [top_loads $case $comparator $switch $comparator_wiring]
        set parasitic [expr {max($parasitic, [comparator_load [dict get $loads $name]] + [dict get $loads $name switch])}]
    }
    set reach [expr {[dict get $spec signal amplitude] + $range_margin * 2.0 ** (1 - $bits)}]
    set least [expr {$parasitic * $reach / (1 - $reach) / 2 ** ($bits - 1)}]
    set floor [side_for $mim $least]
    if {$floor > [dict get $unit side]} {
        error "cdac: the top-plate parasitics of [format %.3g [expr {1e15 * $parasitic}]] fF need a unit of\
            $floor um for the sine to stay inside the range"
    }
    dict set unit floors parasitic $floor

    set model [model $bits $split $capacitance 1.0 $parasitic]
    set corners [dict create]
    dict for {name case} $cases {
        set predicted [predict $spec $case [dict get $unit side] $wiring [dict get $loads $name]]
        check_gain $name $predicted $least_gain
        set vcm [expr {[dict get $case vdd] / 2}]
        dict set predicted vcm $vcm
        dict set predicted low [common_mode $vcm {*}[monotonic_steps $bits $split]]
        dict unset predicted model
        dict set corners $name $predicted
    }

    # The drivers are sized at ss, where the kit's MIM runs high.
    set slow [dict get $cases ss]
    set drivers [drivers $spec $slow $model [dict get $corners ss loads]]
    dict for {plate farads} [dict get $corners ss bare_loads] {
        dict set drivers drivers $plate bare_fF [expr {1e15 * $farads}]
    }
    dict set drivers driver_unit [dict get $corners ss unit]

    set ideal [model $bits $split 1.0 1.0]
    lassign [mean_energy $ideal] conversion reset
    return [dict merge $unit [dict create bits $bits split $split array $side parasitic $parasitic \
        least_gain $least_gain plates [dict get $model units] \
        initial [dict get $model initial] scheme [dict get $model scheme] \
        energy_units [expr {$conversion + $reset}] conversion_units $conversion reset_units $reset \
        corners $corners] $drivers]
}

proc ::aquas::cdac::sizes_text {sized} {
    set lines [list "cdac \{" "    split [dict get $sized split]"]
    lappend lines [format "    unit {model cap_mim_m3_1 w %s l %s}" [dict get $sized side] [dict get $sized side]]
    set plates [dict get $sized plates]
    lappend lines "    plates \{" "        p {$plates}" "        n {$plates}" "    \}"
    lappend lines "    initial {[dict get $sized initial]}"
    lappend lines "    scheme \{"
    dict for {decision outcomes} [dict get $sized scheme] {
        lappend lines [format "        %-2s {%s}" $decision $outcomes]
    }
    lappend lines "    \}" "    drivers \{"
    dict for {plate entry} [dict get $sized drivers] {
        lappend lines [format "        %-5s {n {%s} p {%s}}" $plate [dict get $entry n] [dict get $entry p]]
    }
    lappend lines "    \}" "    predicted \{"
    lappend lines [format "        unit_fF %.4g side_pF %.4g parasitic_fF %.3g dnl_lsb %.3f error_lsb %.4f energy_cu_v2 %.2f" \
        [expr {1e15 * [dict get $sized capacitance]}] [expr {1e12 * [dict get $sized array]}] \
        [expr {1e15 * [dict get $sized parasitic]}] [dict get $sized dnl] [dict get $sized error] [dict get $sized energy_units]]
    dict for {name figures} [dict get $sized corners] {
        lappend lines [format "        %-7s {unit_fF %.4g gain %.4f dnl_lsb %.3f low_mode_V %.4g energy_pJ %.4g bare_energy_pJ %.4g power_uW %.4g}" \
            $name [expr {1e15 * [dict get $figures unit]}] [dict get $figures gain] [dict get $figures dnl] \
            [dict get $figures low] [expr {1e12 * [dict get $figures energy]}] \
            [expr {1e12 * [dict get $figures bare_energy]}] [expr {1e6 * [dict get $figures power]}]]
    }
    lappend lines "    \}" "\}" ""
    return [join $lines \n]
}

proc ::aquas::cdac::report {sized comparator_predicted spec} {
    set bits [dict get $sized bits]
    set lines [list [format "cdac: %d bit, split-monotonic on %d MSBs, unit %.2f um x %.2f um (%.4g fF), set by %s" \
        $bits [dict get $sized split] [dict get $sized side] [dict get $sized side] \
        [expr {1e15 * [dict get $sized capacitance]}] [dict get $sized bound]] ""]
    lappend lines [format "%-10s %8s" floor side_um]
    dict for {name value} [dict get $sized floors] {
        lappend lines [format "%-10s %8.2f" $name $value]
    }
    lappend lines "" [format "matching: %d arrays, seed %d, largest abs(DNL) %.3f LSB (%.3f LSB at %.2f um), CDAC error %.4f LSB rms" \
        [dict get $sized samples] [dict get $sized seed] [dict get $sized dnl] [dict get $sized dnl_smaller] \
        [expr {[dict get $sized side] - $::aquas::sizer::grid}] [dict get $sized error]]
    lappend lines [format "array: %.4g pF a side at the nominal unit, comparator and switch %.3g fF on each top plate at most" \
        [expr {1e12 * [dict get $sized array]}] [expr {1e15 * [dict get $sized parasitic]}]]
    lappend lines [format "switching: %.2f C_u Vref^2 a conversion (%.2f converting, %.2f returning the plates)" \
        [dict get $sized energy_units] [dict get $sized conversion_units] [dict get $sized reset_units]]
    lassign [monotonic_steps $bits [dict get $sized split]] first last
    lappend lines "" "common mode at the last decision, v'cm = vcm (1 - sum of 2^-i, i = $first to $last):"
    lappend lines [format "%-7s %8s %10s %9s %11s %8s" case vcm_V low_mode_V drop_mV decide_ns window]
    set window [expr {1e9 * [dict get $spec timing decision]}]
    dict for {name figures} [dict get $sized corners] {
        set time [expr {1e9 * [dict get $comparator_predicted $name low_decision time]}]
        lappend lines [format "%-7s %8.4f %10.4f %9.1f %11.2f %8s" $name [dict get $figures vcm] \
            [dict get $figures low] [expr {1e3 * ([dict get $figures vcm] - [dict get $figures low])}] $time \
            [expr {$time <= $window ? "met" : "MISSED"}]]
    }

    lappend lines "" [format "array with its extracted wiring, the comparator's input and the switch's drain on each top plate,\
        lowest gain %.4f at %s against the least %.4f:" [lindex [lowest_gain [dict get $sized corners]] 1] \
        [lindex [lowest_gain [dict get $sized corners]] 0] [dict get $sized least_gain]]
    lappend lines [format "%-7s %8s %10s %10s %10s %8s %9s %10s %10s %9s" case unit_fF wiring_fF input_fF switch_fF \
        gain dnl_lsb energy_pJ bare_pJ power_uW]
    dict for {name figures} [dict get $sized corners] {
        set terms [dict get $figures terms]
        lappend lines [format "%-7s %8.4f %10.2f %10.2f %10.2f %8.4f %9.3f %10.3f %10.3f %9.3f" $name \
            [expr {1e15 * [dict get $figures unit]}] [expr {1e15 * [dict get $terms wiring]}] \
            [expr {1e15 * [dict get $terms comparator]}] [expr {1e15 * [dict get $terms switch]}] \
            [dict get $figures gain] [dict get $figures dnl] [expr {1e12 * [dict get $figures energy]}] \
            [expr {1e12 * [dict get $figures bare_energy]}] [expr {1e6 * [dict get $figures power]}]]
    }

    set names [dict keys [dict get $sized corners]]
    lappend lines "" "step of the own top plate for each plate of side p moving up by vdd, mV:"
    lappend lines [format "%-6s[string repeat { %9s} [llength $names]]" plate {*}$names]
    foreach plate [dict keys [dict get $sized corners [lindex $names 0] plates p]] {
        set row [format %-6s $plate]
        foreach name $names {
            append row [format " %9.4f" [expr {1e3 * [dict get $sized corners $name plates p $plate p]}]]
        }
        lappend lines $row
    }
    lappend lines "" [format "drivers at ss, unit %.4g fF: each plate to 2^-%d of the supply within %.3g ns" \
        [expr {1e15 * [dict get $sized driver_unit]}] [expr {$bits + 1}] [dict get $sized window_ns]]
    lappend lines [format "%-6s %8s %8s %8s %8s %9s" plate load_fF bare_fF wn_um wp_um settle_ns]
    dict for {plate entry} [dict get $sized drivers] {
        lappend lines [format "%-6s %8.1f %8.1f %8.2f %8.2f %9.2f" $plate [dict get $entry load_fF] \
            [dict get $entry bare_fF] [dict get $entry n w] [dict get $entry p w] [dict get $entry settle_ns]]
    }
    return [join $lines \n]
}

# The cdac entry of a sizes file, checked: {bits split unit plates initial
# scheme}, with plates {p {plate units ...} n {...}}
proc ::aquas::cdac::entry {sizes} {
    variable sides
    if {![dict exists $sizes cdac]} {
        error "sizes file has no cell 'cdac'"
    }
    set cell [dict get $sizes cdac]
    foreach key {split unit plates initial scheme} {
        if {![dict exists $cell $key]} {
            error "cdac: missing key '$key'"
        }
    }
    set unit [dict get $cell unit]
    if {[catch {dict get $unit model} model] || $model ne "cap_mim_m3_1"} {
        error "cdac unit: the unit is not a cap_mim_m3_1 with w and l"
    }
    foreach key {w l} {
        if {![dict exists $unit $key] || ![string is double -strict [dict get $unit $key]]
                || [dict get $unit $key] < $::aquas::cdac::side_least} {
            error "cdac unit: $key is not a number of at least $::aquas::cdac::side_least um"
        }
    }
    set scheme [dict get $cell scheme]
    if {[catch {dict size $scheme} bits] || $bits < 2} {
        error "cdac: the switching scheme is not a dict of at least two decisions"
    }
    set plates [dict get $cell plates]
    if {[catch {dict size $plates}] || [lsort [dict keys $plates]] ne [lsort $sides]} {
        error "cdac: plates does not give the plates of sides p and n"
    }
    set names {}
    set most 0
    foreach side $sides {
        set units [dict get $plates $side]
        if {[catch {dict size $units}] || ![dict exists $units dummy]} {
            error "cdac: the plates of side $side are not a dict of plates with a dummy"
        }
        if {$names eq ""} {
            set names [dict keys $units]
        } elseif {[dict keys $units] ne $names} {
            error "cdac: sides p and n do not have the same plates"
        }
        set total 0
        dict for {plate count} $units {
            if {![string is integer -strict $count] || $count < 1} {
                error "cdac: plate $plate of side $side has '$count' units, not a whole number of at least 1"
            }
            incr total $count
        }
        if {$total > 2 ** ($bits - 1)} {
            error "cdac: side $side holds $total units, more than the [expr {2 ** ($bits - 1)}] of a $bits bit array"
        }
        set most [expr {max($most, $total)}]
    }

    # A side may lack units, as the short_bit fault makes it, but one side
    # must hold the whole array.
    if {$most != 2 ** ($bits - 1)} {
        error "cdac: neither side holds the [expr {2 ** ($bits - 1)}] units of a $bits bit array"
    }
    set initial [dict get $cell initial]
    if {[catch {dict size $initial}] || [lsort [dict keys $initial]] ne [lsort $names]} {
        error "cdac: initial does not give a state for every plate"
    }
    check_scheme $bits [dict get $plates p] $initial $scheme
    return [dict create bits $bits split [dict get $cell split] unit $unit plates $plates \
        initial $initial scheme $scheme]
}

# The ideal model of the array of a sizes file, in units of C_u and Vref
proc ::aquas::cdac::sized_model {sizes} {
    set entry [entry $sizes]
    set plates [dict get $entry plates]
    set model [array [dict get $entry bits] 1.0 [dict get $plates p] [dict get $plates p] \
        [dict get $entry initial] [dict get $entry scheme] 0.0]
    dict set model capacitance n [dict get $plates n]
    return $model
}

# Ports of the array cell: both top plates, the bottom plates of the
# positive side, those of the negative side, and vss for the dummies
proc ::aquas::cdac::ports {sizes} {
    return [plate_ports [dict get [entry $sizes] plates p]]
}

proc ::aquas::cdac::plate_ports {units} {
    set plates [dict keys $units]
    set ports {topp topn}
    foreach side {p n} {
        foreach plate $plates {
            if {$plate ne "dummy"} {
                lappend ports bot${side}_$plate
            }
        }
    }
    lappend ports vss
    return $ports
}

# One MIM unit a unit of every plate, top plate on the side's top
proc ::aquas::cdac::capacitors {sizes} {
    set entry [entry $sizes]
    set unit [dict get $entry unit]
    set capacitors {}
    foreach side {p n} {
        dict for {plate units} [dict get $entry plates $side] {
            set bottom [expr {$plate eq "dummy" ? "vss" : "bot${side}_$plate"}]
            for {set i 0} {$i < $units} {incr i} {
                lappend capacitors [dict create name x${side}${plate}_$i top top$side bottom $bottom \
                    model cap_mim_m3_1 w [dict get $unit w] l [dict get $unit l]]
            }
        }
    }
    return $capacitors
}
