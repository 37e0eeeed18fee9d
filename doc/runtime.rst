Runtime
=======

Every bench runs single-threaded, and ``signoff run`` spreads corners over the
cores. CI may have only two cores, so the time of each bench is kept here and
renewed when it changes by more than 20 %. All figures below were measured on
the 8-core development machine with other jobs running, at commit 0709bbc.

Comparator noise bench
----------------------

One run of ``comparator_noise`` is a noise analysis, a noiseless transient
for the decision time and 6800 decisions under ``trnoise``.

=================  ===========  ==========================================
Corner             CPU s a run  Run
=================  ===========  ==========================================
tt, 1.20 V, 27 C   163          ``signoff sim signoff/sar10.toml
                                comparator_noise --corner tt``
ss, 1.14 V, 85 C   162          the same with ``--corner ss``
ff, 1.26 V, -40 C  164          the same with ``--corner ff``
=================  ===========  ==========================================

The sized comparator of the change that added the sizer (on top of commit
755e24c) takes 132 CPU-s a run at ss, by the same measure, with its first
noiseless transient now 250 ns long so that a slow decision still shows.

Each of these commands also runs the 85 C case of its corner, because the
project row ``comparator_noise_ff_hot`` sets ``at = {temp = 85}``, so the figure
is half of the user time that ``/usr/bin/time`` gave for the command. The
extracted netlist was used. This is within the 3 CPU minutes per corner that
the bench is allowed. A whole ``.ci/run`` in a clean clone took 3 minutes 27 s
of wall time and 13 minutes 12 s of CPU time, most of it in the four noise runs.
At commit c3c659d, held to two cores with ``taskset -c 0,1`` and an empty
HOME, it took 5 minutes 52 s of wall time and 11 minutes 16 s of CPU time.
At commit 3de3507, which adds the gm/ID sweep, the same run took 6 minutes
36 s of wall time and 12 minutes 3 s of CPU time.
At commit 9e3609e, which adds the sizer and sweeps ff at 85 C as well, it took
6 minutes 19 s of wall time and 11 minutes 46 s of CPU time.
At commit 4b133d7, which adds the bootstrapped switch and its
``switch_tracking`` bench, it took 9 minutes 28 s of wall time and 17 minutes
14 s of CPU time, with the Debian packages already installed.

Noise prediction
----------------

``make noise`` runs four short ngspice decks (operating point, DC sweep, AC
and noise at one frequency) and took 9.5 s of wall time and 15 CPU-s with two
jobs, in the work tree of the change that added it on top of commit e738f35.
The fault ``half_load_caps`` is planted only with ``--release`` today, so it
adds nothing to CI. Planted, it sizes again and runs the noise bench at three
corners, about 135 CPU-s each.

Error budget and sizer
----------------------

``bin/aquas budget specs/sar10.tcl`` takes 0.03 s. ``bin/aquas size
specs/sar10.tcl`` took 5.1 s of wall time and 5.1 CPU-s on fresh tables, in
the work tree of the change that added it on top of commit 755e24c. Most of it
is table lookups: the search tries seven tail ratios, each with a bisection
over the pair width, and every try looks up the operating point, the two drops
and the latch gm at ss and at ff and 85 C.

With every lookup at the device's own finger width and the switch's boost
solved on its island, ``tclsh bin/aquas size specs/sar10.tcl`` took 86 s of
wall time and 80 CPU-s (commit 10138c0, 8-core machine, other jobs running).
Most of it is the switch: every main width that the search tries has its own
finger width, so the charge tables of the main device are read again from the
gm/ID tables, about 750 lookups a case, and each point of the 25-point curve
solves the island's charge by bisection.

With the array solved as a network with its extracted wiring at every case,
``taskset -c 2 tclsh bin/aquas size specs/sar10.tcl`` took 100 s of wall time
and 92.6 CPU-s on one core with no other job running (commit 2f070a0). The
network's mean energy over 1024 codes takes about 0.25 s a case and network,
eight in all.

gm/ID tables
------------

``taskset -c 0,1 /usr/bin/time -v tclsh bin/aquas gmid
signoff/sar10.limits.toml -jobs 2 -o /tmp/helper_gmid/tables`` sweeps eight
runs (two devices at four cases) for 140 tables, every length at every finger
width. Into an empty folder it took the figures below, in the uncommitted work
tree on top of commit bfada55, on the 8-core development machine held to two
cores and otherwise nearly idle (load average 0.03 before the run). The
tables came out the same as those of ``build/gmid`` in that tree, byte for
byte below their first line.

==========================  ================
Figure                      Value
==========================  ================
Wall time                   6 min 25 s
CPU time (user + system)    580 s + 24 s
Peak resident memory        2.34 GB
==========================  ================

That is twice the 5 CPU minutes the sweep is allowed, and the row
``aquas:gmid:sweep_runtime`` in ``signoff/pending`` keeps it open. The sweep
at the one width of 2 um took 150 CPU-s, with a noise bench running beside it
(work tree of the sizer change on top of commit 755e24c), so the width axis
costs four times the CPU time. To split the cost the nFET deck at tt was run again alone
on one core of the same machine. Its ngspice run took 68 CPU-s and 1.06 GB at
most and wrote a raw file of 194 MB. Reading that file in Tcl
(``::aquas::ngspice::raw``) took 11.6 s and parsing it into rows another 0.7 s,
with a peak of 1.95 GB for the whole Tcl process, so the peak of the sweep
comes from the Tcl process reading a raw file. The eight raw files are read one
after the other once every run has ended, which leaves up to about 100 s of the
sweep, eight reads of at most 12.5 CPU-s, on one core.

The leakage cases ``ss_27`` and ``ff_27`` add four runs and 70 tables, 210
in all. Swept alone into a folder that held the other 140 tables, with
``taskset -c 2,3 /usr/bin/time -v tclsh bin/aquas gmid
signoff/sar10.limits.toml -jobs 1 -o build/gmid`` in the uncommitted work
tree on top of commit 3ebbfb4, they took 5 min 6 s of wall time, 284 s + 14 s
of CPU time and 2.28 GB at most. With the 604 CPU-s above, a sweep of all six
cases comes to about 900 CPU-s, three times its allowance.

With every table up to date the same command takes 2.6 s. Timed with Tcl's
``time`` in the same tree, the first lookup on a table's own length and width
reads it in 27 ms, and the first lookup between two lengths and two widths
reads its four tables in 101 ms. Later lookups take 0.05 ms on one table and
0.2 ms between four tables, at a VGS or at a gm/ID alike.

Extracted comparator in a plain clocked run
-------------------------------------------

``tclsh benches/runtime.tcl comparator build/extracted/comparator.spice CORNER
200`` clocks the extracted comparator (``signoff extract signoff/sar10.toml
comparator``) at 25 MHz for 200 decisions with 0.5 mV either side of the
threshold, KLU and a ``tmax`` of 20 ns. The CPU time is ngspice's transient
analysis time, without the 4 to 5 s of model loading.

======  =========  ==================  ====================  =============  ===============
Corner  Instances  Timepoints a        Newton iterations a   CPU ms a       CPU us an
                   decision            timepoint             decision       instance and
                                                                            iteration
======  =========  ==================  ====================  =============  ===============
tt      21         33.6                4.01                  5.17           1.83
ss      21         33.6                4.05                  5.05           1.77
ff      21         35.7                4.34                  5.67           1.74
======  =========  ==================  ====================  =============  ===============

The extracted netlist holds 53 capacitors besides the 21 transistors, and they
cost little. The schematic netlist gives 4.9 ms a decision at ss.

Bootstrapped switch
-------------------

``tclsh benches/runtime.tcl bootstrap_switch build/extracted/bootstrap_switch.spice
CORNER 32`` clocks the extracted switch at 1 MHz for 32 tracking phases, with
a sine at 0.9 of full scale into the sampling capacitance of one side, KLU and
a ``tmax`` of 20 ns. The switch now drives the sized array, 1.354 pF a side,
with a main device of 4 x 1.64 um. The figures below were measured in the work
tree of the change that sized it for that array, on top of commit db8fa64,
with the tt and ss runs side by side and other jobs on the 8-core machine.

======  =========  ==================  ====================  =============  ===============
Corner  Instances  Timepoints a        Newton iterations a   CPU ms a       CPU us an
                   tracking phase      timepoint             phase          instance and
                                                                            iteration
======  =========  ==================  ====================  =============  ===============
tt      17         82.5                3.44                  9.19           1.90
ss      17         82.7                3.44                  8.71           1.80
======  =========  ==================  ====================  =============  ===============

The schematic has 14 transistors, and the extraction has 17, because Magic
extracts each of the four fingers of the main device as its own device. The
two switches of the converter thus bring 34 instances where the budget below
counted about 20, and the sine that each tracking phase follows adds about
83 timepoints a conversion at this ``tmax``. Both count against the 0.9 CPU-s
a conversion of the converter. The switch sized for the budget's placeholder
array of 16.57 pF had ten fingers, 23 instances, and took 26.3 and 32.9 CPU ms
a phase at tt and ss (on top of commit 709c29c, with a make and a sign-off run
beside it).

One run of the ``switch_tracking`` bench (three transients, the sine over
65.6 us at a 1 ns step) took 25 CPU-s at ss on the extracted switch, half of
the user time of ``signoff sim signoff/sar10.toml switch_tracking --corner
ss -j 2``, which also runs the 85 C case of the row ``switch_droop_ff_hot``.
The four commands of tt, ss, ff and ff at 85 C ran side by side and took
about 26 s of wall time each. The switch of the placeholder array took
74 CPU-s a run. The bench is now within the 1 CPU minute that each bench other
than the converter's and the comparator's is allowed, and it still sets
``minutes`` to 5.

Capacitor array
---------------

``tclsh benches/runtime.tcl cdac cells/cdac.spice CORNER 20`` moves every
bottom plate of both sides once a microsecond, 20 ns apart, with ideal
sources, and returns them all at 500 ns. The array is 1024 MIM units, one
instance a unit. Measured in the work tree of the change that sized the array,
on top of commit 34b0125, with other jobs on the 8-core machine:

======  =========  ==================  ====================  =============  ===============
Corner  Units      Timepoints a        Newton iterations a   CPU ms a       CPU us a unit
                   conversion          timepoint             conversion     and iteration
======  =========  ==================  ====================  =============  ===============
tt      1024       324.7               2.00                  28.4           0.043
ss      1024       324.7               2.00                  36.8           0.055
======  =========  ==================  ====================  =============  ===============

The array costs about 50 us an iteration, as much as 25 to 30 transistors. In
the converter, at 4.1 iterations a timepoint and 760 timepoints a conversion,
that is about 0.15 CPU-s of the 0.9 CPU-s a conversion. The instance count
stays, because the kit draws the mismatch of each MIM instance on its own and
``dnl_mismatch`` needs it.

``bin/aquas size specs/sar10.tcl`` now takes about 28 s in the same work tree,
of which 7.6 s is the matching Monte Carlo of the array, about 30 evaluations
of the 16 arrays in the bisections of two floors and at the chosen unit.

The ``cdac_weights`` bench on the extracted array (1224 MIM units with the
dummy ring, 185 wiring capacitors) steps 24 bottom plates in a 1.25 us
transient. With the extracted comparator and both sampling switches on the
top plates, one run takes about 1.0 CPU-s at any corner, against 0.42 CPU-s
for the array alone. ``signoff sim signoff/sar10.toml cdac_weights --corner C
-j 1`` runs one corner and its 16 samples in 20 to 22 CPU-s, against about
9.5 CPU-s before (work tree of the array wiring change on top of commit
8b0d632). The extraction of all three cells with ``signoff extract``, which
``make`` now runs for the wiring tables, takes about 2 s, and the DRC of the
array about 6 s of the 8 s that the drc check takes for all three cells.

What this means for the converter
---------------------------------

A conversion costs about instances x timepoints x iterations x 1.8 us. The
converter is allowed 0.9 CPU-s a conversion (15 CPU minutes for 1024
conversions at one corner). With 4.1 iterations a timepoint that is about
122 000 instance-timepoints a conversion, for example 160 transistors and
760 timepoints, or 76 timepoints for each of the ten decisions with its
logic and drivers. A lone comparator decision already takes 34, so the SAR
logic and the drivers must add few timepoints of their own. A converter of
300 transistors would need about 1.8 CPU-s a conversion, twice the budget.

The converter
-------------

The SAR logic was counted before its netlist was written. The cheapest slice
found keeps each decision in two precharged nodes with their keepers and
hold devices, and lets a phase flip-flop, shared by all slices, keep a slice
from taking its predecessor's decision (SAR logic note, Turns). As sized and
written by ``bin/aquas netlist`` the converter holds these transistors:

==========================================  ===========
Part                                         Transistors
==========================================  ===========
comparator                                  25
two bootstrapped switches                   28
bottom-plate drivers (18 inverters, 6 NAND  60
gates with ``pdb``)
clock, power-down, footer and arming        21
phase flip-flop and comparator ready        28
settling delay and comparator clock         24
ten bit slices (22 to 26 each)              253
output register and ``done``                75
total                                       514
==========================================  ===========

The logic and the register take 401 against the 250 that the plan left them,
and the drivers 60 against 50, so the converter has 514 transistors against
about 340. The comparator's clock inverter and second output inverters add
six of them. The array adds 1024 MIM instances, which cost little (section
Capacitor array).

The first assembled converter was timed on the ``conversion`` bench at ss,
32 conversions in a transient of 32.55 us, with one thread. The deck was
``build/benches/conversion.spice`` with ``rusage all`` after the transient,
and a shell script put the kit's library at ss and ``.include`` lines for the
netlists of ``cells/`` in front of it; it was run by ``taskset -c 0 ngspice -b`` (and ``-c 1`` for the second) side by side
with five other simulations on the 8-core machine, in the work tree of this
change on top of commit 3ebbfb4:

==============================  ================  ================
Figure                          Without bypass    ``bypass=1``
==============================  ================  ================
Accepted timepoints             94 019            94 040
Newton iterations               263 919           268 983
Transient analysis time         320.2 s           252.4 s
Timepoints a conversion         2938              2939
Iterations a conversion         8247              8406
CPU-s a conversion              10.0              7.9
CPU us an instance and
iteration                       2.39              1.85
==============================  ================  ================

The 32 codes came out the same with and without ``.option bypass=1``. With
a 0.5 ns step they did not (959 and 960 for the highest level), so the bench
does not use bypass yet. The cost is eleven to fourteen times the 0.7 CPU-s a
conversion of the plan. The 1024-point dynamic bench would take about 135 CPU
minutes a corner with bypass, 404 CPU minutes at three corners and 202
minutes on two cores, against the 36 CPU minutes it is allowed. A row for
this cost cannot be added to ``signoff/pending``: the locked list admits no
project row but ``tool:`` rows, so the figure stands here and in the closing
note of the change.

The deck now sets reltol to 1e-4, because with the default the pMOS-pair
comparator decided 2 mV the wrong way at tt (``doc/sar_logic.rst``,
Conversion bench). Two conversions at tt (the deck cut at 2.55 us) took
45.4 CPU-s with it against 39.4 CPU-s without, on a machine that ran five
other simulations, about 15 % more. On the same machine two conversions took
28.0 CPU-s with the comparator of this change and 26.9 CPU-s with the
comparator of commit addcda5, both with the default reltol.

The timepoints are not set by the events. The deck limits the step to
0.35 ns, so a microsecond takes about 2900 timepoints whatever happens in it.
In one conversion at ss (the same deck cut at 2.55 us, with more vectors
saved) the tracking half took 1449 timepoints, the 313 ns of the ten
decisions 907 and the rest of the low half 534. Larger steps lost or doubled
decisions. On the first versions of the logic, with a 1 ns step and the
trapezoidal rule, the top plates rang from step to step and the latch of
``done`` was found flipped after a large step, and at 2 ns and 5 ns whole bits
were lost. With the logic as it is now, a 0.5 ns step with Gear integration
flipped the latch of ``done`` in one conversion of 32 at ff (a code 21 LSB
off), which 0.35 ns and 0.25 ns steps did not, and 0.35 ns costs less than
0.5 ns with ``trtol=1``, which also gave the codes (276 against 348 CPU-s for
the 32 conversions at ff). Against 0.25 ns steps, two codes of 32 at ff
differ by one at 0.35 ns. With the delay of the sizes before the last change
of its model, the 32 conversions at tt with a 0.5 ns step gave 30 of the 32
codes of a 0.1 ns step, and the lowest and the highest level read one code
lower. The 0.1 ns run took 702 CPU-s, 22 CPU-s a conversion.

What would bring the cost down, in order of effect:

- A step limit only while the loop runs. The tracking half needs no 0.35 ns
  steps, and it is half the timepoints, but ngspice takes one ``tmax`` for a
  whole transient.
- Latches that a large step cannot flip: the register and ``done`` are
  ratioed latches with weak pMOS, written through single pass devices.
- Fewer instances that switch every bit. Each slice's stack, its turn path
  and its ``dec`` gate are evaluated at every timepoint, and 253 of the 514
  transistors sit in the slices. A slice with a single decision node and the
  cross devices shared would save about 60.
- The register: 68 transistors that move once a conversion.

Whole CI run with the width axis
--------------------------------

``.ci/run`` in a clean clone of commit 10138c0, held to two cores with
``taskset -c 2,3``, an empty HOME and the Debian packages already installed,
took 17 minutes 39 s of wall time and 1660 CPU-s (27.7 CPU minutes), with a
peak of 2.34 GB. It printed 367 passed, 0 failed and ``SIGNOFF OPEN``. The
parts were not timed one by one in that run. From the runs above, the sweep
(604 CPU-s), the sizer (80 CPU-s) and the unit tests (``tclsh tests/all.tcl``,
137 CPU-s on one core in the work tree of that commit) add up to about
14 CPU minutes, so install, ``make`` and the unit tests come close to their
15 CPU minutes. The rest is ``signoff run``.

With the converter benches (commit 4b59576), ``.ci/run`` in a clean clone
held to two cores with ``taskset -c 6,7`` and an empty HOME took about 46
minutes of wall time: about 20 minutes for install, ``make`` with the full
gm/ID sweep of six cases, and the unit tests (517 passed, 0 failed), 788 s for
the spec check with the ``conversion`` and ``powerdown`` benches at three
corners, and 929 s for the three faults, of which ``inverted_bit`` runs the
``conversion`` bench again. It printed ``SIGNOFF OPEN``. That leaves about 14
minutes of the hour for the dynamic bench, which at today's cost does not fit.

