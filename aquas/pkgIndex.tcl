package ifneeded aquas 0.1 [list apply {{dir} {
    foreach file {sizes corners comparator netlist probit wiring ngspice noise gmid} {
        source [file join $dir $file.tcl]
    }
    package provide aquas 0.1
}} $dir]
