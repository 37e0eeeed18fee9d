package require tcltest 2.5
namespace import -force ::tcltest::*

# Settling of the bottom-plate drivers: the sizer's model against ngspice
# with the kit's models at ss. Each plate's inverter, at the sizer's widths
# and with the drain areas of the gm/ID tables, drives an ideal capacitor of
# the plate's series load from one rail to within 2^-11 of the other.

# The sizer's drivers for the committed array with its wiring, comparator
# and switch, as the sizer finds them
proc driver_cases {} {
    set spec [::aquas::spec::read [file join $::root specs sar10.tcl]]
    set cases [::aquas::sizer::cases $spec [file join $::root build gmid]]
    set ss [dict get $cases ss]
    set sizes [::aquas::sizes::read [file join $::root sizes sar10.tcl]]
    set wiring [::aquas::sizes::read [file join $::root sizes cdac_wiring.tcl]]
    set loads [::aquas::cdac::top_loads $ss [dict get $sizes comparator devices] [dict get $sizes bootstrap_switch devices] \
        [::aquas::sizes::read [file join $::root sizes comparator_wiring.tcl]]]
    set predicted [::aquas::cdac::predict $spec $ss [dict get $sizes cdac unit w] $wiring $loads]
    set model [::aquas::cdac::model [dict get $spec resolution] [dict get $spec cdac split] [dict get $predicted unit] 1.0]
    return [list $spec $ss [::aquas::cdac::drivers $spec $ss $model [dict get $predicted loads]]]
}

# Runs name -> {moving widths load}, where moving names the device that
# turns on. A falling plate starts at vdd with the nMOS turning on, a rising
# one at vss with the pMOS turning on.
proc driver_deck {ss runs} {
    set vdd [dict get $ss vdd]
    set diffusion $::aquas::sizes::diffusion_length
    set lines [list "* driver settling at ss" ".lib [::aquas::ngspice::library] [dict get $ss process]" \
        ".temp [dict get $ss temp]" "vdd vdd 0 $vdd" \
        "von on 0 pulse(0 $vdd 1n 20p 20p 200n 400n)" "voff off 0 pulse($vdd 0 1n 20p 20p 200n 400n)"]
    set measures {}
    dict for {name run} $runs {
        lassign $run moving widths load
        set gate [expr {$moving eq "n" ? "on" : "off"}]
        set junctions [dict map {polarity width} $widths {
            set area [::aquas::netlist::number [expr {$width * $diffusion}]]
            set perimeter [::aquas::netlist::number [expr {2 * ($width + $diffusion)}]]
            string cat "ad=$area as=$area pd=$perimeter ps=$perimeter"
        }]
        lappend lines \
            "xn$name $name $gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=[dict get $widths n] l=0.35 [dict get $junctions n]" \
            "xp$name $name $gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=[dict get $widths p] l=0.35 [dict get $junctions p]"
        if {$moving eq "n"} {
            lappend lines "c$name $name 0 $load ic=$vdd"
            lappend measures "meas tran t_$name when v($name)=[expr {$vdd / 2048}] fall=1"
        } else {
            lappend lines "c$name $name 0 $load ic=0"
            lappend measures "meas tran t_$name when v($name)=[expr {$vdd - $vdd / 2048}] rise=1"
        }
    }
    lappend lines ".control" "set num_threads=1" "tran 10p 60n uic" {*}$measures ".endc" ".end"
    return [join $lines \n]
}

# Times in ns from ngspice, less the 1 ns delay of the gate edge
proc simulated {ss runs} {
    set log [dict get [::aquas::ngspice::batch [dict create settle [driver_deck $ss $runs]] \
        [file join $::scratch driver_settling] 1] settle]
    set times [dict create]
    foreach name [dict keys $runs] {
        if {![regexp -line "^t_$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "no settling time of $name in the ngspice log"
        }
        dict set times $name [expr {1e9 * $value - 1}]
    }
    return $times
}

proc modelled {ss run} {
    lassign $run moving widths load
    expr {1e9 * [::aquas::cdac::settling $ss $moving 0.35 $widths $load [expr {[dict get $ss vdd] / 2048}]]}
}

# every plate's driver, and a 2 um nMOS on the load of plate 1h scaled with it
lassign [driver_cases] spec ss sized
set runs [dict create]
dict for {plate entry} [dict get $sized drivers] {
    set moving [expr {[string match *l $plate] ? "p" : "n"}]
    dict set runs plate_$plate [list $moving [dict create n [dict get $entry n w] p [dict get $entry p w]] \
        [expr {1e-15 * [dict get $entry load_fF]}]]
}
dict set runs wide [list n {n 2 p 0.42} [expr {1e-15 * [dict get $sized drivers 1h load_fF] * 2 / 0.42}]]
set times [simulated $ss $runs]

# At 2 um, a width of the tables, the integration of C dV / I is tested
# without interpolation in width.
test cdac-driver-wide {a 2 um nMOS settles within 5 % of ngspice} -body {
    set model [modelled $ss [dict get $runs wide]]
    expr {abs($model / [dict get $times wide] - 1) <= 0.05}
} -result 1

# Plates 1h and 1l, and every plate whose driving device is wider than the
# least width
dict for {plate entry} [dict get $sized drivers] {
    set run [dict get $runs plate_$plate]
    set moving [lindex $run 0]
    if {$plate ni {1h 1l} && [dict get $entry $moving w] <= [dict get $::aquas::sizes::models \
            [dict get $::aquas::cdac::driver_models $moving] wmin]} continue
    test cdac-driver-$moving$plate "the [dict get $entry $moving w] um $moving driver of plate $plate settles\
            within 10 % of ngspice" -body {
        set model [modelled $ss [dict get $runs plate_$plate]]
        expr {abs($model / [dict get $times plate_$plate] - 1) <= 0.10}
    } -result 1
}

test cdac-driver-window {every driver settles in ngspice within the part of the bit window left to it} -body {
    set late {}
    dict for {plate entry} [dict get $sized drivers] {
        if {[dict get $times plate_$plate] > [dict get $sized window_ns]} {
            lappend late $plate [format %.2f [dict get $times plate_$plate]]
        }
    }
    set late
} -result {}

test cdac-driver-unsettled {a driver that never reaches the residual in the run fails} -body {
    simulated $ss [dict create slow {n {n 0.42 p 0.42} 1e-9}]
} -returnCodes error -result {no settling time of slow in the ngspice log}

cleanupTests
