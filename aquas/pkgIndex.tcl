package ifneeded aquas 0.1 [list apply {{dir} {
    foreach file {sizes spec corners comparator bootstrap_switch cdac netlist probit wiring ngspice noise gmid budget sizer leakage logic} {
        source [file join $dir $file.tcl]
    }
    package provide aquas 0.1
}} $dir]
