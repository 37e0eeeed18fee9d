SAR logic and bottom-plate drivers
==================================

The logic runs the conversion without a fast clock. Each bit has a slice that
takes one comparator decision into a pair of precharged nodes, and the slice's
decision drives the bottom plates of its bit through the drivers. The
comparator clock is generated in the logic: it rises once the array has
settled after the previous bit, and it falls once the slice whose turn it is
has taken the decision. A conversion starts at the falling edge of ``clk``
and ends with ``done``, which rises once the register holds the code. The
structure follows SAR ADC in 22 nm FDSOI, section 4.3, with precharged
decision nodes and keepers, a domino of slices enabled one after the other,
and a comparator clock that every slice can drive. It departs from it in the
three places described below (Comparator clock, Settling delay and Turns).

``bin/aquas size`` sizes the logic after the array, and ``bin/aquas
netlist`` writes ``cells/sar_logic.spice``, ``cells/dac_drivers.spice`` and
``cells/sar10.spice`` from the sizes. None of the three is laid out yet.

Ports of the converter
----------------------

========================  =========  ===============================================
Port                      Direction  Description
========================  =========  ===============================================
``vinp``, ``vinn``        in         differential input, full scale plus and minus
                                     vdd, common mode vdd/2
``clk``                   in         1 MHz, tracked while high, converted while low
``pd``                    in         power-down, active high. Release it while
                                     ``clk`` is low. A release late in a high
                                     phase arms the loop with a tracking phase too
                                     short for the bottom plates, and the first
                                     code can then be wrong.
``data9`` .. ``data0``    out        code, offset binary, ``data9`` the MSB, held
                                     until the next conversion ends
``done``                  out        rises when ``data`` holds the code, falls at the
                                     next rising edge of ``clk``
``vdd``, ``vss``          supply     1.2 V nominal, also the reference
========================  =========  ===============================================

``cells/sar10.spice`` holds the two bootstrapped switches (``trk`` on their
``clk``), the array, the comparator (``clkc`` on its clock, the top plates on
its inputs), the logic and the drivers.

Bit slice
---------

A slice holds two nodes, ``ap`` and ``an``, precharged high while ``clk`` is
high or ``pd`` is high. When the comparator decides for the positive side,
``outp`` pulls ``ap`` low through a stack of four nMOS: the output itself, a
cross device gated by ``an`` (so that a slice that has decided takes no
second decision), the phase device, and the foot gated by the previous
slice's decision. Each node has a weak pMOS keeper (0.42/1 um) gated by its
inverted copy ``dp`` or ``dn``, and an nMOS hold device that keeps it low
through the foot once it has fallen, so both levels hold for the whole
conversion at ss and 85 C. ``dec``, the NAND of ``ap`` and ``an``, enables
the next slice's foot.

The decision of bit k moves the plates of the switching scheme:

=============  ==========================  =================================
Bit            Decision p (topp higher)    Driver inputs
=============  ==========================  =================================
1 to 3         p side ``h`` falls,         ``dp`` drives the inverter of the
               n side ``l`` rises          ``h`` plate, ``ap`` the NAND of the
                                           other side's ``l`` plate
4 to 9         p side plate falls          ``dp`` drives its inverter
10             nothing moves               ``ap`` and ``an`` load the register
=============  ==========================  =================================

A decision for the negative side moves the mirror plates through ``dn`` and
``an``. Each ``l`` plate has a NAND with ``pdb`` instead of an inverter, so
that it is high in power-down like every other plate.

Turns
-----

A decision is still on the comparator outputs when the slice that took it
enables the next one, so the next slice must not take it again. The logic
keeps a phase, a flip-flop clocked by ``ready`` (both comparator outputs
low) that toggles when the comparator is back in reset. Odd slices take a
decision while the phase is low, even slices while it is high. The phase
takes 28 transistors once, where an enable latch in every slice would take
seven a slice.

The nodes inside each slice's stack are precharged with the decision nodes.
Without that, a later slice's undecided node shared its charge with a
discharged stack every time a comparator output rose, fell to about 0.8 V,
and its hold device then latched it low once its foot opened: a false
decision two bits early.

Comparator clock
----------------

The comparator clock's complement ``clockb`` is pulled low through a path of
its own in every slice: ``go``, the slice's ``ap`` and ``an``, its phase and
its foot. Only the slice whose turn it is and that has not decided conducts.
``go`` is high once the array has settled, the loop is armed and ``clk`` is
low. The clock ends when the slice has taken the decision and its path opens,
because the pull-up that ``ready`` switches on is weaker (0.42/1 um) than
that path. The comparator is therefore never put back into reset before its
decision has been taken, however slowly it decides. The first version ended
the clock on ``ready`` itself, and at tt a slow last decision was reset at
0.6 V on its output, lost, and the slice took it two bits later.

Settling delay
--------------

The drivers are sized so that each plate settles within the part of the bit
window left after the decision and the logic, 25 ns at ss (capacitor array
note, Drivers). The plates start to move when a slice takes its decision, so
the array gets the logic after the decision (the release of the clock, the
comparator's reset, the clock path of the next bit) and a delay that starts
when ``ready`` rises. A delay node is charged while the comparator evaluates
and resets, and two nMOS of 0.42/2 um in series discharge it, loaded by gate
capacitors of 2 um length. It is read by a NAND with ``clockb``, which latches
the clock high once the delay has run, so the slow ramp of the node gives a
sharp clock edge.

The sizer times the logic's stages from the tables at ss and at ss with -40 C
(``ss_cold``), and finds the least delay capacitance with which stages and
delay together give the 25 ns at both. The
delay is the stack's current, from its middle node solved so that both
devices carry the same current, into the node's gate and drain capacitances
at each voltage down to the NAND's switching level, and then on until the
NAND's pMOS, less its two nMOS in series, has charged its output by half the
supply. A stage is the charge on its nodes over the saturation current of the
device that drives them; the release charges the clock's complement with the
turn paths of every undecided slice.

One delay serves every bit, because the ten bits at ``ss_cold``, 384.7 ns by
the sizer, fit the low phase of ``clk`` with the longest settling for all of
them. A
delay for each bit would shorten the conversion and its energy, at the cost
of about 40 more transistors. Every decision node has its keeper and its hold
device, and every other node of the logic is driven or latched, so the levels
hold for any length of the low phase; no bench holds them for the full 500 ns.

Power-down
----------

``pd`` precharges every slice and turns the nMOS footer off under the slices'
stacks and their ``dec`` gates, whose power-down state is high. Every signal
that leaves the logic is forced through devices on the real rails: ``armed``
falls, so ``go`` is low and the comparator clock too, ``trk`` is low, so both
switches hold, ``done`` is cleared, and ``pdb`` makes every ``l`` plate high.
The register is static and keeps its code, because its load is the AOI gate
of the last slice's decision, ``clk`` and ``pd``. The loop is armed only by a
tracking phase after ``pd`` falls, however short, so a release late in a high
phase of ``clk`` can give a wrong first code (second review, case 1).

The sizer finds the power-down state of every node of the converter from its
transistors, with ``pd`` high and ``clk`` stopped at either level: a node
tied by conducting devices to one rail takes it, and a node tied to none
floats up, as an off pMOS leaks far more than an off nMOS. A latch that holds
either state keeps the state of its first node. Every device that is then off
with the whole supply across it counts, at its width times the tables' off
current at 27 C. The node between two off devices in series floats up too, so
a stack counts as its lower device across the whole supply, which overstates
it. Every pMOS of the logic that the analysis finds off across the supply
gets the power-down length, the shortest of 0.35, 0.5 and 1 um for which the
sum holds 0.5 uA at every corner.

Transistors
-----------

=========================================  ===========
Part                                        Transistors
=========================================  ===========
clock, ``pd`` inverter, footer, ``trk``     13
and precharge
arming by a tracking phase                  8
comparator ready and phase flip-flop        28
settling delay                              10
comparator clock                            14
bit slice 1, 2 to 9, 10                     23, 26, 22
output register (ten bits and its load)     68
``done``                                    7
logic in all                                401
drivers                                     60
=========================================  ===========

``doc/runtime.rst`` (The converter) gives the count of the whole converter
and what it costs to simulate.

Timing
------

The sizer times one bit at ss and at ``ss_cold``, each with the comparator's
slower decision of the two input common modes (comparator note, Sizing), and
keeps the longer conversion. At ``ss_cold`` the comparator decides slowest,
the logic's stages take 0.5 ns longer than at ss and the delay 2.1 ns less,
because the delay is sized at both cases. The figures are the report of
``make sized`` in the work tree of this change on top of commit addcda5.

====================================  ============  ============
Step of a bit, ns                     ss            ``ss_cold``
====================================  ============  ============
decision, clock to output             4.00          12.70
latched in the slice                  0.74          0.50
comparator clock released             6.57          8.18
comparator back in reset, ready       1.54          1.17
next slice armed                      1.07          0.69
settling delay                        17.10         15.03
comparator clock on                   0.28          0.19
one bit                               31.31         38.45
array settling, decision to clock     26.57         25.26
conversion, clk to ``done``           313.3         384.7
====================================  ============  ============

Each step is timed from the end of the one above it, and each sums the
report's stages from ``capture`` to ``tail_on``. The comparator's clock now
passes its own inverter (``tail_off``, ``tail_on``), and each output two
inverters (``inverted``, ``outputs``). The bit window of 45 ns holds with
6.55 ns to spare at ``ss_cold``.

The conversion bench reads 305 ns at ``ss_cold`` on the schematic netlists
and 370 ns on the extracted comparator, switches and array (below), against
the sizer's 384.7 ns. At ``ss_cold`` the sizer's decision reads above the
comparator's bench (comparator note, Predicted and measured).

Conversion bench
----------------

``signoff sim signoff/sar10.toml conversion`` runs the schematic netlists, in
the work tree of this change on top of commit addcda5. The rows are met on
the schematic; the rows themselves stay open until ``sar10`` is laid out.

================================  ======================  =====================
Case                              ``conversion_error``    ``conversion_time``
================================  ======================  =====================
tt, 1.20 V, 27 C                  0.85 LSB                204 ns
tt, 1.20 V, -40 C                 0.49 LSB                190 ns
ss, 1.14 V, 85 C                  0.82 LSB                300 ns
ss, 1.14 V, -40 C (``_cold``)     0.50 LSB                305 ns
ff, 1.26 V, -40 C                 0.87 LSB                135 ns
Limit                             1 LSB                   500 ns
================================  ======================  =====================

The bench's step of 0.35 ns decides codes that lie within a few hundredths of
an LSB of a transition, so a code can move by one against smaller steps. The
deck sets reltol to 1e-4. The pMOS pair integrates for about half a
nanosecond at tt, and with the default of 1e-3 the comparator decided 2 mV
the wrong way in the 8th bit of the 15th level, and the conversion at tt
read 1.49 LSB. With 1e-4, with 1e-5 or with 0.05 ns steps every bit of that
conversion was right, and the deck takes about 15 % more CPU time.

At tt and ss the error is larger than with the nMOS comparator, which read
0.47 and 0.53 LSB at commit 3ebbfb4. The last decisions see a threshold of
about -0.7 mV: the 17th level at tt decides its 10th bit high at -0.72 mV,
alike with reltol 1e-4 and 1e-5 and with 0.05 ns steps, and at ff the 17th
level does the same at -0.73 mV, while the ``comparator_noise`` bench puts
the threshold at the lowest common mode at -0.06 mV. That bench leaves the
comparator's outputs unloaded, and in the converter they drive the logic.
The cause is not traced.

Extracted cells at the crossings
--------------------------------

``tclsh benches/crossing.tcl conversion PROCESS TEMP VDD`` runs the same deck
with the extracted comparator, switches and array (``build/extracted/``, from
``make``) and the logic and drivers from ``cells/``, with the process's
passives at its locked corner, and then the post script. It stands in for
the rows' layout until ``sar10`` is laid out, and it runs outside CI, at
about 15 to 20 CPU minutes a run. On the schematic netlists of commit addcda5 at
ss, 1.14 V and -40 C it gave the same 0.4956 LSB and 496.8 ns as ``signoff
sim signoff/sar10.toml conversion --corner ss --at temp=-40``. Every one of
the 32 conversions ends at every crossing, in the work tree of this change on
top of commit addcda5:

=================  ==========  ==========  ======================  =====================
Process            Supply      Temp        ``conversion_error``    ``conversion_time``
=================  ==========  ==========  ======================  =====================
tt                 1.14 V      -40 C       0.50 LSB                255 ns
tt                 1.14 V      85 C        0.64 LSB                271 ns
tt                 1.26 V      -40 C       0.50 LSB                201 ns
tt                 1.26 V      85 C        0.65 LSB                230 ns
ss                 1.14 V      -40 C       0.94 LSB                370 ns
ss                 1.14 V      0 C         0.94 LSB                355 ns
ss                 1.14 V      27 C        0.94 LSB                351 ns
ss                 1.14 V      85 C        0.99 LSB                350 ns
ss                 1.26 V      -40 C       0.94 LSB                274 ns
ss                 1.26 V      85 C        0.94 LSB                292 ns
ff                 1.14 V      -40 C       0.53 LSB                193 ns
ff                 1.14 V      85 C        0.70 LSB                216 ns
ff                 1.26 V      -40 C       0.53 LSB                157 ns
ff                 1.26 V      85 C        0.68 LSB                186 ns
=================  ==========  ==========  ======================  =====================

The longest conversion is 370 ns at ss, 1.14 V and -40 C. At ss the error reads 0.94 to
0.99 LSB, within the row's 1 LSB but above the schematic's. The 25th level
reads 0.94 to 0.99 LSB below its line at every ss crossing, where the
quantization alone gives at most half an LSB. In that
conversion at ss, 1.14 V and -40 C the top plates still move by about
0.3 mV a nanosecond when the second decision is taken, more than 2 mV short
of where they settle. When the MSB plates switch, their bottom-plate wires
kick the held plates beside them (``1h`` of side n rises 185 mV above vdd),
and each held plate returns through the least-width device of its driver
with a time constant of about 8 ns. The sizer's driver model times only the
moving plate. The comparator of commit addcda5 read 1.43 LSB at ss, 1.14 V
and 85 C on the same extracted array and drivers, so the error comes from
the array's wiring and its drivers, and it stays listed with the crossing
study in ``signoff/pending``.

Power-down bench
----------------

``signoff sim signoff/sar10.toml powerdown --corner C`` (``--at temp=27``
for the two 27 C cases), same work tree. Every state holds at every case:
the comparator clock below 0.1 vdd, both switch gates low, all 24 plates
high, ``done`` low, ``data`` as it was before ``pd`` rose, and the first
``done`` after release later than the first falling ``clk`` edge. The supply
current with ``pd`` high and ``clk`` stopped, against the sizer's sum:

=================  ================  ==================
Case               Measured          Sizer's sum
=================  ================  ==================
tt, 1.20 V, 27 C   22.4 nA           19.8 nA
ss, 1.14 V, 27 C   1.9 nA            0.9 nA
ff, 1.26 V, 27 C   341 nA            324 nA
ss, 1.14 V, 85 C   43.8 nA           (no sum at 85 C)
ff, 1.26 V, -40 C  4.9 nA            (no sum at -40 C)
=================  ================  ==================

At ff and 27 C the sum counts 156 nA of its 324 nA in the four pMOS of the
comparator's output buffers and of the switches' delay inverters, which
are drawn at 0.35 um, and most of the rest in the logic's pMOS at the 0.5 um
power-down length, 4.1 nA for each of the twenty decision inverters. With
0.35 um there the sum was 1.57 uA at ff, so the sizer took 0.5 um. The sum
now reads 12 % below the measured current at tt and 5 % below it at ff and
27 C, and the difference has not been traced. One path that the sum leaves
out is the comparator's pMOS tail: no device drives its node in power-down,
so the level analysis takes it as floating and does not count the tail.
