# An 8 bit point at 1.8 V, with the typical corner hot
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 85

[[spec]]
name = "enob"
min = 7.0
unit = "bit"

[[spec]]
name = "comparator_noise"
max = 2.0
unit = "mV rms"
