namespace eval ::aquas::logic {
    # label of the devices being added, for the netlist's comments
    variable section ""
    variable polarity {
        n n p p keeper p latch_p p pass n delay n delay_cap n delay_reset p footer n
        capture n release p island p
    }
}

# Bits of the array in switching order, with the plates each one moves
proc ::aquas::logic::bits {sizes} {
    set scheme [dict get [::aquas::cdac::entry $sizes] scheme]
    return [lsort -integer [dict keys $scheme]]
}

# Plates that a decision moves: {side plate direction ...} for the p decision
proc ::aquas::logic::moves {sizes bit} {
    set scheme [dict get [::aquas::cdac::entry $sizes] scheme]
    return [dict get $scheme $bit p]
}

proc ::aquas::logic::data_ports {count} {
    set ports {}
    for {set j [expr {$count - 1}]} {$j >= 0} {incr j -1} {
        lappend ports data$j
    }
    return $ports
}

# Signals from the logic to the drivers: the decision of each bit that moves
# a plate down, on each side, and the undecided node of each bit whose plate
# on the other side moves up
proc ::aquas::logic::driver_inputs {sizes} {
    set inputs {}
    foreach bit [bits $sizes] {
        foreach move [moves $sizes $bit] {
            lassign $move side plate direction
            if {$direction eq "down"} {
                lappend inputs [list dp$bit dn$bit]
            } else {
                lappend inputs [list an$bit ap$bit]
            }
        }
    }
    set ports {}
    foreach pair [lsort -unique -dictionary $inputs] {
        lappend ports {*}$pair
    }
    return [lsort -dictionary -unique $ports]
}

proc ::aquas::logic::ports {sizes} {
    set count [llength [bits $sizes]]
    return [list clk pd outp outn clkc trk {*}[driver_inputs $sizes] pdb {*}[data_ports $count] done vdd vss]
}

proc ::aquas::logic::driver_ports {sizes} {
    return [list {*}[driver_inputs $sizes] pdb {*}[lrange [::aquas::cdac::ports $sizes] 2 end-1] vdd vss]
}

# Device list builder: each call adds one transistor of a role
proc ::aquas::logic::add {listName role name drain gate source {bulk ""}} {
    upvar 1 $listName list
    variable polarity
    upvar 1 cell cell
    set entry [dict get $cell devices $role]
    set type [dict get $polarity $role]
    if {$bulk eq ""} {
        set bulk [expr {$type eq "n" ? "vss" : "vdd"}]
    }
    set entry [::aquas::sizes::device sar_logic $role $entry $type]
    for {set k 1} {$k <= [dict get $entry count]} {incr k} {
        set suffix [expr {[dict get $entry count] > 1 ? "_$k" : ""}]
        lappend list [dict create name x$name$suffix role $::aquas::logic::section side "" index $k \
            model [dict get $entry model] w [dict get $entry w] l [dict get $entry l] \
            fingers [dict get $entry fingers] drain $drain gate $gate source $source bulk $bulk]
    }
}

proc ::aquas::logic::inverter {listName name in out {pull p} {ground vss}} {
    upvar 1 $listName list
    upvar 1 cell cell
    add list $pull ${name}_p $out $in vdd
    add list n ${name}_n $out $in $ground
}

proc ::aquas::logic::nor2 {listName name a b out {pull p}} {
    upvar 1 $listName list
    upvar 1 cell cell
    add list $pull ${name}_pa ${name}_s $a vdd
    add list $pull ${name}_pb $out $b ${name}_s
    add list n ${name}_na $out $a vss
    add list n ${name}_nb $out $b vss
}

proc ::aquas::logic::nand {listName name inputs out {ground vss}} {
    upvar 1 $listName list
    upvar 1 cell cell
    set node $out
    set count [llength $inputs]
    foreach input $inputs k [lrange {1 2 3 4 5 6 7 8} 0 [expr {$count - 1}]] {
        add list p ${name}_p$k $out $input vdd
        set next [expr {$k == $count ? $ground : "${name}_s$k"}]
        add list n ${name}_n$k $node $input $next
        set node $next
    }
}

# Inverter that drives its output only while its clock is high (enable) and
# its complement low
proc ::aquas::logic::clocked {listName name in out enable disable} {
    upvar 1 $listName list
    upvar 1 cell cell
    add list p ${name}_pc ${name}_ps $disable vdd
    add list p ${name}_pd $out $in ${name}_ps
    add list n ${name}_nd $out $in ${name}_ns
    add list n ${name}_nc ${name}_ns $enable vss
}

proc ::aquas::logic::drawn {sizes} {
    if {![dict exists $sizes sar_logic]} {
        error "sizes: no 'sar_logic' cell"
    }
    set cell [dict get $sizes sar_logic]
    set bits [bits $sizes]
    set last [lindex $bits end]
    set count [llength $bits]
    set list {}

    set ::aquas::logic::section "clock, power-down and footer"
    inverter list clkb clk clkb
    inverter list pdb pd pdb
    add list footer footer vssf pdb vss
    nor2 list trk clkb pd trk
    nor2 list preb clk pd preb

    set ::aquas::logic::section "armed by a tracking phase since pd fell"
    nor2 list armed pd armedb armed
    nor2 list armedb trk armed armedb

    set ::aquas::logic::section "comparator ready and the phase that alternates between bits"
    nor2 list ready outp outn ready
    inverter list readyb ready readyb
    clocked list master phase master readyb ready
    inverter list masteri master masteri
    clocked list masterh masteri master ready readyb
    add list n master_clear master clk vss
    add list n master_pd master pd vss
    clocked list slave master phaseb ready readyb
    inverter list phase phaseb phase
    clocked list slaveh phase phaseb readyb ready

    set ::aquas::logic::section "settling delay"

    # The delay node is restored while the comparator evaluates and until it
    # is back in reset, and discharges from then on. Its reader is a NAND
    # with the comparator clock, which latches the clock high once the delay
    # has run, so the slow ramp gives a sharp edge.
    add list delay_reset delay_up delay ready vdd
    add list delay_reset delay_hold delay clockb vdd
    add list delay delay_down delay ready delay_s
    add list delay delay_tail delay_s clockb vss
    add list delay_cap delay_cap vss delay vss
    nand list settled [list delay clockb] settled

    set ::aquas::logic::section "comparator clock"

    # The undecided bit whose turn it is pulls the clock's complement low
    # once the array has settled. A decision holds the clock high until the
    # bit has taken it, because the pull-up that ends the evaluation is
    # weaker than that path, so the comparator is never put back in reset
    # with its decision lost.
    nand list go [list settled armed clkb] gob
    inverter list go gob go
    add list capture clock_go clockb go clocks
    add list release clock_release clockb ready vdd
    add list p clock_idle clockb go vdd
    add list keeper clock_keep clockb clkc vdd
    inverter list clkc clockb clkc

    set previous ""
    foreach bit $bits {
        set ::aquas::logic::section "bit $bit"
        set phase [expr {$bit % 2 ? "phaseb" : "phase"}]
        set foot [expr {$previous eq "" ? "vssf" : "f$bit"}]
        foreach side {p n} other {n p} {
            add list p pre$side$bit a$side$bit preb vdd
            add list keeper keep$side$bit a$side$bit d$side$bit vdd
            add list capture take$side$bit a$side$bit out$side x$side$bit
            add list capture cross$side$bit x$side$bit a$other$bit z$bit
            add list n hold$side$bit a$side$bit d$side$bit $foot
            inverter list d$side$bit a$side$bit d$side$bit
        }
        add list capture phase$bit z$bit $phase $foot
        if {$previous ne ""} {
            add list n foot$bit f$bit dec$previous vssf
        }

        # The nodes inside the stack are precharged with the decisions. A
        # later bit's stack is never discharged before its turn, so a rising
        # comparator output shares no charge out of its undecided nodes.
        add list island island_z$bit z$bit preb vdd
        if {$previous ne ""} {
            add list island island_f$bit f$bit preb vdd
        }

        # its turn on the comparator clock, on a path of its own
        add list capture turnp$bit turn${bit}_p ap$bit clocks
        add list capture turnn$bit turn${bit}_n an$bit turn${bit}_p
        if {$previous ne ""} {
            add list capture turnphase$bit turn${bit}_f $phase turn${bit}_n
            add list capture turnfoot$bit turn${bit}_f dec$previous vssf
        } else {
            add list capture turnphase$bit vssf $phase turn${bit}_n
        }
        if {$bit != $last} {
            nand list dec$bit [list ap$bit an$bit] dec$bit vssf
        }
        set previous $bit
    }

    set ::aquas::logic::section "output register"

    # The register is loaded by the last decision while clk is low and
    # blocked by pd. Loading ends at the rising clk edge, ahead of the
    # precharge that clears the decisions.
    add list p load_pd load_s pd vdd
    add list p load_pc load_t clk load_s
    add list p load_pp load ap$last load_t
    add list p load_pn load an$last load_t
    add list n load_np load ap$last load_u
    add list n load_nn load_u an$last vss
    add list n load_npd load pd vss
    add list n load_nc load clk vss

    foreach bit $bits port [data_ports $count] {
        add list pass writep$bit ${port} load dp$bit
        add list pass writen$bit ${port}b load dn$bit
        inverter list latch$bit ${port}b $port latch_p
        inverter list latchb$bit $port ${port}b latch_p
    }

    # done is a register bit of its own, written low on its complement from
    # trk as the data bits are from the decisions, so that it rises after
    # them; clk and pd clear it
    set ::aquas::logic::section "done"
    add list pass written donew load trk
    inverter list donel donew done latch_p
    inverter list doneh done donew latch_p
    add list n done_clear done clk vss
    add list n done_pd done pd vss
    return $list
}

# The logic's transistors. Every pMOS that power-down leaves off with the
# whole supply across it, at either level of the stopped clock, gets the
# power-down length of the sizes file.
proc ::aquas::logic::devices {sizes} {
    return [dict get [powered_down $sizes] logic]
}

# The power-down state of the converter: the logic's transistors with the
# power-down length, and for each level of the stopped clock the devices off
# across the supply, {logic LIST 0 LIST 1 LIST}. The levels do not depend on
# the lengths, so one pass a clock level finds both.
proc ::aquas::logic::powered_down {sizes} {
    set drawn [drawn $sizes]
    set cell [dict get $sizes sar_logic]
    if {![dict exists $cell off_l]} {
        error "sar_logic: missing key 'off_l'"
    }
    set length [dict get $cell off_l]
    if {![string is double -strict $length] || $length < [dict get $::aquas::sizes::models pfet_01v8_lvt lmin]} {
        error "sar_logic: off_l '$length' is not a length of at least [dict get $::aquas::sizes::models pfet_01v8_lvt lmin] um"
    }
    set converter [converter_devices $sizes $drawn]
    set off [dict create]
    set long [dict create]
    foreach clock {0 1} {
        set fixed [dict create vdd 1 vss 0 pd 1 clk $clock vinp X vinn X topp X topn X]
        dict set off $clock [off_devices $converter [levels $converter $fixed]]
        foreach device [dict get $off $clock] {
            if {[string match xlogic.* [dict get $device name]] && [string match pfet* [dict get $device model]]} {
                dict set long [dict get $device name] 1
            }
        }
    }
    set lengthen [list apply {{long length prefix device} {
        if {[dict exists $long $prefix[dict get $device name]] && [dict get $device l] < $length} {
            dict set device l $length
        }
        return $device
    }} $long $length]
    set result [dict create logic [lmap device $drawn {{*}$lengthen xlogic. $device}]]
    foreach clock {0 1} {
        dict set result $clock [lmap device [dict get $off $clock] {{*}$lengthen "" $device}]
    }
    return $result
}

# Bottom-plate drivers: an inverter on every plate that falls, a NAND with
# pdb on every plate that rises, so that every plate is high in power-down
proc ::aquas::logic::driver_devices {sizes} {
    set cdac [::aquas::cdac::entry $sizes]
    if {![dict exists $sizes cdac drivers]} {
        error "cdac: missing key 'drivers'"
    }
    set drivers [dict get $sizes cdac drivers]
    set list {}
    foreach bit [bits $sizes] {
        foreach decision {p n} {
            foreach move [dict get $cdac scheme $bit $decision] {
                lassign $move side plate direction
                set out bot${side}_$plate
                foreach polarity {n p} {
                    if {![dict exists $drivers $plate $polarity]} {
                        error "dac_drivers: the sizes give no [string map {n nMOS p pMOS} $polarity] for the driver of plate $plate"
                    }
                }
                set n [::aquas::sizes::device dac_drivers $plate [dict get $drivers $plate n] n]
                set p [::aquas::sizes::device dac_drivers $plate [dict get $drivers $plate p] p]
                set name ${side}$plate
                if {$direction eq "down"} {
                    set in d${decision}$bit
                    lappend list [driver_device ${name}_p $p $out $in vdd vdd]
                    lappend list [driver_device ${name}_n $n $out $in vss vss]
                } else {
                    set in a${decision}$bit
                    lappend list [driver_device ${name}_p $p $out $in vdd vdd]
                    lappend list [driver_device ${name}_ppd $p $out pdb vdd vdd \
                        [dict get $::aquas::sizes::models pfet_01v8_lvt wmin]]
                    lappend list [driver_device ${name}_n $n $out $in ${name}_s vss]
                    lappend list [driver_device ${name}_npd $n ${name}_s pdb vss vss]
                }
            }
        }
    }
    return $list
}

proc ::aquas::logic::driver_device {name entry drain gate source bulk {width ""}} {
    if {$width eq ""} {
        set width [dict get $entry w]
    }
    return [dict create name x$name role driver side "" index 1 model [dict get $entry model] \
        w $width l [dict get $entry l] fingers [dict get $entry fingers] \
        drain $drain gate $gate source $source bulk $bulk]
}

# The converter from its cells
proc ::aquas::logic::top {sizes command} {
    set count [llength [bits $sizes]]
    set data [data_ports $count]
    set lines [list "* Generated by $command; do not edit." ""]
    lappend lines ".subckt sar10 vinp vinn clk pd [join $data] done vdd vss"
    lappend lines "xswitchp trk vinp topp vdd vss bootstrap_switch"
    lappend lines "xswitchn trk vinn topn vdd vss bootstrap_switch"
    lappend lines "xcdac [join [::aquas::cdac::ports $sizes]] cdac"
    lappend lines "xcomparator clkc topp topn outp outn vdd vss comparator"
    lappend lines "xlogic [join [ports $sizes]] sar_logic"
    lappend lines "xdrivers [join [driver_ports $sizes]] dac_drivers"
    lappend lines ".ends sar10" ""
    return [join $lines \n]
}

# Sizing

namespace eval ::aquas::logic {
    # lengths tried, in order, for the pMOS of every gate whose output is low
    # in power-down, until the converter's leakage holds
    variable off_lengths {0.35 0.5 1}
    variable leakage_limit 0.5e-6

    # the settling delay: two long nMOS in series discharge the delay node,
    # loaded by gate capacitors of this finger width and length
    variable delay_length 2
    variable delay_finger 5

    # the capture stack of four nMOS and the comparator clock's path of five
    # get twice the digital width, and the footer under them twice that
    variable capture_factor 2
    variable footer_factor 4

    # The stages of one bit besides the decision and the delay, in order:
    # {nodes device stack}, the nodes moved together by the device through a
    # stack of that many equal devices. The release charges the clock's
    # complement together with every undecided bit's turn path, which it
    # reaches through that bit's two decision nodes.
    variable stages {
        capture   {ap1 xlogic.xtakep1 5}
        decided   {dp1 xlogic.xdp1_p 1}
        release   {{xlogic.clockb xlogic.clocks xlogic.turn*_p xlogic.turn*_n} xlogic.xclock_release 1}
        clock_off {clkc xlogic.xclkc_n 1}
        tail_off  {xcomparator.clkb xcomparator.xclock_p1 1}
        reset     {xcomparator.lat_n xcomparator.xreset_n1 1}
        inverted  {xcomparator.outb_n xcomparator.xinverter_p_n1 1}
        outputs   {outp xcomparator.xbuffer_n_n1 1}
        ready     {xlogic.ready xlogic.xready_pb 2}
        settled   {xlogic.settled xlogic.xsettled_p1 1}
        go_low    {xlogic.gob xlogic.xgo_n1 3}
        go        {xlogic.go xlogic.xgo_p 1}
        turn      {xlogic.clockb xlogic.xclock_go 5}
        clock_on  {clkc xlogic.xclkc_p 1}
        tail_on   {xcomparator.clkb xcomparator.xclock_n1 1}
    }

    # the stages from a bit's decision to the next bit's clock, in which the
    # array settles besides the delay
    variable settling_stages {release clock_off tail_off reset inverted outputs ready settled go_low go turn clock_on tail_on}
}

proc ::aquas::logic::device {model w l {count 1}} {
    return [dict create model $model w [::aquas::sizer::snap $w] l $l fingers 1 count $count]
}

# Device figure from the tables with VDS held inside their axis
proc ::aquas::logic::figure {case model quantity length width vgs vds {vsb 0}} {
    set first [lindex $::aquas::gmid::vds_axis 0]
    set vds [expr {min(max($vds, $first), [dict get $case vdd])}]
    set vgs [expr {min(max($vgs, 0.0), [dict get $case vdd])}]
    set vsb [expr {min(max($vsb, 0.0), [dict get $case vdd])}]
    return [::aquas::sizer::get $case $model $quantity $length $width -vgs $vgs -vds $vds -vsb $vsb]
}

# Current of two equal nMOS in series, gates at the supply, with v across
# the pair: the middle node is found where both carry the same current
proc ::aquas::logic::stack_current {case length width v} {
    set vdd [dict get $case vdd]
    set low 0.0
    set high $v
    for {set k 0} {$k < 30} {incr k} {
        set middle [expr {($low + $high) / 2}]
        set bottom [figure $case nfet_01v8_lvt id_w $length $width $vdd $middle]
        set top [figure $case nfet_01v8_lvt id_w $length $width [expr {$vdd - $middle}] [expr {$v - $middle}] $middle]
        if {$bottom > $top} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {$width * [figure $case nfet_01v8_lvt id_w $length $width $vdd $low]}]
}

# Input level at which a gate's pull-down, a stack of equal nMOS, and its
# pMOS carry the same current with half the supply across each
proc ::aquas::logic::trip {case nmos pmos {stack 1}} {
    set vdd [dict get $case vdd]
    set half [expr {$vdd / 2}]
    set low 0.0
    set high $vdd
    for {set k 0} {$k < 30} {incr k} {
        set middle [expr {($low + $high) / 2}]
        set down [expr {[dict get $nmos w] * [figure $case nfet_01v8_lvt id_w [dict get $nmos l] [dict get $nmos w] $middle $half] / $stack}]
        set up [expr {[dict get $pmos w] * [figure $case pfet_01v8_lvt id_w [dict get $pmos l] [dict get $pmos w] [expr {$vdd - $middle}] $half]}]
        if {$down > $up} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Capacitance of the delay node at a voltage: its gate capacitors, the
# drains of its two restoring pMOS and of the stack, and the inputs of the
# NAND that reads it
proc ::aquas::logic::delay_node {case devices v} {
    set vdd [dict get $case vdd]
    set cap [dict get $devices delay_cap]
    set stack [dict get $devices delay]
    set reset [dict get $devices delay_reset]
    set n [dict get $devices n]
    set p [dict get $devices p]
    return [expr {[dict get $cap count] * [dict get $cap w]
            * [figure $case nfet_01v8_lvt cgg_w [dict get $cap l] [dict get $cap w] $v 0]
        + 2 * [dict get $reset w] * [figure $case pfet_01v8_lvt cdd_w [dict get $reset l] [dict get $reset w] 0 [expr {$vdd - $v}]]
        + [dict get $stack w] * [figure $case nfet_01v8_lvt cdd_w [dict get $stack l] [dict get $stack w] $vdd [expr {$v / 2}]]
        + [dict get $n w] * [figure $case nfet_01v8_lvt cgg_w [dict get $n l] [dict get $n w] $v [expr {$vdd / 2}]]
        + [dict get $p w] * [figure $case pfet_01v8_lvt cgg_w [dict get $p l] [dict get $p w] [expr {$vdd - $v}] [expr {$vdd / 2}]]}]
}

# Time from the comparator's reset until the NAND that reads the delay node
# has its output at half the supply: the node falls from the supply to the
# NAND's trip, then on until the NAND's pMOS, less its two nMOS in series,
# has charged the output by half the supply
proc ::aquas::logic::delay_time {case devices} {
    set vdd [dict get $case vdd]
    set half [expr {$vdd / 2}]
    set stack [dict get $devices delay]
    set n [dict get $devices n]
    set p [dict get $devices p]
    set trip [trip $case $n $p 2]
    set step [expr {($vdd - $trip) / 48.0}]
    set rate [list apply {{case devices stack v} {
        expr {[::aquas::logic::delay_node $case $devices $v]
            / [::aquas::logic::stack_current $case [dict get $stack l] [dict get $stack w] $v]}
    }} $case $devices $stack]

    # the node down to the trip
    set time 0.0
    set previous [{*}$rate $vdd]
    for {set v [expr {$vdd - $step}]} {$v > $trip - 1e-9} {set v [expr {$v - $step}]} {
        set slope [{*}$rate $v]
        set time [expr {$time + $step * ($slope + $previous) / 2}]
        set previous $slope
    }

    # the NAND's output: its next gate's inputs and its own drains
    set load [expr {[dict get $n w] * [figure $case nfet_01v8_lvt cgg_w [dict get $n l] [dict get $n w] $half $half]
        + [dict get $p w] * [figure $case pfet_01v8_lvt cgg_w [dict get $p l] [dict get $p w] $half $half]
        + 2 * [dict get $p w] * [figure $case pfet_01v8_lvt cdd_w [dict get $p l] [dict get $p w] 0 $half]
        + [dict get $n w] * [figure $case nfet_01v8_lvt cdd_w [dict get $n l] [dict get $n w] 0 $half]}]
    set charge 0.0
    set v $trip
    while {$charge < $load * $half} {
        if {$v <= $step} {
            error "logic: the reader of the delay node does not switch at [dict get $case name]"
        }
        set net [expr {[dict get $p w] * [figure $case pfet_01v8_lvt id_w [dict get $p l] [dict get $p w] [expr {$vdd - $v}] $half]
            - [dict get $n w] * [figure $case nfet_01v8_lvt id_w [dict get $n l] [dict get $n w] $v $half] / 2}]
        set interval [expr {$step * [{*}$rate $v]}]
        if {$net > 0} {
            set charge [expr {$charge + $net * $interval}]
        }
        set time [expr {$time + $interval}]
        set v [expr {$v - $step}]
    }
    return $time
}

# Power-down levels

# Union-find over the nodes that on devices join
proc ::aquas::logic::root {parentName node} {
    upvar 1 $parentName parent
    while {[dict exists $parent $node] && [dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

# Level of every node with the inputs held: a node that on devices tie to
# driven nodes of one level takes it, and a node tied to none floats up, as
# an off pMOS leaks far more than an off nMOS. Levels are 1, 0, or X where
# driven nodes of both levels meet or an analog input decides. Fixed holds
# the rails and inputs, node -> 1, 0 or X.
proc ::aquas::logic::levels {devices fixed} {
    set nodes [dict create]
    foreach device $devices {
        foreach key {drain gate source} {
            dict set nodes [dict get $device $key] 1
        }
    }
    set levels $fixed
    set weak [dict create]
    for {set round 0} {$round < 500} {incr round} {
        set parent [dict create]
        foreach node [dict keys $nodes] {
            dict set parent $node $node
        }
        foreach device $devices {
            set gate [dict get $device gate]
            if {![dict exists $levels $gate]} continue
            set on [expr {[string match nfet* [dict get $device model]] ? "1" : "0"}]
            if {[dict get $levels $gate] ne $on} continue
            set a [root parent [dict get $device drain]]
            set b [root parent [dict get $device source]]
            if {$a ne $b} {
                dict set parent $a $b
            }
        }

        # what drives each group of joined nodes, the floating ones weakly
        set strong [dict create]
        dict for {node level} $fixed {
            if {[dict exists $parent $node]} {
                dict lappend strong [root parent $node] $level
            }
        }
        set drifting [dict create]
        dict for {node level} $weak {
            dict lappend drifting [root parent $node] $level
        }
        set next $fixed
        set floating {}
        foreach node [dict keys $nodes] {
            if {[dict exists $fixed $node]} continue
            set group [root parent $node]
            if {[dict exists $strong $group]} {
                set seen [lsort -unique [dict get $strong $group]]
            } elseif {[dict exists $drifting $group]} {
                set seen [lsort -unique [dict get $drifting $group]]
            } else {
                lappend floating $node
                continue
            }
            dict set next $node [expr {[llength $seen] == 1 ? [lindex $seen 0] : "X"}]
        }

        if {[same $next $levels]} {
            if {[llength $floating] == 0} {
                return $levels
            }
            foreach node $floating {
                dict set weak $node 1
                dict set next $node 1
            }
        } elseif {[info exists before] && [same $next $before]} {
            # A latch that holds either state, such as a register bit, swings
            # between the two. The first of its nodes keeps the level it has.
            set swinging [lsort [lmap node [dict keys $next] {
                expr {[dict exists $levels $node] && [dict get $levels $node] eq [dict get $next $node] ? [continue] : $node}
            }]]
            dict set fixed [lindex $swinging 0] [dict get $next [lindex $swinging 0]]
        }
        set before $levels
        set levels $next
    }
    error "logic: the power-down levels do not settle"
}

proc ::aquas::logic::same {a b} {
    if {[dict size $a] != [dict size $b]} {
        return 0
    }
    dict for {key value} $a {
        if {![dict exists $b $key] || [dict get $b $key] ne $value} {
            return 0
        }
    }
    return 1
}

# Devices that are off with the whole supply across them, as
# {name model w l count} for the leakage sum
proc ::aquas::logic::off_devices {devices levels} {
    set result {}
    foreach device $devices {
        set level [lmap key {gate drain source} {
            expr {[dict exists $levels [dict get $device $key]] ? [dict get $levels [dict get $device $key]] : ""}
        }]
        lassign $level gate drain source
        set off [expr {[string match nfet* [dict get $device model]] ? "0" : "1"}]
        if {$gate ne $off} continue
        if {[lsort [list $drain $source]] ne {0 1}} continue
        lappend result [dict create name [dict get $device name] model [dict get $device model] \
            w [dict get $device w] l [dict get $device l] count [dict get $device fingers]]
    }
    return $result
}

# A cell's devices with its ports joined to the nets of the level above and
# its inner nodes named under the instance
proc ::aquas::logic::placed {devices ports nets instance} {
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    return [lmap device $devices {
        foreach key {drain gate source bulk} {
            set node [dict get $device $key]
            if {[dict exists $map $node]} {
                dict set device $key [dict get $map $node]
            } elseif {$node ni {vdd vss}} {
                dict set device $key $instance.$node
            }
        }
        dict set device name $instance.[dict get $device name]
        set device
    }]
}

# Every transistor of the converter on its nets, as cells/sar10.spice joins them
proc ::aquas::logic::converter_devices {sizes {logic ""}} {
    if {$logic eq ""} {
        set logic [devices $sizes]
    }
    set devices [placed $logic [ports $sizes] [ports $sizes] xlogic]
    lappend devices {*}[placed [driver_devices $sizes] [driver_ports $sizes] [driver_ports $sizes] xdrivers]
    lappend devices {*}[placed [::aquas::comparator::devices $sizes] $::aquas::comparator::ports \
        {clkc topp topn outp outn vdd vss} xcomparator]
    foreach side {p n} {
        lappend devices {*}[placed [::aquas::bootstrap_switch::devices $sizes] $::aquas::bootstrap_switch::ports \
            [list trk vin$side top$side vdd vss] xswitch$side]
    }
    return $devices
}

# Devices that leak with the full supply across them in power-down, the
# clock stopped at either level: {0 LIST 1 LIST}
proc ::aquas::logic::power_down {sizes} {
    return [dict remove [powered_down $sizes] logic]
}

# Timing

# Capacitance of a node: the gates that it drives and the drains and
# sources on it, from the tables at half the supply
proc ::aquas::logic::node_capacitance {case devices node} {
    set half [expr {[dict get $case vdd] / 2}]
    set total 0.0
    foreach device $devices {
        set width [expr {[dict get $device w] * [dict get $device fingers]}]
        set args [list $case [dict get $device model]]
        if {[dict get $device gate] eq $node} {
            set total [expr {$total + $width * [figure {*}$args cgg_w [dict get $device l] [dict get $device w] $half $half]}]
        }
        foreach key {drain source} {
            if {[dict get $device $key] eq $node} {
                set total [expr {$total + $width * [figure {*}$args cdd_w [dict get $device l] [dict get $device w] 0 $half]}]
            }
        }
    }
    if {$total == 0} {
        error "logic: no device on node '$node'"
    }
    return $total
}

# Time for a stage to move its nodes by half the supply at the saturation
# current of its driving device, shared by a stack of equal devices. Nodes
# are names or patterns.
proc ::aquas::logic::stage_time {case devices nodes name stack} {
    set driver ""
    foreach device $devices {
        if {[dict get $device name] eq $name} {
            set driver $device
            break
        }
    }
    if {$driver eq ""} {
        error "logic: no device '$name' drives node '[join $nodes]'"
    }
    set vdd [dict get $case vdd]
    set width [expr {[dict get $driver w] * [dict get $driver fingers]}]
    set current [expr {$width * [figure $case [dict get $driver model] id_w [dict get $driver l] [dict get $driver w] $vdd [expr {$vdd / 2}]] / $stack}]
    set names [dict create]
    foreach device $devices {
        foreach key {drain gate source} {
            set node [dict get $device $key]
            foreach pattern $nodes {
                if {[string match $pattern $node]} {
                    dict set names $node 1
                }
            }
        }
    }
    if {[dict size $names] == 0} {
        error "logic: no device on node '[join $nodes]'"
    }
    set capacitance 0.0
    foreach node [dict keys $names] {
        set capacitance [expr {$capacitance + [node_capacitance $case $devices $node]}]
    }
    return [expr {$capacitance * $vdd / 2 / $current}]
}

# One bit at a case: the decision, the stages around it and the settling
# delay, all in seconds
proc ::aquas::logic::stage_times {case sizes} {
    variable stages
    set devices [converter_devices $sizes]
    set times [dict create]
    dict for {name stage} $stages {
        lassign $stage nodes device stack
        dict set times $name [stage_time $case $devices $nodes $device $stack]
    }
    return $times
}

# Time the array gets to settle from a decision to the next clock: the
# stages after the decision and the delay
proc ::aquas::logic::settling_time {times delay} {
    variable settling_stages
    set total $delay
    foreach name $settling_stages {
        set total [expr {$total + [dict get $times $name]}]
    }
    return $total
}

proc ::aquas::logic::bit_timing {case sizes decision} {
    set times [stage_times $case $sizes]
    set logic 0.0
    dict for {name time} $times {
        set logic [expr {$logic + $time}]
    }
    set delay [delay_time $case [dict get $sizes sar_logic devices]]
    return [dict create stages $times logic $logic delay $delay decision $decision \
        settling [settling_time $times $delay] bit [expr {$decision + $logic + $delay}]]
}

# A bit must fit its window, and the conversion the low half of the clock
proc ::aquas::logic::check_timing {name bit window conversion half} {
    if {$bit > $window} {
        error "logic: a bit takes [format %.3g [expr {1e9 * $bit}]] ns at $name, longer than the\
            [format %.3g [expr {1e9 * $window}]] ns bit window"
    }
    if {$conversion > $half} {
        error "logic: the conversion takes [format %.4g [expr {1e9 * $conversion}]] ns at $name, longer than the\
            [format %.4g [expr {1e9 * $half}]] ns of the low clock phase"
    }
}

# Least delay capacitor, as a total gate width, whose delay at a case is at
# least the time needed
proc ::aquas::logic::delay_width {case devices needed} {
    variable delay_length
    variable delay_finger
    set least [dict get $::aquas::sizes::models nfet_01v8_lvt wmin]
    set short [list apply {{case devices finger length width} {
        set count [expr {max(1, int(ceil($width / $finger - 1e-9)))}]
        dict set devices delay_cap [::aquas::logic::device nfet_01v8_lvt [expr {$width / $count}] $length $count]
        return [::aquas::logic::delay_time $case $devices]
    }} $case $devices $delay_finger $delay_length]
    set low $least
    set high 200.0
    if {[{*}$short $high] < $needed} {
        error "logic: [format %g $high] um of delay capacitor gives less than the [format %.3g [expr {1e9 * $needed}]] ns\
            that the settling window needs besides the logic at [dict get $case name]"
    }
    if {[{*}$short $low] >= $needed} {
        return $low
    }
    while {$high - $low > $::aquas::sizer::grid} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$short $middle] < $needed} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# Sizing

# The logic at the digital unit size, its settling delay sized so that the
# array has its settling window before the next decision at the slow
# corner, and the power-down length that holds the leakage at every corner
proc ::aquas::logic::size {spec cases leakage_cases sizes} {
    variable off_lengths
    variable leakage_limit
    variable delay_length
    variable delay_finger
    variable capture_factor
    variable footer_factor
    set digital [dict get $spec digital]
    set timing [dict get $spec timing]
    set wn [dict get $digital wn]
    set wp [dict get $digital wp]
    set l [dict get $digital l]
    set least [dict get $::aquas::sizes::models nfet_01v8_lvt wmin]
    set slow [lmap name $::aquas::comparator::timing_cases {dict get $cases $name}]
    foreach case $slow {
        foreach key {decision_ns low_decision_ns} {
            if {![dict exists $sizes comparator predicted [dict get $case name] $key]} {
                error "logic: the sizes give no decision time of the comparator at [dict get $case name]"
            }
        }
    }

    set devices [dict create \
        n [device nfet_01v8_lvt $wn $l] p [device pfet_01v8_lvt $wp $l] \
        capture [device nfet_01v8_lvt [expr {$capture_factor * $wn}] $l] \
        footer [device nfet_01v8_lvt [expr {$footer_factor * $wn}] $l] \
        keeper [device pfet_01v8_lvt $least 1] release [device pfet_01v8_lvt $least 1] \
        latch_p [device pfet_01v8_lvt $least 0.5] pass [device nfet_01v8_lvt $least $l] \
        island [device pfet_01v8_lvt $least $l] \
        delay [device nfet_01v8_lvt $least $delay_length] \
        delay_reset [device pfet_01v8_lvt [expr {2 * $wp}] $l] \
        delay_cap [device nfet_01v8_lvt $delay_finger $delay_length]]

    # Settling delay: the least gate capacitance with which the array gets
    # its settling window from a decision to the next clock at every timing
    # case. The stages do not depend on the delay node, so they are found
    # once a case.
    set window [expr {[dict get $timing bit_window] - [dict get $timing decision] - [dict get $timing logic]}]
    dict set sizes sar_logic [dict create devices $devices off_l $l]
    set high $least
    foreach case $slow {
        set needed [expr {$window - [settling_time [stage_times $case $sizes] 0.0]}]
        set high [expr {max($high, [delay_width $case $devices $needed])}]
    }
    set count [expr {max(1, int(ceil($high / $delay_finger - 1e-9)))}]
    dict set devices delay_cap [device nfet_01v8_lvt [expr {$high / $count + $::aquas::sizer::grid / 2}] $delay_length $count]
    dict set sizes sar_logic [dict create devices $devices off_l $l]

    # power-down length
    set leakage ""
    set tried {}
    foreach length $off_lengths {
        dict set sizes sar_logic off_l $length
        set off [power_down $sizes]
        if {[catch {
            set sums [dict create]
            foreach clock {0 1} {
                set result [::aquas::leakage::check $leakage_cases [dict get $off $clock] $leakage_limit]
                dict for {name amps} [dict get $result sums] {
                    if {![dict exists $sums $name] || $amps > [dict get $sums $name]} {
                        dict set sums $name $amps
                    }
                }
            }
        } message]} {
            lappend tried "l $length um: $message"
            continue
        }
        set leakage $sums
        break
    }
    if {$leakage eq ""} {
        error "logic: no power-down length holds the leakage:\n[join $tried \n]"
    }

    # Timing at every timing case, each bit with the slower decision of the
    # two common modes; the longest conversion is kept.
    set bits [llength [bits $sizes]]
    set half [expr {0.5 / [dict get $spec sample_rate]}]
    set conversion ""
    foreach case $slow {
        set name [dict get $case name]
        set predicted [dict get $sizes comparator predicted $name]
        set decision [expr {1e-9 * max([dict get $predicted decision_ns], [dict get $predicted low_decision_ns])}]
        set timed [bit_timing $case $sizes $decision]
        set start [stage_time $case [converter_devices $sizes] xlogic.clkb xlogic.xclkb_p 1]
        set total [expr {$start + $bits * [dict get $timed bit]}]
        check_timing $name [dict get $timed bit] [dict get $timing bit_window] $total $half
        if {$conversion eq "" || $total > $conversion} {
            set conversion $total
            set bit $timed
            set slowest $name
        }
    }

    set delays [dict create]
    dict for {name case} $cases {
        dict set delays $name [delay_time $case $devices]
    }
    return [dict create devices $devices off_l [dict get $sizes sar_logic off_l] leakage $leakage tried $tried \
        timing $bit window $window conversion $conversion slowest $slowest delays $delays \
        count [llength [devices $sizes]] drivers [llength [driver_devices $sizes]]]
}

proc ::aquas::logic::sizes_text {sized} {
    set lines [list "sar_logic \{" "    devices \{"]
    dict for {role entry} [dict get $sized devices] {
        lappend lines [format "        %-11s {%s}" $role $entry]
    }
    lappend lines "    \}" "    off_l [dict get $sized off_l]"
    set timing [dict get $sized timing]
    lappend lines "    predicted \{"
    lappend lines [format "        slowest %s bit_ns %.4g logic_ns %.3g delay_ns %.4g settling_ns %.4g window_ns %.4g conversion_ns %.4g transistors %d drivers %d" \
        [dict get $sized slowest] [expr {1e9 * [dict get $timing bit]}] [expr {1e9 * [dict get $timing logic]}] \
        [expr {1e9 * [dict get $timing delay]}] [expr {1e9 * [dict get $timing settling]}] [expr {1e9 * [dict get $sized window]}] \
        [expr {1e9 * [dict get $sized conversion]}] [dict get $sized count] [dict get $sized drivers]]
    dict for {name amps} [dict get $sized leakage] {
        lappend lines [format "        %-7s {leakage_nA %.4g}" $name [expr {1e9 * $amps}]]
    }
    lappend lines "    \}" "\}" ""
    return [join $lines \n]
}

proc ::aquas::logic::report {sized spec} {
    set timing [dict get $sized timing]
    set lines [list "SAR logic and drivers:" \
        [format "  %d transistors in the logic, %d in the drivers" [dict get $sized count] [dict get $sized drivers]] \
        [format "  settling delay %s x %s um, l %s um: %.3g ns at %s, and with the logic after a decision\
            %.3g ns for the array to settle against a window of %.3g ns" \
            [dict get $sized devices delay_cap count] [dict get $sized devices delay_cap w] \
            [dict get $sized devices delay_cap l] [expr {1e9 * [dict get $timing delay]}] [dict get $sized slowest] \
            [expr {1e9 * [dict get $timing settling]}] [expr {1e9 * [dict get $sized window]}]]]
    dict for {name delay} [dict get $sized delays] {
        lappend lines [format "    %-7s delay %.3g ns" $name [expr {1e9 * $delay}]]
    }
    lappend lines "  one bit at [dict get $sized slowest], the slowest timing case, ns:"
    dict for {name time} [dict get $timing stages] {
        lappend lines [format "    %-10s %6.3f" $name [expr {1e9 * $time}]]
    }
    lappend lines [format "    %-10s %6.3f" decision [expr {1e9 * [dict get $timing decision]}]]
    lappend lines [format "    %-10s %6.3f" delay [expr {1e9 * [dict get $timing delay]}]]
    lappend lines [format "    %-10s %6.3f against the bit window of %.3g" bit [expr {1e9 * [dict get $timing bit]}] \
        [expr {1e9 * [dict get $spec timing bit_window]}]]
    lappend lines [format "  conversion %.4g ns against %.4g ns" [expr {1e9 * [dict get $sized conversion]}] \
        [expr {0.5e9 / [dict get $spec sample_rate]}]]
    foreach attempt [dict get $sized tried] {
        lappend lines "  refused $attempt"
    }
    lappend lines "  power-down length [dict get $sized off_l] um, leakage at 27 C with the full supply across:"
    dict for {name amps} [dict get $sized leakage] {
        lappend lines [format "    %-7s %.4g nA" $name [expr {1e9 * $amps}]]
    }
    return [join $lines \n]
}
