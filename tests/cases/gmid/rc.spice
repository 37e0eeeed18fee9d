* rc divider for the raw reader cases of tests/gmid.test
v1 in 0 dc 1 ac 1
r1 in out 1k
r2 out 0 1k
c1 out 0 1n
.control
set num_threads=1
set filetype=ascii
set appendwrite
op
write rc.raw
ac lin 1 1e5 1e5
write rc.raw
ac dec 1 1e3 1e6
write rc_points.raw
.endc
.end
