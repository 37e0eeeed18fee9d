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
``inp``    in         positive input, common mode vdd/2 to 0.877 vdd/2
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
tail           nfet_01v8_lvt  1.15    0.35    1      tail, clk, vss
input          nfet_01v8_lvt  1.64    0.35    2      mid_p, inp, tail
latch_n        nfet_01v8_lvt  0.42    0.35    1      lat_p, lat_n, mid_p
latch_p        pfet_01v8_lvt  0.42    0.35    1      lat_p, lat_n, vdd
reset          pfet_01v8_lvt  0.42    0.35    1      lat_p, clk, vdd
precharge      pfet_01v8_lvt  0.42    0.35    1      mid_p, clk, vdd
inverter       n and p LVT    0.5/1   0.35    1      outp, lat_p
load           nfet_01v8_lvt  0.42    0.5     1      gate on mid_p, rest on vss
=============  =============  ======  ======  =====  =================================

Count is per side for the paired positions. Every device is its own instance.
The inverters have the one size of the logic cells, from the specification.

Sizing
------

The comparator is sized for the 0.45 mV allocation of the error budget
(``doc/budget.rst``) at the noisier of ss and of ff at 1.26 V and 85 C, and
for a decision on half an LSB within the 15 ns that ``specs/sar10.tcl`` gives
it in each bit, at ss and at the lowest input common mode of a conversion.
Every device figure comes from the gm/ID tables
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
   is 0.75 V at ss and mid supply, higher than a threshold, because the
   current is the whole side's.
#. Mid and latch nodes then fall together until the latch pMOS conducts, at
   a drop Vtp where it carries 0.1 uA times W/L. The input still integrates
   onto the latch nodes, while the nMOS pair already regenerates with
   tau = C_latch / gm_n, so charge that arrives later counts less.

The noise of the pair over an integration window T is
``sigma^2 = 4kT gamma / (gm T)``. With T = C Vth / I it becomes the usual
``4kT gamma / ((gm/ID) C Vth)``. The sizer adds the second phase with the
weight ``exp(-t / tau)`` and takes T as (integral of the weight)^2 / (integral
of its square), which lowers the prediction by 8 % to 9 % for this
comparator and by 3 % to 4 % for the hand-sized one. The decision time is
the two phases and a regeneration from ``(gm/ID) (Vth + Vtp)`` times the input
to half the supply, with ``C_latch / (gm_n + gm_p)``.

The array switches split-monotonic on its three MSBs (``cdac.split`` in
``specs/sar10.tcl``), which holds the common mode, and monotonic below them,
where each step lowers one side only. After the steps of bits 4 to 9 the input
common mode is ``vcm (1 - sum of 2^-i for i = 4 to 9)``, 0.877 of vdd/2, so
the last decision is made at 0.4999 V at ss instead of 0.57 V. There the pair
carries far less current, and the predicted decision at ss takes 12.76 ns
against 4.78 ns at mid supply, so the window binds at that common mode. The sizer
times every candidate at ss and the lowest common mode, and it reports the
decision there at every case.

The sizer then searches the tail width over the width of one side of the pair,
from 0.25 to 2. For each ratio it finds the narrowest pair that decides half
an LSB at ss and the lowest common mode in 12.75 ns, 0.85 of the 15 ns,
because the decision time read within 8 % of the bench at mid supply and 11 %
below it at the lowest common mode. The node is whatever the noisier case needs for
0.45 mV. Of the candidates the one with the least energy a decision,
``2 (C_mid + C_latch) vdd^2`` at tt, wins. Every ratio needs a pair of 2.93 to
3.08 um a side, and up to a ratio of 0.7 the noise asks for less added
capacitance than the least load device gives, so those candidates carry the
same load and lie within 0.3 fJ of each other. A tail of 0.7 of the pair wins
at 69.6 fJ. The latch, reset and precharge devices stay at the least width:
with them regeneration takes 0.66 ns of the 4.78 ns at ss and mid supply, and restoring a node to 2^-11 of the supply in the 10 ns reset
needs about 0.1 um. The added capacitance goes into one load device a side.
Split in two, each device would sit at the least width, where its capacitance
follows the width limit and not the equation. Here even one device sits at
the least width, 0.42 um at a length of 0.5 um, which gives 1.70 fF at ff and
85 C against what the noise needs, so the predicted noise there is 0.449 mV.

``make sized`` writes the sizes and the sizing report to ``build/sizes/``, and
``make resize`` copies the sizes over ``sizes/sar10.tcl``. The sizer runs in
about 4 CPU-s. A new layout changes the wiring, and the wiring changes the
sizes, so after a change of the layout generator we run ``make resize views
layouts wiring`` until the sizes stay the same. With the present generator
that took two rounds. The sizes timed at the lowest common mode also took two
rounds: the first extraction moved the tail from 1.0 to 1.41 um and each input
device from 1.43 to 1.41 um, and the second left the sizes unchanged. With
the guard at 0.85 the first extraction moved the tail from 1.49 to 2.05 um
and each input device from 1.49 to 1.47 um, and the second again left the
sizes unchanged.

Predicted and measured
----------------------

The prediction is the sizing report of ``make sized``. The bench figures are
from three runs of ``signoff sim signoff/sar10.toml comparator_noise -j 4``,
which runs tt, ss, ff and ff at 85 C, on the extracted layout, in the work
tree of the change that sized the array, on top of commit 34b0125. The noise
is the mean of the three runs, each with a standard error of 1.6 %: 0.3028,
0.3009 and 0.3054 mV at tt, 0.3549, 0.3581 and 0.3463 mV at ss, 0.2521,
0.2541 and 0.2477 mV at ff, and 0.4126, 0.4106 and 0.4149 mV at ff and 85 C.

=========  =======  ========  =====  =========  ========
Case       Node fF  Added fF  Share  Predicted  Bench
                                     noise mV   noise mV
=========  =======  ========  =====  =========  ========
tt         12.62    1.69      13 %   0.344      0.303
ss         12.82    1.66      13 %   0.392      0.353
ff         12.42    1.72      14 %   0.282      0.251
ff, 85 C   12.55    1.70      14 %   0.449      0.413
=========  =======  ========  =====  =========  ========

The noise prediction reads 9 % to 14 % above the bench, so the design sits at
0.41 mV at its noisiest case, about 8 % inside its allocation.
``signoff run signoff/sar10.toml`` in the same work tree read 0.3111, 0.3521,
0.2542 and 0.4158 mV. ``tests/sizer.test`` holds the prediction at ss within
15 % of the mean of the three runs (0.3531 mV).

The bench times the decision in noiseless transients, which read the same in
every run. ``decision_ns`` is at 1 mV and mid supply, slightly below half an
LSB (1.11 mV at ss). For ``decision_low_ns`` the deck first finds the
comparator's threshold at the lowest common mode, in twelve halvings of 8 mV,
and prints it as ``offset_low_mv``. It then times half an LSB, ``vdd/1024``,
above and below that threshold and prints the slower, which the project row
``comparator_decision_low_cm`` holds to the 15 ns window. The predictions are
for half an LSB.

=========  =============  =========  ========  =========  ============
Case       Common mode V  Predicted  Bench     Predicted  Bench
           mid, lowest    mid ns     mid ns    lowest ns  lowest ns
=========  =============  =========  ========  =========  ============
tt         0.600, 0.526   2.92       3.4       8.54       9.64
ss         0.570, 0.500   4.78       5.4       12.76      14.2
ff         0.630, 0.553   1.90       2.2       6.43       7.2
ff, 85 C   0.630, 0.553   1.22       1.64      2.09       3.2
=========  =============  =========  ========  =========  ============

At the lowest common mode the prediction reads 10 % to 11 % below the bench
at tt, ss and ff, within the guard of 15 %, and 35 % below at ff and 85 C,
where the bench still decides in 3.2 ns. At ss the bench leaves 0.8 ns of
the 15 ns. The comparator of commit 34b0125 read 21.0, 33.4, 14.64 and 7.2 ns
at the lowest common mode with half an LSB on the positive side, and the
first comparator timed there, with the guard at 0.9 (pair 2 x 1.41 um, tail
1.41 um), read 15.0 and 15.2 ns at ss half an LSB above and below its
threshold, in ngspice on the deck of its sign-off run folder. That is why the
guard is 0.85.

The extracted comparator has an offset. ``offset_mv``, the input at which
both decisions are equally likely at mid supply, read -0.56 to -0.59 mV at
tt and ss, -0.54 mV at ff and -0.78 to -0.80 mV at ff and 85 C in the runs
above, and the schematic of the earlier sizes read -0.02 and +0.01 mV
(``signoff sim signoff/sar10.toml comparator_noise --corner ss
--schematic``). The layout favours ``outp``. At the lowest common mode the
threshold, ``offset_low_mv``, is -0.47, -0.53, -0.41 and -0.54 mV, so the
offset moves by up to 0.25 mV, about 0.1 LSB, over a conversion at ff and
85 C. That shift lands in the codes of the LSBs as a small nonlinearity,
which the ``dynamic`` bench will see. The cause of the offset in the layout
has not been traced.

The prediction of the hand-sized comparator read 4 % to 10 % above its bench
with the same noise model. We have not traced the rest of the difference.
``tests/sizer.test`` also compares the node, gm/ID, current and Vth from the
tables with a simulation of the whole cell at the start of evaluation. Every
device is read at its own finger width (``doc/gmid.rst``). On the 2 um tables
the 1.47 um input devices read 6.93 uA a side against 6.47 uA in that
simulation, 7 % high. At their own width the committed sizes read 6.62 uA, and
the resized 1.64 um devices read 1.3 % above the simulation, inside the 5 % the
test holds.

Read at their own widths the devices moved the search from a tail ratio of 0.7
(2.05 um tail, 1.47 um pair) to 0.35 (1.15 um tail, 1.64 um pair). The seven
ratios lie within 6 % of each other in energy a decision, so the choice is
close. The figures of the sections below that name commit 34b0125 or earlier
are from the earlier sizes.

``make noise`` still writes ``build/noise/report.txt``. It simulates the
start of evaluation of the sized cell and applies the plain formula, without
the latch phase, so it reads 20 % to 26 % above the bench. It counts only the
intrinsic gate capacitance of the loads, 1.33 fF against 1.69 fF from the
tables at tt.

Compared with the hand-sized comparator, the node fell from 46 fF to 12.8 fF
and the energy a decision from 176 fJ to 70 fJ, and the noise rose from 0.205
to 0.353 mV at ss, within its allocation. The layout is 310.96 um2, as
``signoff run signoff/sar10.toml`` measured it in the same work tree, against
370.6 um2 for the hand-sized comparator and 299.1 um2 at commit 34b0125. The
sizer predicts no layout area, only the gate area of the devices, 5.4 um2.
Most of the cell is taps, wells and the wiring channels of
``layout/comparator.tcl``.

Wiring of the mid and latch nodes
---------------------------------

Most of the integrating node is wiring, so the layout keeps the mid-node
routing short. The precharge row moved next to the latch nMOS row, which
shortened the mid spines by a row (``doc/layout.rst``).

==============================  ===========  ===========  ===========
Extracted mid wiring (fF)       ``mid_p``    ``mid_n``    between them
==============================  ===========  ===========  ===========
hand-sized, commit 755e24c      10.19        10.18        1.22
sized, old row order            8.21         8.08         1.18
sized, commit 34b0125           7.00         6.91         1.18
timed at lowest common mode     7.38         7.36         1.19
guard 0.85                      7.45         7.44         1.19
==============================  ===========  ===========  ===========

The sizer counts the wiring of a node as that of the larger side plus the
capacitor to its mirror once more, since the two move in opposite senses.
The table below sets that wiring, from ``sizes/comparator_wiring.tcl``,
against the device capacitance on the node from the tables at ss, at commit
34b0125 and after the comparator was timed at the lowest common mode with
the guard at 0.85. On the mid node the devices are the drains of the input
pair, the sources of the latch nMOS and the drains of the precharge pMOS, and
the loads are given apart. On the latch node they are both latch drains, the
other side's latch gates, the reset drain and the inverter gates.

=========  ========  ========  ========  ========  ========  ========
Node       Before (fF)                   After (fF)
---------  ----------------------------  ----------------------------
\          Wiring    Devices   Loads     Wiring    Devices   Loads
=========  ========  ========  ========  ========  ========  ========
mid        8.18      1.38      4.35      8.64      2.52      1.66
latch      6.86      4.79                6.86      4.79
=========  ========  ========  ========  ========  ========  ========

The wider pair and tail add 1.1 fF of device and 0.4 fF of wiring to each mid
node, and the loads fall from 1.11 to 0.42 um. The wiring is now 68 % of the
mid node and 59 % of the latch node. The latch devices did not change, and
neither did the extracted latch wiring, 5.82 fF on ``lat_p``, 5.93 fF on
``lat_n`` and 0.93 fF between them. The largest parts of ``mid_p`` are
2.1 fF to vss, 1.2 fF to ``mid_n``, 1.2 fF to ``lat_p``, 1.0 fF to ``tail``
and 0.9 fF to ``clk``. The input pair is a common centroid (``A B T B A``), so
the tracks of ``mid_p`` and ``mid_n`` overlap in the channel below it and run
side by side, which is where most of the capacitor between them sits.

Proof fault
-----------

The fault ``half_load_caps`` halves the added capacitance in the sizer's
load-capacitor equation. It was run in a copy of the work tree with the patch
applied and ``make resize views layouts benches``, by ``signoff sim
signoff/sar10.toml comparator_noise --corner C`` for tt, ss and ff, each of
which also runs its case at 85 C.

The added capacitance of this design is already below what the least load
device gives, so halving it leaves the load at 0.42 um. The candidates of the
sizer then all carry that load, their energies tie at 69.2 fJ within the
rounding of the report, and the last, a tail of twice the pair (5.57 um),
wins. The fault therefore builds a comparator with a wider tail and the same
load, not a halved load.

=========  ===========  ===========  ==========  ==========
Case       Design,      Halved,      Halved,     Limit
           bench mV     predicted    bench mV    mV
=========  ===========  ===========  ==========  ==========
tt         0.300        0.363        0.311       0.5
ss         0.344        0.411        0.340       0.5
ff         0.248        0.300        0.252       0.5
ff, 85 C   0.404        0.483        0.416       0.5
=========  ===========  ===========  ==========  ==========

The predicted figures are those of the faulted sizing report, whose halved
column halves the added capacitance in the equation while the built load
stays at the least width. The bench moves by -1 % to +4 %, within about two
standard errors of the difference of two runs, and the fault is not caught at
any corner. The added capacitors are
14 % of the node, so even a real halving could raise the noise by only about
3 %. The comparator is sized to its allocation, so it is not made noisier for
the fault to be caught. The fault stays planted only at a release, and its
pending row keeps these figures.

Layout
------

The layout generator is described in ``doc/layout.rst``. The input pair is
placed in alternating pairs around the tail, so that two devices per side form
a common centroid, and every row is mirrored about the centre line.
