# The sar10 rows without a typical corner
kit = "sky130"

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 27

[[spec]]
name = "enob"
min = 8.5
unit = "bit"

[[spec]]
name = "comparator_noise"
max = 0.5
unit = "mV rms"
