Capacitor array
===============

Each input of ``sar10`` is sampled onto the top plates of one half of a binary
array of MIM capacitors. Top-plate sampling lets the first decision be made
before any plate moves, so a 10 bit conversion needs an array of 2^9 units a
side. Decision k moves the capacitor of 2^(9-k) units, and the tenth decision
moves nothing. The three MSB capacitors are each split into two halves, one
starting at vdd (``h``) and one at vss (``l``), and switch split-monotonic:
the higher side lowers its ``h`` half while the lower side raises its ``l``
half, so the common mode holds while the steps are large. Below them the
switching is monotonic: only the higher side moves, its capacitor falls from
vdd to vss, and the common mode decreases (SAR ADC in 22 nm FDSOI, sections
2.4.3 and 3.3). The supply is the reference.

``bin/aquas size specs/sar10.tcl`` sizes the array after the comparator and
before the sampling switch, which it loads. ``bin/aquas netlist`` writes
``cells/cdac.spice`` from the sizes, one ``cap_mim_m3_1`` instance for every
unit. ``make`` lays the array out, extracts it and reads its wiring into
``build/wiring/cdac_wiring.tcl``, and the sizer predicts the steps, the gain,
the energy and the drivers' loads from the committed copy of that table,
``sizes/cdac_wiring.tcl``.

Ports
-----

==================  =========  ====================================================
Port                Direction  Description
==================  =========  ====================================================
``topp``, ``topn``  inout      top plates of the positive and negative side, to the
                               sampling switch and the comparator
``botp_1h`` ...     in         bottom plates of the positive side: ``1h``, ``1l``,
                               ``2h``, ``2l``, ``3h``, ``3l``, then ``4`` to ``9``
``botn_1h`` ...     in         the same plates of the negative side
``vss``             supply     bottom plate of the dummy unit of each side
==================  =========  ====================================================

=========  ======  ========  ===================================
Plate      Units   Starts    Moves at decision
=========  ======  ========  ===================================
``1h``     128     vdd       1, down on the higher side
``1l``     128     vss       1, up on the lower side
``2h``     64      vdd       2, down on the higher side
``2l``     64      vss       2, up on the lower side
``3h``     32      vdd       3, down on the higher side
``3l``     32      vss       3, up on the lower side
``4``      32      vdd       4, down on the higher side
``5``      16      vdd       5, down on the higher side
``6``      8       vdd       6, down on the higher side
``7``      4       vdd       7, down on the higher side
``8``      2       vdd       8, down on the higher side
``9``      1       vdd       9, down on the higher side
dummy      1       vss       never
=========  ======  ========  ===================================

The sizes file holds this switching scheme as data: for every decision and
both outcomes, the plates that move, their side and their direction. The
sizer checks it before it is used. Every decision must give both outcomes, a
plate may move only away from its tracking state, and no plate may move twice
on any path through the decisions, which keeps every step independent of the
path that led to it.

Ideal model and ramp test
-------------------------

``aquas/cdac.tcl`` holds an ideal model of the array driven by that table:
charge conservation on each top plate with its own total capacitance and
top-plate parasitics, and an ideal comparator. ``bin/aquas ramp
sizes/sar10.tcl`` (``make ramp``) converts a slow ramp over the whole
differential range, eight points a code, and fails unless every one of the
1024 codes comes exactly once and in order. On the committed sizes it gives
1023 transitions. The fault ``swapped_weights`` swaps the 16 and 8 unit
capacitors of decisions 5 and 6 in the sizer's output, and the ramp then
misses 480 codes.

The same model gives the input range of every code through the decision tree,
each code lying above the levels where the comparator chose the positive side
and below the others. Its DNL and INL are what the Monte Carlo below reads.

Common mode
-----------

With a common-mode decrease, each monotonic step lowers the common mode by
vcm 2^-k, so at the last decision it is

``v'cm = vcm (1 - sum from i = k+1 to N-1 of 2^-i)``

which is Eq. (3.1) of SAR ADC in 22 nm FDSOI, section 3.3. The thesis sums to
its eleventh bit at 11 bit and gets 328.3 mV from 375 mV, a decrease of
46.7 mV, which ``tests/cdac.test`` reproduces. In ``sar10`` the tenth decision
moves no plate, so the sum runs from 4 to 9. The ideal model lands on the
same figure for every input.

Parasitics on the top plate make each step smaller and the decrease with it,
so the equation gives the lowest common mode that the comparator sees. The
sizer times the comparator at ss at that common mode, and the sizing report
lists its decision time there at every case. The prediction is from ``bin/aquas
size specs/sar10.tcl`` (``make sized``), and ``decision_low_ns`` from
``signoff run signoff/sar10.toml`` on the extracted comparator, both in the
work tree of this change on top of commit 34b0125. The bench finds the
comparator's threshold at that common mode and times half an LSB either side
of it, the slower of the two.

=========  ========  ============  =========  =========  ================
Case       vcm       Lowest v'cm   Decrease   Predicted  ``decision_low``
=========  ========  ============  =========  =========  ================
tt         0.600 V   0.5262 V      73.8 mV    8.54 ns    9.64 ns
ss         0.570 V   0.4999 V      70.1 mV    12.76 ns   14.2 ns
ff         0.630 V   0.5525 V      77.5 mV    6.43 ns    7.2 ns
ff, 85 C   0.630 V   0.5525 V      77.5 mV    2.09 ns    3.2 ns
=========  ========  ============  =========  =========  ================

The comparator sized before this change, at the mid-supply common mode, took
33.4 ns at ss for half an LSB at 0.4999 V in its own noise deck on the
extracted layout, against the 15 ns of its part of the bit window, so it is
now timed at that common mode (``doc/comparator.rst``).

Unit capacitor
--------------

The unit is a square MIM capacitor. The kit's model gives it 2 fF/um^2 over
its drawn sides with 0.15 um added to each, and a mismatch of 0.47 % over the
square root of that area (``sw_mm_cmim``), drawn anew for every instance. The
unit is the largest of four floors:

==========  ==============================================================
Floor       Rule
==========  ==============================================================
matching    the smallest side for which the largest abs(DNL) of every code
            stays within 0.5 LSB (the ``dnl_mismatch`` row) in 16 arrays
            drawn by the Monte Carlo, seed 1, the row's sample count
error       the smallest side for which the rms INL of those arrays stays
            within the 0.15 LSB of ``budget.cdac_error``
kT/C        2kT/C_side at 27 C within the 80 uV of ``budget.kt_c``
rule        1.0 um, the least width of rule capm.1 of the kit
==========  ==============================================================

The Monte Carlo draws one normal figure for each plate of each side of every
array, and a plate of n units varies by the unit sigma over the square root
of n. Tcl's generator repeats for a seed on every platform. Because the draws
stay the same while the side changes, the figures fall steadily as the unit
grows. Its rms error agrees with the closed-form mismatch of
``::aquas::budget::mismatch`` to 2 % on a monotonic array of 200 samples.

In the same sizing run:

==========================  ===========================================
Figure                      Value
==========================  ===========================================
floors                      matching 0.39 um, error 0.29 um, kT/C
                            0.98 um, rule 1.00 um
unit                        1.00 um x 1.00 um drawn, 2.645 fF
array, one side             512 units, 1.354 pF
array, both sides           1024 units, 2.709 pF
largest abs(DNL), 16 arrays 0.231 LSB (0.233 LSB at 0.99 um)
CDAC error                  0.056 LSB rms
kT/C of both sides          78.2 uV rms at 27 C
unit at ss and ff           3.457 fF and 1.981 fF
comparator and switch       8.54 fF on each top plate at most
==========================  ===========================================

The MIM rule sets the unit, so matching and kT/C both sit inside their
allocations. The expected DNL of the ``dnl_mismatch`` row is about half its
limit, and the CDAC error is a third of its allocation. A smaller unit would
need a MIM narrower than the rule allows. The error budget in the sizing
report is printed a second time with the array's own kT/C, CDAC error and
switching power (``doc/budget.rst``).

Switching energy
----------------

The model counts the charge that the reference delivers: when the plates of
one side move together, every plate at vdd afterwards takes C (dVbottom -
dVtop). A conversion ends with the plates returned to their tracking states,
which is paid too. In units of C_u Vref^2 a conversion:

================================  ===========  =========  ========
Array of 10 bit                   Converting   Returning  Total
================================  ===========  =========  ========
monotonic                         254.50       1.00       255.50
split-monotonic on 3 MSBs         171.38       251.69     423.06
split-monotonic on every bit      170.17       255.50     425.67
================================  ===========  =========  ========

For monotonic switching the model gives 255 x 511 / 512 while converting,
which ``tests/cdac.test`` checks against a hand sum. Split-monotonic steps cost
less while converting but leave both halves away from their tracking states,
and returning them costs about as much again. SAR ADC in 22 nm FDSOI, section
2.4.3, states that split-monotonic switching needs about twice the energy of
monotonic switching, from behavioural simulations of another work. The model
gives 1.67 times for every bit split, 17 % below that figure, so the test of
the issue that asks for 10 % is kept as a listed miss. The plan's estimate of
480 C_u Vref^2 for ``sar10``, the monotonic figure with the three MSBs
doubled, is 12 % above the model's 423.

The returning energy depends on when the plates return. The model returns
them with the top plates left floating, as when the logic clears the bit
slices before the switch closes. Returned with the top plates already held at
the input, the ``sar10`` array would take 287 instead of 251.69 C_u Vref^2.
The order is the logic's, and the ``dynamic`` bench measures the power.

Every MIM takes its corner's area density and width bias, so the unit is
2.645 fF at tt, 3.457 fF at ss and 1.981 fF at ff. The array alone then takes
1.61 pJ a conversion at tt (1.2 V), 1.90 pJ at ss (1.14 V) and 1.33 pJ at ff
(1.26 V).

The extracted wiring adds more than the top plates see. The bottom-plate
wires of a side have 450 fF to ``vss`` in all, and they couple to each other
by 156 fF, most of it between a few pairs such as 1h and 1l (29.8 fF) and 4
and 5 (17.1 fF). A wire that rises
charges its own capacitance to ``vss``, and a wire held at vdd is charged
through its coupling when a neighbour falls. The sizer counts both by solving
the whole network of units and wiring for every move (next section):

======  ========  =============  ==========  ===========
Case    Unit      Without        With        With wiring
                  wiring         wiring      at 1 MS/s
======  ========  =============  ==========  ===========
tt      2.645 fF  1.611 pJ       2.802 pJ    2.80 uW
ss      3.457 fF  1.901 pJ       2.976 pJ    2.98 uW
ff      1.981 fF  1.331 pJ       2.642 pJ    2.64 uW
======  ========  =============  ==========  ===========

These are the means over the middle of every code, from ``bin/aquas size
specs/sar10.tcl`` in the work tree of the array wiring change on top of
commit 8b0d632.

The energy of single conversions was checked in ngspice on the extracted
array at tt. Each bottom-plate wire was switched between a 1.2 V reference
and ground through a pair of 50 ohm switches, following the model's moves
for three inputs, with the top plates sampled and then left floating, and a
charge counter on the reference (decks written for the check in a scratch
folder, not committed):

=====  ======  ==========  ============  ============  ============  ============
Input  Code    Network     Conversion    Conversion    Return        Return
                           predicted     measured      predicted     measured
=====  ======  ==========  ============  ============  ============  ============
0.3    647     wired       1.2890 pJ     1.2881 pJ     1.6685 pJ     1.6675 pJ
-0.9   106     wired       0.9867 pJ     0.9862 pJ     1.6685 pJ     1.6675 pJ
0.01   516     wired       1.2840 pJ     1.2832 pJ     1.6685 pJ     1.6675 pJ
0.3    639     bare        0.7853 pJ     0.7844 pJ     0.9586 pJ     0.9576 pJ
-0.9   127     bare        0.5396 pJ     0.5390 pJ     0.9586 pJ     0.9576 pJ
0.01   516     bare        0.8152 pJ     0.8144 pJ     0.9586 pJ     0.9576 pJ
=====  ======  ==========  ============  ============  ============  ============

Every figure lands within 0.11 % of the prediction. The rest is the unit.
The check read the kit's library in ``libs.tech/ngspice``, whose MIM model
has a perimeter term and gives 2.642 fF for the 1 um unit at tt, while the
combined library that the sizer and signoff read gives 2.645 fF, and the
bare array reads exactly that ratio low. ``cdac-energy-3bit-wiring`` in ``tests/cdac.test`` checks the
network's energy against a hand sum for a 3 bit array with wiring, and
``cdac-energy-network-bare`` checks that without wiring it gives the ideal
model's 423.06 C_u Vref^2.

Bottom-plate drivers
--------------------

Each plate is driven by an inverter at L = 0.35 um. The device that makes the
plate's move in a conversion (the nMOS of an ``h`` or monotonic plate, the
pMOS of an ``l`` plate) must take the plate's load to within 2^-11 of the
supply, ln(2^11) time constants, in the 25 ns left of the 45 ns bit window
after the decision and the logic, at ss. The load is the charge that the wire
takes for a move of one volt while every other wire holds and the top plates
float: the plate's capacitor in series with the rest of its side, the
comparator and the switch, plus the wire's own capacitance to ``vss`` and to
the other wires. At ss the kit's MIM runs high (2.23 fF/um^2 on sides
0.245 um wider), so the loads are taken with the 3.457 fF unit of that
corner and not the nominal 2.645 fF. The drivers of both sides are alike and
sized on the heavier side's load.

The sizer integrates (C + Cdd) dV / (I - Ileak) over the plate's swing. I is
the driving device's current at full gate drive, Cdd the drain capacitance of
both devices of the inverter and Ileak the current of the other device, which
is off. All three come from the gm/ID tables at each device's own finger
width. Below the tables' first VDS of 25 mV the driving device is a resistor,
and the plate settles on the small offset that the leakage leaves across it.
The kit's models are binned in width, so a narrow device cannot be read from a
wide table. With the 2 um tables the model gave 19.6 ns for a 0.42 um nMOS that
took 24.8 ns in ngspice. The driving device gets the least width on the
0.01 um grid, from the kit's 0.42 um, whose settling fits the window. The
other device returns the plate while the input is tracked and is drawn at the
least width.

``tests/cdac_driver.test`` builds each plate's inverter at the sizer's widths,
with the drain areas of the tables, on an ideal capacitor of the plate's load
and runs it in ngspice at ss (1.14 V, 85 C). The widths are those of
``::aquas::cdac::drivers`` on the loads that the sizer finds for the committed
array with its wiring, comparator and switch. The figures below are from its
deck and model, in the work tree of the array wiring change on top of commit
8b0d632. The load without wiring is the plate's series load alone, on which
the drivers were sized before.

=======  =========  =========  ========  ========  ==========  ==========
Plate    Load       Without    nMOS      pMOS      Model       ngspice
                    wiring
=======  =========  =========  ========  ========  ==========  ==========
``1h``   499.8 fF   332.4 fF   0.73 um   0.42 um   24.95 ns    24.45 ns
``1l``   500.0 fF   332.4 fF   0.42 um   1.77 um   24.87 ns    24.50 ns
``2h``   280.8 fF   193.7 fF   0.46 um   0.42 um   24.75 ns    24.28 ns
``2l``   280.4 fF   193.7 fF   0.42 um   1.02 um   24.81 ns    24.52 ns
``3h``   162.7 fF   103.7 fF   0.42 um   0.42 um   16.24 ns    15.94 ns
``3l``   162.3 fF   103.7 fF   0.42 um   0.60 um   24.68 ns    24.30 ns
``4``    178.4 fF   103.7 fF   0.42 um   0.42 um   17.80 ns    17.47 ns
``5``    109.6 fF   53.6 fF    0.42 um   0.42 um   10.97 ns    10.77 ns
``6``    70.9 fF    27.2 fF    0.42 um   0.42 um   7.12 ns     7.01 ns
``7``    46.2 fF    13.7 fF    0.42 um   0.42 um   4.67 ns     4.61 ns
``8``    23.9 fF    6.9 fF     0.42 um   0.42 um   2.46 ns     2.45 ns
``9``    19.9 fF    3.4 fF     0.42 um   0.42 um   2.06 ns     2.06 ns
=======  =========  =========  ========  ========  ==========  ==========

The wiring adds half again to the largest loads and more than the plate
itself to the smallest ones, whose wires run as far as the others. Every
driver settles inside its 25 ns in ngspice, and the model reads 0 % to 2 %
long. Most of that is the tables' VDS grid: the current is interpolated
linearly between 0.2 V and 0.4 V, and a DC sweep of a 0.52 um nMOS at ss gave
5 % more current at 0.3 V than the interpolation. The drain capacitance of
both devices adds 0.1 ns to 0.2 ns and the leakage of the other device under
0.1 ns. The test compares the model with ngspice within 10 % for plates 1h and
1l and every plate whose driving device is wider than the least width, and
holds every driver inside its window. The drivers get their own cell and bench
with ``aquas:cell:dac_drivers``.

Layout
------

``layout/cdac.tcl`` draws both arrays in Magic from the sizes file. Every unit
is an instance of one unit cell, a 1.0 x 1.0 um ``cap_mim_m3_1`` with its
metal3 bottom plate and its top contact, so the extraction finds 1024 units
and 200 dummies as separate devices. Another net's metal3 must stay 1.34 um
off a capacitor (capm.11), which sets the pitch at 2.54 x 2.79 um. Side p is
16 columns of 32 units with a ring of dummies, and side n is its mirror image
on the right. The cell is 96.76 x 104.77 um (10176 um2).

The placement is common-centroid. The plates of 2 to 32 units share the two
middle columns, the smallest in the middle rows, and each keeps its centroid
on the centre of the array. Only plate 8 and plate 9 sit half a column off it,
because plate 8 has both units in the left middle column and plate 9 its one
unit in the right one. Plates 3h and 3l cross in the next pair of columns,
then 2h, 2l and the halves of 1h and 1l alternate outwards, a column pair at
a time. A side with a unit missing, as the ``short_bit`` fault makes it,
draws a dummy in its place.

The top plates run in metal4. Columns pair up on one strap in the gap between
them, so every unit has exactly one strap beside it and the other column of
the pair is its mirror image. The straps join a metal4 frame outside the
dummy ring. The dummies have both plates on ``vss``, so the frame sees no
bottom plate of its own side and the edge units see the same neighbours as
the inner ones. Each bottom plate drops through via2 and via1 to a metal1
track of its plate under its column, at most five tracks a column, and the
tracks run down to one metal2 bus a plate in the channel under the array. A
metal2 strip on ``vss`` covers the tracks of each column, so no track sees a
strap or contact through the gaps between plates.

=========================  ======  ==========================================
Port                       Layer   Place
=========================  ======  ==========================================
``topp``, ``topn``           met4    outer frame bar of each side
``botp_*``, ``botn_*``       met2    bus ends at the outer edge of each side
``vss``                      met2    centre strip, over the substrate tap
=========================  ======  ==========================================

Wiring of the array
-------------------

``make`` extracts the built array with ``signoff extract`` (parasitics "c")
and ``bin/aquas wiring`` writes every capacitor of the extraction between two
different nets into ``build/wiring/cdac_wiring.tcl``: for each top plate and
each bottom-plate wire, its capacitance to ``vss`` and to every other net.
``make wiring`` copies it to ``sizes/cdac_wiring.tcl``, and the ``rebuilt``
check of ``signoff run`` holds the committed table equal to the one just
extracted, so a layout change without a new table fails CI. The sizer refuses
a table with a plate missing, a value that is not a number of farads at or
above zero, a net that is not a port, or a pair whose two directions differ.

Each top plate carries 1354 fF of units and 188.7 fF of wiring at the nominal
unit:

=============================  ========  ========================================
Coupling of ``topp``           Value     What it does
=============================  ========  ========================================
own bottom-plate wires         111.2 fF  moves with its plate, adds to its weight
``vss``                        73.9 fF   attenuates every step
``topn``                       3.5 fF    attenuates, and moves the other side
other side's wires             0.05 fF   moves the other top plate
=============================  ========  ========================================

The coupling to a plate's own wire is 0.215 to 0.221 fF a unit for the plates
of 16 units and more, and 0.229 to 0.264 fF a unit for plates 7, 8 and 9.
The sizer builds the whole network from the units at the corner's MIM, the
wiring table, and the comparator's input and the switch's drain on each top
plate (next section). A move of one wire by one
volt, with every other wire held and both top plates floating, gives both
top-plate steps from the charge of the two top plates. The steps of every
decision, the DNL through the decision tree, the gain, the energy and the
drivers' loads all come from it. The gain is each side's own steps over vdd
against the 511 of 512 units that move, as the bench reads it.

The converter's range is the gain times vdd each way. The project row
``cdac_gain`` holds it at every corner above ``signal.least_gain`` of
``specs/sar10.tcl``, 0.9215: the 0.9 test sine, the comparator's offset
(three sigma of the input pair's threshold mismatch by the kit's vth0 slope,
21.6 mV, and the 0.8 mV of the extracted comparator) and four sigma of the
0.5 mV noise row, at the lowest supply of 1.14 V. The sizer refuses an array
whose predicted gain falls below it at any case, and names the load that
takes the most of the range (the top plate's wiring to ``vss`` and the other
side, the comparator's input or the switch's drain).

Weights bench
-------------

``cdac_weights`` (``xschem/cdac_weights.sch``) has the extracted comparator
(in reset, ``clk`` low) and both extracted bootstrapped switches (in hold,
input at half the supply) on the top plates, as the converter has them. Bench
switches hold both top plates at half the supply before every slot and let
them float, and the 24 bottom plates step from 0 to the supply one a slot.
Each step is read from half the supply, as in a conversion. The post script
``benches/cdac_weights.tcl`` reads each step of both top plates, builds the
step of every decision and outcome from the scheme table of the sizes file,
and finds every code transition through the decision tree with the sizer's
``ranges`` and ``linearity``. It prints the largest DNL and INL magnitudes and
the gain.

Predicted (``bin/aquas size specs/sar10.tcl``) and measured (``signoff sim
signoff/sar10.toml cdac_weights --corner C``), both in the work tree of the
array wiring change on top of commit 8b0d632:

======  ==========  ==========  =========  =========  =========  ==========
Corner  Gain        Gain        DNL        DNL        INL        Worst own
        predicted   measured    predicted  measured   measured   step
======  ==========  ==========  =========  =========  =========  ==========
tt      0.9448      0.9447      0.099      0.119      0.193      0.027 unit
ss      0.9564      0.9563      0.077      0.091      0.149      0.014 unit
ff      0.9295      0.9292      0.129      0.167      0.256      0.054 unit
======  ==========  ==========  =========  =========  =========  ==========

Step of ``topp`` for each plate of side p, in mV:

=======  =========  =========  =========  =========  =========  =========
Plate    tt         tt         ss         ss         ff         ff
         predicted  measured   predicted  measured   predicted  measured
=======  =========  =========  =========  =========  =========  =========
``1h``   283.411    283.352    272.541    272.511    292.751    292.627
``1l``   283.420    283.363    272.548    272.519    292.763    292.643
``2h``   141.724    141.704    136.285    136.276    146.400    146.355
``2l``   141.709    141.689    136.273    136.264    146.380    146.335
``3h``   70.960     70.951     68.216     68.212     73.332     73.312
``3l``   70.805     70.796     68.099     68.096     73.123     73.103
``4``    70.795     70.787     68.092     68.089     73.111     73.090
``5``    35.416     35.412     34.060     34.058     36.580     36.570
``6``    17.719     17.717     17.038     17.037     18.305     18.300
``7``    8.937      8.936      8.577      8.576      9.256      9.254
``8``    4.501      4.501      4.313      4.313      4.672      4.671
``9``    2.224      2.223      2.136      2.136      2.300      2.299
=======  =========  =========  =========  =========  =========  =========

A unit step is vdd times the gain over 512, 2.21 mV at tt. Every own step
lands within 0.06 unit of the prediction, every step onto the other top
plate within 0.015 unit, the gain within 0.0003 and the DNL within 0.04 LSB,
so the model's weights, with each plate's own coupling, hold the codes. The
tests in ``tests/cdac_weights.test`` hold every step within 0.1 unit, the
gain within 0.01 and the DNL within 0.1 LSB at tt, ss and ff. The array alone
(the bench before the comparator and switches were attached,
``sar10_extracted_tt.run``) agrees within 0.001 unit on every step.

The comparator's load is taken in reset, as the bench and the converter hold
it while the array settles. Its tail device is off and its mid nodes sit at
vdd, so the tail floats up until the pair's current from vdd equals the tail
device's leakage, 0.557 V at tt in the tables. ngspice's operating point of
the extracted comparator puts the tail at 0.503, 0.512 and 0.436 V at tt, ss
and ff, against 0.557, 0.558 and 0.594 V from the tables, and
``cdac-reset-tail-ngspice`` in ``tests/cdac.test`` holds the two within
0.2 V. We have not traced the difference. With ngspice's voltage the loads
move by at most 0.11 fF and the gain by 0.00013. The pair then sits well
below threshold, and its gate capacitance is 3.3 fF a side instead of the 6.9 fF
that a pair with its source on ``vss`` would have at the common mode. Each
gate's channel to the bulk and drain goes to ground, and its source
capacitance reaches the floating tail, which also holds its wiring, the tail
device's drain and the pair's source junctions. That star is resolved into a
load to ground on each input and 0.11 fF between them. The comparator's
extracted wiring on its inputs adds 3.2 fF a side, of which 0.85 fF runs from
one input to the other (``sizes/comparator_wiring.tcl``). In all the
comparator gives 5.4 fF to ground on each top plate and 0.96 fF between
them. The bench's cross steps read 0.94 fF more coupling between the top
plates than the array alone, against the 0.96 fF predicted. The first model,
with the pair at the common mode and no wiring, read 3.6 fF too much device
and 3.2 fF too little wiring. Its gain agreed as well, but its cross steps
missed by up to 0.116 unit at ff.

The MSB steps read a little low at ff, by up to 0.054 unit, because the
pair's gate capacitance grows as the top plate rises above the tail, and the
bench steps only upwards. The switch's own wiring on its output, 0.64 fF (mostly 0.46 fF to
its input), is not in the model, which is about 0.05 % of the gain.

The worst code is 511 at every corner, where the 128 unit plates read
0.005 unit light against the small ones. In the 16 mismatch samples the
largest DNL runs from 0.109 to 0.261 LSB at tt, 0.087 to 0.224 at ss and
0.142 to 0.318 at ff. Both rows hold with a wide margin.

The fault ``short_bit`` (``tests/faults/short_bit.patch``) gives plate 2h of
side n 63 units in the sizes. Netlist and layout are both built from them and
pass LVS, and the bench reads a DNL of 0.99 to 1.0 LSB, so ``spec:dnl`` fails.

Known weaknesses
----------------

- The 1024 MIM instances are one instance a unit, as the kit's mismatch model
  needs. Each is a linear capacitor in ngspice, but they add to every
  transient of the converter.
- The comparator's load is taken at the tail voltage that a long reset
  reaches. In a conversion the tail starts each reset from ``vss``, so the
  load then differs, and the rise of the load as the top plate rises is not
  modelled (``Weights bench``). The ``conversion`` bench will show it.
- The switch's wiring on its output node is not in the model.
- The sampling switch is still sized on the 1.354 pF of units. The top
  plate's wiring to ``vss`` and the other side, 77.5 fF, is not in its load.
- The switching energy disagrees with the figure of SAR ADC in 22 nm FDSOI,
  section 2.4.3, as described above.
