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
``pd``                    in         power-down, active high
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

The sizer times the logic's stages at ss from the tables and finds the least
delay capacitance with which stages and delay together give the 25 ns. The
delay is the stack's current, from its middle node solved so that both
devices carry the same current, into the node's gate and drain capacitances
at each voltage down to the NAND's switching level, and then on until the
NAND's pMOS, less its two nMOS in series, has charged its output by half the
supply. A stage is the charge on its nodes over the saturation current of the
device that drives them; the release charges the clock's complement with the
turn paths of every undecided slice.

One delay serves every bit, because the ten bits at ss, 391 ns by the sizer,
fit the low phase of ``clk`` with the longest settling for all of them. A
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
tracking phase after ``pd`` falls (second review, case 1).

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

The sizer's timing of one bit at ss is the report of ``make sized``. The
measured one is the conversion of the level -0.93 V at ss, the second of the
``conversion`` deck cut at 2.55 us with the comparator clock, its outputs,
``ready`` and the decision nodes saved, run with the kit's models and the cell
netlists of ``cells/``. Both are from the work tree of this change on top of
commit 3ebbfb4. Each step is timed from the end of the one above it.

==================================  ==========  ==========================
Step of a bit at ss                 Sizer, ns   Measured, bits 1 to 10, ns
==================================  ==========  ==========================
comparator clock rises, decision    12.9        0.8 to 6.4
(output at vdd/2)
decision taken, clock falls         7.4         6.9 to 10.1
comparator back in reset (ready)    1.3         1.9 to 2.0
delay and clock path to next bit    17.6        19.0 to 19.3
one bit                             39.1        31.9 to 34.7
array settling, decision to clock   25.5        29.8 (bit 1)
conversion, clk to ``done``         391         313
==================================  ==========  ==========================

The sizer takes the decision at half an LSB and the lowest common mode for
every bit, 12.9 ns, so its bit of 39.1 ns is longer than every measured one,
and the bit window of 45 ns holds with 5.9 ns to spare on the sizer's figures
and 10.3 ns on the measured ones. The logic itself reads slower than its
model: the release of the clock by up to 2.7 ns, and the delay with its
clock path by 1.4 to 1.7 ns. The delay counts the NAND that reads the delay
node until its output is at half the supply, and alone it agrees with ngspice
within 10 % (``tests/logic.test``, ``logic-delay-ngspice``). Both errors
lengthen the time the array gets to settle, 29.8 ns against the 25 ns it
needs, so the settling is on the safe side.

The first sizing counted the 25 ns from the comparator's reset instead of
from the decision. Its bits read 43.9 to 46.7 ns at ss, over the window, and
the conversion 424 ns.

Conversion bench
----------------

``signoff sim signoff/sar10.toml conversion --corner C`` on the schematic
netlists, in the work tree of this change on top of commit 3ebbfb4. The rows
are met on the schematic; the rows themselves stay open until ``sar10`` is
laid out.

============  ======================  =====================  ========================
Corner        ``conversion_error``    ``conversion_time``    Limit
============  ======================  =====================  ========================
tt            0.47 LSB                214 ns                 1 LSB, 500 ns
ss            0.53 LSB                314 ns                 1 LSB, 500 ns
ff            0.86 LSB                141 ns                 1 LSB, 500 ns
============  ======================  =====================  ========================

At tt and ss the distances from the fitted line are those of the
quantisation, up to plus and minus half an LSB. At ff the highest level,
+0.87 of full scale, reads 0.86 LSB low and every other level within 0.57 LSB.
The bench's step of 0.35 ns decides codes that lie within a few hundredths of
an LSB of a transition: against 0.25 ns steps two of the 32 codes at ff
differ by one.

At ff and 85 C, which is not a corner of these rows, ``signoff sim
signoff/sar10.toml conversion --corner ff --at temp=85`` reads 0.78 LSB and
161 ns. With a 0.5 ns step it read 1.05 LSB on the sizes before the last
change of the delay model, and 1.10 LSB with a delay half as long again, so
that reading came from the step and not from the array's settling.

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
tt, 1.20 V, 27 C   19.7 nA           19.8 nA
ss, 1.14 V, 27 C   1.7 nA            0.9 nA
ff, 1.26 V, 27 C   311 nA            324 nA
ss, 1.14 V, 85 C   38.6 nA           (no sum at 85 C)
ff, 1.26 V, -40 C  4.4 nA            (no sum at -40 C)
=================  ================  ==================

At ff and 27 C the sum counts 156 nA of its 324 nA in the four pMOS of the
comparator's output inverters and of the switches' delay inverters, which
are drawn at 0.35 um, and most of the rest in the logic's pMOS at the 0.5 um
power-down length, 4.1 nA for each of the twenty decision inverters. With 0.35 um there the sum was 1.57 uA at ff, so the
sizer took 0.5 um.
