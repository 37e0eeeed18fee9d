# Starting point from a hand calculation (doc/comparator.rst); the output of `aquas size specs/sar10.tcl` will replace this file.
comparator {
    devices {
        tail      {model nfet_01v8_lvt w 2.0 l 0.35 fingers 1 count 1}
        input     {model nfet_01v8_lvt w 2.0 l 0.35 fingers 1 count 2}
        latch_n   {model nfet_01v8_lvt w 1.0 l 0.35 fingers 1 count 1}
        latch_p   {model pfet_01v8_lvt w 1.0 l 0.35 fingers 1 count 1}
        reset     {model pfet_01v8_lvt w 0.5 l 0.35 fingers 1 count 1}
        precharge {model pfet_01v8_lvt w 0.5 l 0.35 fingers 1 count 1}
        inverter_n {model nfet_01v8_lvt w 0.5 l 0.35 fingers 1 count 1}
        inverter_p {model pfet_01v8_lvt w 1.0 l 0.35 fingers 1 count 1}
    }
    load {model nfet_01v8_lvt w 2.0 l 1.0 fingers 1 count 2}
}
