# sar10: 10 bit, 1 MS/s duty-cycled SAR ADC on SKY130 at 1.2 V
limits signoff/sar10.limits.toml
resolution 10
supply 1.2
sample_rate 1e6

# Test sine, as a fraction of the differential full scale of 2 vdd, and the
# least gain of the array with its wiring, the comparator and the switches.
# The range, gain times vdd each way, must hold the sine's peak, the
# comparator's offset and four sigma of its noise at the lowest supply:
#   0.9 + (22.4 mV + 4 x 0.5 mV) / 1.14 V = 0.92140, rounded up to 0.9215
# The offset is three sigma of the input pair's threshold mismatch, 21.6 mV
# from the kit's vth0 slope of 5.456 mV um over the root of 2 x 1.64 um x
# 0.35 um, times the root of 2, plus the 0.8 mV that the extracted comparator
# reads at ff and 85 C. The latch's own mismatch is left out.
signal {amplitude 0.9 least_gain 0.9215}

# allocations of the error budget
budget {
    comparator_noise 0.45e-3
    switch_distortion 0.25
    settling_tau 7.62
    kt_c 80e-6
    cdac_error 0.15
}

# The conversion runs in the low half of the clock. Within one bit the
# comparator decides, the logic switches the plates, and the array settles
# while the comparator resets.
timing {
    bit_window 45e-9
    decision 15e-9
    logic 5e-9
    reset 10e-9
}

# Split-monotonic switching on the three MSBs holds the common mode while the
# steps are large. Below them one side falls, so the common mode decreases.
cdac {split 3}

# the one size of the logic cells, also the comparator's output inverters
digital {wn 0.5 wp 1.0 l 0.35}
