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
unit. The layout and the ``cdac_weights`` bench are not built yet
(``aquas:cell:cdac`` and ``sar10:spec:dnl*`` in ``signoff/pending``).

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
top-plate parasitics        10.8 fF a side, 0.992 of full scale left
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

With the 2.645 fF unit this is 1.61 pJ a conversion at tt (1.2 V), 1.45 pJ at
ss and 1.78 pJ at ff (1.26 V), so 1.6 uW and 1.8 uW at 1 MS/s at tt and ff.

Bottom-plate drivers
--------------------

Each plate is driven by an inverter at L = 0.35 um. The device that makes the
plate's move in a conversion (the nMOS of an ``h`` or monotonic plate, the
pMOS of an ``l`` plate) must take the plate's capacitor, in series with the
rest of its side and the top-plate parasitics, to within 2^-11 of the supply,
ln(2^11) time constants, in the 25 ns left of the 45 ns bit window after the
decision and the logic, at ss. At ss the kit's MIM runs high (2.23 fF/um^2 on
sides 0.245 um wider), so the loads are taken with the 3.457 fF unit of that
corner and not the nominal 2.645 fF.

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
``::aquas::cdac::drivers`` for the committed array, comparator and switch. The
figures below are from its deck and model, run alone in the work tree on top
of commit bfada55:

=======  ========  ========  ========  ==========  ==========
Plate    Load      nMOS      pMOS      Model       ngspice
=======  ========  ========  ========  ==========  ==========
``1h``   332.5 fF  0.52 um   0.42 um   24.98 ns    24.51 ns
``1l``   332.5 fF  0.42 um   1.20 um   24.79 ns    24.45 ns
``2h``   193.7 fF  0.42 um   0.42 um   19.32 ns    18.96 ns
``2l``   193.7 fF  0.42 um   0.71 um   24.79 ns    24.40 ns
``3h``   103.7 fF  0.42 um   0.42 um   10.39 ns    10.20 ns
``3l``   103.7 fF  0.42 um   0.42 um   24.52 ns    24.17 ns
``4``    103.7 fF  0.42 um   0.42 um   10.39 ns    10.20 ns
``5``    53.6 fF   0.42 um   0.42 um   5.41 ns     5.33 ns
``6``    27.2 fF   0.42 um   0.42 um   2.79 ns     2.77 ns
``7``    13.7 fF   0.42 um   0.42 um   1.45 ns     1.46 ns
``8``    6.9 fF    0.42 um   0.42 um   0.77 ns     0.80 ns
``9``    3.4 fF    0.42 um   0.42 um   0.43 ns     0.46 ns
=======  ========  ========  ========  ==========  ==========

Every driver settles inside its 25 ns. The test compares the model with
ngspice within 10 % for plates 1h, 1l and 2l, and the model reads 1.4 % to
1.9 % long on them. Most of that is the tables' VDS grid. The current is
interpolated linearly between 0.2 V and 0.4 V, and a DC sweep of the 0.52 um
nMOS at ss gives 5 % more current at 0.3 V than the interpolation. With the
swept current in place of the tables' the model of ``1h`` without the two
added terms falls from 24.83 ns to 24.54 ns. Of those terms, the drain
capacitance (1.3 fF on ``1h`` and 2.9 fF on ``1l`` at the end of the swing)
adds 0.08 ns to 0.19 ns, and the leakage of the 0.42 um pMOS against the
nMOS of ``1h`` adds 0.07 ns. The smallest plates read a little short in the
model, by up to 0.03 ns (7 % on plate 9). We have not traced that, and those
plates settle within 2 ns.

The drivers of the committed sizes file (0.42 um nMOS on ``1h``, 0.89 um and
0.52 um pMOS on ``1l`` and ``2l``) were sized on the 2 um tables and the
nominal unit. In a deck of the same form at the ss loads they take 32.5 ns,
33.2 ns and 34.3 ns, so the sizes file must be written again by ``bin/aquas
size``. The drivers get their own cell and bench with
``aquas:cell:dac_drivers``.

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

Wiring of the top plate
-----------------------

From the extracted netlist of ``signoff run signoff/sar10.toml`` (work tree of
commit fe865f5, parasitics "c"), each top plate carries 1354 fF of units and
188.7 fF of wiring. Of that, 73.9 fF goes to ``vss``, 3.5 fF to the other top
plate and 111.2 fF to its own bottom plates, about 0.217 fF a unit. The
coupling a unit lies between 0.215 and 0.221 fF for the plates of 16 units
and more, and is larger for the smallest plates (plate 7 0.243, plate 8 0.264
and plate 9 0.229 fF a unit). We have not traced which shapes make the
difference.

Weights bench
-------------

``cdac_weights`` (``xschem/cdac_weights.sch``) holds both top plates at half
the supply with a bench switch, lets them float, and steps the 24 bottom
plates from 0 to the supply one at a time. The post script
``benches/cdac_weights.tcl`` reads each step of both top plates, builds the
step of every decision and outcome from the scheme table of the sizes file,
and finds every code transition through the decision tree with the sizer's
``ranges`` and ``linearity``. It prints the largest DNL and INL magnitudes and
the gain, the sum of the steps over the ideal share of the stepped units.

Measured in ``signoff run signoff/sar10.toml`` (work tree of commit fe865f5):

======  =========  =========  =======
Corner  DNL (LSB)  INL (LSB)  Gain
======  =========  =========  =======
tt      0.098      0.184      0.9499
ss      0.076      0.143      0.9605
ff      0.127      0.240      0.9358
======  =========  =========  =======

The worst code is 64 at every corner, where plate 3h reads 0.07 units more
than 3l and plate 4. In the 16 mismatch samples at tt the largest DNL runs from
0.097 to 0.237 LSB (mean 0.163). Both rows hold with a wide margin.

The steps at tt agree within 0.01 % with the units and the hand sum of the
extracted capacitance on the top plate (``tests/cdac_weights.test``). Against
the sizer's weights, n C_u over the units and the top-plate parasitic, they
read 8.1 % to 10.0 % high, because the sizer does not count the unit's own
coupling of about 0.217 fF. That comparison is the listed miss
``cdac-weights-expected-tt``. The gain of 0.95 at tt, against the sizer's
range check with 10.8 fF of parasitic, comes from the 77 fF of the top plate
to ``vss`` and the other side, and the comparator and switches add more in
the converter.

The fault ``short_bit`` (``tests/faults/short_bit.patch``) gives plate 2h of
side n 63 units in the sizes. Netlist and layout are both built from them and
pass LVS, and the bench reads a DNL of 0.99 to 1.0 LSB, so ``spec:dnl`` fails.

Known weaknesses
----------------

- The 1024 MIM instances are one instance a unit, as the kit's mismatch model
  needs. Each is a linear capacitor in ngspice, but they add to every
  transient of the converter.
- The bottom-plate wiring and the MIM's bottom plate to substrate are not in
  the drivers' loads yet. The extracted array gives them now.
- The sizer's top-plate parasitic of 10.8 fF and its unit leave out the
  188.7 fF of extracted wiring on each top plate.
- The switching energy disagrees with the figure of SAR ADC in 22 nm FDSOI,
  section 2.4.3, as described above.
