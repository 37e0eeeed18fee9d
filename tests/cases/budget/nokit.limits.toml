# The sar10 rows on a kit that the sizer does not know
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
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
