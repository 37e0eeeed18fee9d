Comparator
==========

The comparator of ``sar10`` is a StrongARM latch with an nMOS input pair,
nMOS gate capacitors as added loads on the two integrating nodes, and an
inverter on each latch output. It draws current only while it evaluates, so the
converter needs no bias anywhere. Its netlist ``cells/comparator.spice`` and its
layout are both written from ``sizes/sar10.tcl``.

Ports
-----

=========  =========  ==========================================================
Port       Direction  Description
=========  =========  ==========================================================
``clk``    in         low resets, high evaluates
``inp``    in         positive input, common mode near vdd/2
``inn``    in         negative input
``outp``   out        rises when ``inp`` is above ``inn`` at the decision
``outn``   out        rises when ``inn`` is above ``inp``
``vdd``    supply     1.2 V nominal, also every pMOS bulk
``vss``    supply     ground, also every nMOS bulk and the substrate
=========  =========  ==========================================================

Both outputs are low during reset, and exactly one of them rises in each
evaluation, so the SAR logic detects a decision when ``outp`` and ``outn`` go
apart.

Operation
---------

While ``clk`` is low, four pMOS precharge the mid nodes (``mid_p``, ``mid_n``,
the drains of the input pair) and the latch nodes (``lat_p``, ``lat_n``) to vdd.
When ``clk`` rises the tail turns on and the input pair discharges the mid
nodes at a rate set by its inputs. Once a mid node has fallen by one threshold
the latch nMOS above it conduct, the latch nodes follow, and the cross-coupled
pair regenerates. With ``inp`` above ``inn`` the ``mid_p`` side falls faster,
``lat_p`` is pulled low and ``outp`` rises.


The load gate capacitors sit on the mid nodes because the integration there
sets the noise. Their drain, source and bulk are tied to ``vss``. The gate
stays inverted over the whole swing of the mid node (vdd down to about
vdd - 0.7 V), so the capacitance is close to its oxide value.

Devices
-------

``bin/aquas size specs/sar10.tcl`` writes these sizes into
``sizes/sar10.tcl``, and the netlist and the layout are built from that file.

=============  =============  ======  ======  =====  =================================
Position       Device         W (um)  L (um)  Count  Nets (per side)
=============  =============  ======  ======  =====  =================================
tail           nfet_01v8_lvt  0.42    0.35    1      tail, clk, vss
input          nfet_01v8_lvt  0.61    0.35    2      mid_p, inp, tail
latch_n        nfet_01v8_lvt  0.42    0.35    1      lat_p, lat_n, mid_p
latch_p        pfet_01v8_lvt  0.42    0.35    1      lat_p, lat_n, vdd
reset          pfet_01v8_lvt  0.42    0.35    1      lat_p, clk, vdd
precharge      pfet_01v8_lvt  0.42    0.35    1      mid_p, clk, vdd
inverter       n and p LVT    0.5/1   0.35    1      outp, lat_p
load           nfet_01v8_lvt  1.11    0.5     1      gate on mid_p, rest on vss
=============  =============  ======  ======  =====  =================================

Count is per side for the paired positions. Every device is its own instance.
The inverters have the one size of the logic cells, from the specification.

Sizing
------

The comparator is sized for the 0.45 mV allocation of the error budget
(``doc/budget.rst``) at the noisier of ss and of ff at 1.26 V and 85 C, and
for a decision on half an LSB within the 15 ns that ``specs/sar10.tcl`` gives
it in each bit. Every device figure comes from the gm/ID tables
(``doc/gmid.rst``), and the wiring of the mid and latch nodes from
``sizes/comparator_wiring.tcl``, which ``make wiring`` renews from the
extracted layout.

At the start of evaluation the tail is in triode with its gate at vdd, and the
tail node settles where the tail carries the current of both halves of the
pair. At that point the tables give the pair's current, gm/ID, gamma and drain
capacitance, with the pair's source at the tail node (VSB). The integrating
node is the pair's drains, the sources of the latch nMOS, the drains of the
precharge pMOS, the load and the wiring, where the capacitor between
``mid_p`` and ``mid_n`` counts twice because the two move in opposite senses.

Evaluation has two falling phases before regeneration:

#. The mid node falls until the latch nMOS above it carries the current of
   its half. We take that drop as Vth, found in the tables with the latch
   nMOS's gate at vdd, its source on the falling node and its bulk at vss. It
   is 0.69 V at ss, higher than a threshold, because the current is the whole
   side's.
#. Mid and latch nodes then fall together until the latch pMOS conducts, at
   a drop Vtp where it carries 0.1 uA times W/L. The input still integrates
   onto the latch nodes, while the nMOS pair already regenerates with
   tau = C_latch / gm_n, so charge that arrives later counts less.

The noise of the pair over an integration window T is
``sigma^2 = 4kT gamma / (gm T)``. With T = C Vth / I it becomes the usual
``4kT gamma / ((gm/ID) C Vth)``. The sizer adds the second phase with the
weight ``exp(-t / tau)`` and takes T as (integral of the weight)^2 / (integral
of its square), which lowers the prediction by 6 % to 7 % for this
comparator and by 3 % to 4 % for the hand-sized one. The decision time is
the two phases and a regeneration from ``(gm/ID) (Vth + Vtp)`` times the input
to half the supply, with ``C_latch / (gm_n + gm_p)``.

The sizer then searches the tail width over the width of one side of the pair,
from 0.25 to 2. For each ratio it finds the narrowest pair that decides half
an LSB at ss in 13.5 ns, nine tenths of the 15 ns, because the decision time
read within 8 % of the bench on the hand-sized and the first sized comparator.
The node is whatever the noisier case needs for 0.45 mV. Of the candidates the
one with the least energy a decision, ``2 (C_mid + C_latch) vdd^2`` at tt,
wins. A small tail wins, because it leaves the pair at a higher gm/ID and so
needs the least node. The latch, reset and precharge devices stay at the least
width: with them regeneration takes 1.3 ns of the 13.4 ns at ss, and restoring a
node to 2^-11 of the supply in the 10 ns reset needs about 0.1 um. The added
capacitance goes into one load device a side. Split in two, each device would
sit at the least width, where its capacitance follows the width limit and not
the equation.

``make sized`` writes the sizes and the sizing report to ``build/sizes/``, and
``make resize`` copies the sizes over ``sizes/sar10.tcl``. The sizer runs in
about 4 CPU-s. A new layout changes the wiring, and the wiring changes the
sizes, so after a change of the layout generator we run ``make resize views
layouts wiring`` until the sizes stay the same. With the present generator
that took two rounds.

Predicted and measured
----------------------

The prediction is the sizing report of ``make sized``, and the bench figures
are from ``signoff run signoff/sar10.toml`` on the extracted layout, both in the
work tree of the change that added the sizer, on top of commit 755e24c. The
bench measures the decision time at 1 mV, slightly below half an LSB
(1.11 mV at ss). It does not report a decision time for ff at 85 C.

=========  =======  ========  =====  =========  ========  =========  ========
Case       Node fF  Added fF  Share  Predicted  Bench     Predicted  Bench
                                     noise mV   noise mV  decision   decision
                                                          ns         ns
=========  =======  ========  =====  =========  ========  =========  ========
tt         13.86    4.43      32 %   0.347      0.306     8.35       8.4
ss         13.91    4.35      31 %   0.396      0.348     13.35      14.2
ff         13.80    4.50      33 %   0.282      0.253     5.49       5.2
ff, 85 C   13.88    4.45      32 %   0.450      0.393     3.27
=========  =======  ========  =====  =========  ========  =========  ========

The noise prediction reads 12 % to 15 % above the bench at every corner, so the
design sits at 0.39 mV at its noisiest case, about 13 % inside its allocation.
The clean-clone run of ``.ci/run`` at commit 9e3609e read 0.304, 0.343, 0.255
and 0.390 mV, and two more runs at ss read 0.352 and 0.354 mV, so at ss the
prediction lies 12 % to 16 % above single runs.
The prediction of the hand-sized comparator read 4 % to 10 % above its bench
with the same model. We have not traced the rest of the difference.
``tests/sizer.test`` holds the prediction at ss within 15 % of the bench figure
of the run in the table (0.348 mV), a bar that the CI run at 9e3609e would
miss by half a percent. It also compares the node, gm/ID, current and Vth from
the tables with a simulation of the whole cell at the start of evaluation. The decision time reads within 6 %
of the bench. Note that the tables are swept at a width of 2 um, and the
0.61 um input devices carry 13 % less current in that simulation (1.24 uA
against 1.43 uA a side at ss). The noise formula hardly depends on the
current, but the decision time does, so part of its agreement is two errors
that cancel.

``make noise`` still writes ``build/noise/report.txt``. It simulates the
start of evaluation of the sized cell and applies the plain formula, without
the latch phase, so it reads 23 % to 28 % above the bench. It counts only the
intrinsic gate capacitance of the loads, 3.8 fF against 4.4 fF from the tables.

Compared with the hand-sized comparator, the node fell from 46 fF to 14 fF and
the energy a decision from 176 fJ to 73 fJ, and the noise rose from
0.205 to 0.348 mV at ss, within its allocation. The layout shrank from
370.6 um2 to 299.1 um2. The sizer predicts no layout area, only the gate
area of the devices, 4.3 um2. Most of the cell is taps, wells and the wiring
channels of ``layout/comparator.tcl``.

Mid-node wiring
---------------

Most of the node is now wiring, so the layout keeps the mid-node routing short.
The precharge row moved next to the latch nMOS row, which shortened the mid
spines by a row (``doc/layout.rst``).

==============================  ===========  ===========  ===========
Extracted wiring (fF)           ``mid_p``    ``mid_n``    between them
==============================  ===========  ===========  ===========
hand-sized, commit 755e24c      10.19        10.18        1.22
sized, old row order            8.21         8.08         1.18
sized, committed layout         7.00         6.91         1.18
==============================  ===========  ===========  ===========

The largest parts of ``mid_p`` in the committed layout are 2.2 fF to vss,
1.2 fF to ``lat_p``, 1.2 fF to ``mid_n``, 0.95 fF to ``clk`` and 0.8 fF to
``tail``. The input pair is a common centroid (``A B T B A``), so the tracks
of ``mid_p`` and ``mid_n`` overlap in the channel below it and run side by
side, which is where most of the capacitor between them sits. The core of the
node (devices and wiring) is 9.4 fF, of which 8.2 fF is wiring.

Proof fault
-----------

The fault ``half_load_caps`` halves the added capacitance in the sizer's
load-capacitor equation, so the load devices shrink from 1.11 um to 0.55 um
while every other size stays. It was run in a copy of the work tree with the
patch applied and ``make resize views layouts benches``, by ``signoff sim
signoff/sar10.toml comparator_noise --corner C`` for tt, ss and ff, each of
which also runs its case at 85 C.

=========  ===========  ===========  ==========  ==========
Case       Design,      Halved,      Halved,     Limit
           bench mV     predicted    bench mV    mV
=========  ===========  ===========  ==========  ==========
tt         0.306        0.374        0.322       0.5
ss         0.348        0.426        0.367       0.5
ff         0.253        0.305        0.270       0.5
ff, 85 C   0.393        0.485        0.417       0.5
=========  ===========  ===========  ==========  ==========

Halving the loads raises the noise by 5 % to 7 %, and the fault is not caught
at any corner. The core of 9.4 fF is 68 % of the node, so half the loads take
the node only from 13.9 fF to 11.7 fF. To fail 0.5 mV at ss from 0.35 mV the
node would have to shrink by a factor of 2.1, which halving can never do, and
even at ff and 85 C the added capacitors would have to be 76 % of the node. The
comparator is sized to its allocation, so it is not made noisier for the fault
to be caught. The fault stays planted only at a release, and its pending row
keeps these figures.

Layout
------

The layout generator is described in ``doc/layout.rst``. The input pair is
placed in alternating pairs around the tail, so that two devices per side form
a common centroid, and every row is mirrored about the centre line.
