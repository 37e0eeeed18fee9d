package require tcltest 2.5
namespace import -force ::tcltest::*

# Settling of the bottom-plate drivers: the sizer's model against ngspice
# with the kit's models at ss, each driver on an ideal capacitor of its
# plate's series load, from its rail to within 2^-11 of the other.

proc driver_cases {} {
    set spec [::aquas::spec::read [file join $::root specs sar10.tcl]]
    set cases [::aquas::sizer::cases $spec [file join $::root build gmid]]
    set ss [dict get $cases ss]
    set drivers [dict get [::aquas::sizes::read [file join $::root sizes sar10.tcl]] cdac drivers]
    return [list $spec $ss $drivers]
}

# One deck, one transient, one measured time a driver: name {device w load
# direction}. A falling plate starts at vdd with the nMOS turning on, a
# rising one at vss with the pMOS turning on.
proc driver_deck {ss drivers} {
    set vdd [dict get $ss vdd]
    set lines [list "* driver settling at ss" ".lib [::aquas::ngspice::library] [dict get $ss process]" \
        ".temp [dict get $ss temp]" "vdd vdd 0 $vdd" \
        "von on 0 pulse(0 $vdd 1n 20p 20p 200n 400n)" "voff off 0 pulse($vdd 0 1n 20p 20p 200n 400n)"]
    set measures {}
    dict for {name driver} $drivers {
        lassign $driver device width load
        if {$device eq "nfet_01v8_lvt"} {
            lappend lines "x$name $name on 0 0 sky130_fd_pr__$device w=$width l=0.35" "c$name $name 0 $load ic=$vdd"
            lappend measures "meas tran t_$name when v($name)=[expr {$vdd / 2048}] fall=1"
        } else {
            lappend lines "x$name $name off vdd vdd sky130_fd_pr__$device w=$width l=0.35" "c$name $name 0 $load ic=0"
            lappend measures "meas tran t_$name when v($name)=[expr {$vdd - $vdd / 2048}] rise=1"
        }
    }
    lappend lines ".control" "set num_threads=1" "tran 10p 60n uic" {*}$measures ".endc" ".end"
    return [join $lines \n]
}

# Times in ns from ngspice, less the 1 ns delay of the gate edge
proc simulated {ss drivers} {
    set log [dict get [::aquas::ngspice::batch [dict create settle [driver_deck $ss $drivers]] \
        [file join $::scratch driver_settling] 1] settle]
    set times [dict create]
    foreach name [dict keys $drivers] {
        if {![regexp -line "^t_$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "no settling time of $name in the ngspice log"
        }
        dict set times $name [expr {1e9 * $value - 1}]
    }
    return $times
}

proc modelled {ss driver} {
    lassign $driver device width load
    expr {1e9 * [::aquas::cdac::settling $ss $device 0.35 $width $load [expr {[dict get $ss vdd] / 2048}]]}
}

lassign [driver_cases] spec ss committed
set load_1h [expr {1e-15 * [dict get [::aquas::cdac::drivers $spec $ss \
    [::aquas::cdac::model 10 3 2.645e-15 1.0 10.7e-15]] drivers 1h load_fF]}]
set runs [dict create \
    wide [list nfet_01v8_lvt 2 [expr {$load_1h * 2 / 0.42}]] \
    n1h [list nfet_01v8_lvt [dict get $committed 1h n w] $load_1h] \
    p1l [list pfet_01v8_lvt [dict get $committed 1l p w] $load_1h]]
set times [simulated $ss $runs]

# At 2 um, the width of the tables, the integration of C dV / I alone is
# tested: it read 19.56 ns against 19.27 ns in ngspice.
test cdac-driver-wide {a 2 um nMOS settles within 5 % of ngspice} -body {
    set model [modelled $ss [dict get $runs wide]]
    expr {abs($model / [dict get $times wide] - 1) <= 0.05}
} -result 1

test cdac-driver-p1l {the pMOS of plate 1l settles within 10 % of ngspice} -body {
    set model [modelled $ss [dict get $runs p1l]]
    expr {abs($model / [dict get $times p1l] - 1) <= 0.10}
} -result 1

test cdac-driver-n1h {the least-width nMOS of plate 1h settles within 10 % of ngspice} -body {
    set model [modelled $ss [dict get $runs n1h]]
    expr {abs($model / [dict get $times n1h] - 1) <= 0.10}
} -result 1

test cdac-driver-window {both drivers of the largest plates settle in the 25 ns left of the bit window in ngspice} -body {
    list [expr {[dict get $times n1h] <= 25}] [expr {[dict get $times p1l] <= 25}]
} -result {1 1}

test cdac-driver-unsettled {a driver that never reaches the residual in the run fails} -body {
    simulated $ss [dict create slow {nfet_01v8_lvt 0.42 1e-9}]
} -returnCodes error -result {no settling time of slow in the ngspice log}

cleanupTests
