# sar8: 8 bit at 1.8 V, with allocations and limits of its own
limits tests/cases/budget/sar8.limits.toml
resolution 8
supply 1.8
sample_rate 1e6
signal {amplitude 0.8 least_gain 0.82}
budget {
    comparator_noise 1.5e-3
    switch_distortion 0.15
    settling_tau 7.0
    kt_c 200e-6
    cdac_error 0.1
}
timing {
    bit_window 45e-9
    decision 15e-9
    logic 5e-9
    reset 10e-9
}
digital {wn 0.5 wp 1.0 l 0.35}

cdac {split 3}
