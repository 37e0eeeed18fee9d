Comparator
==========

The comparator of ``sar10`` is a StrongARM latch with a pMOS input pair and
pMOS tail, pMOS gate capacitors as added loads on the two integrating nodes,
an inverter on the clock, and two inverters on each latch output. It is the
mirror image of the usual nMOS StrongARM: every inner node resets to vss and
rises in evaluation. It draws current only while it evaluates, so the
converter needs no bias anywhere. Its netlist ``cells/comparator.spice`` and
its layout are both written from ``sizes/sar10.tcl``.

The pair is pMOS because the array's monotonic steps lower the input common
mode to 0.877 of vdd/2 for the last decisions, and at ss, 1.14 V and -40 C
that common mode leaves an nMOS pair barely on. A lower common mode gives a
pMOS pair more gate drive, so its slowest decision is at the first bits
instead.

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

The clock inverter drives ``clkb``, which gates the tail and the four nMOS
reset switches. While ``clk`` is low, ``clkb`` is high, the tail is off and
the reset switches hold the mid nodes (``mid_p``, ``mid_n``, the drains of the
input pair) and the latch nodes (``lat_p``, ``lat_n``) at vss. When ``clk``
rises the tail turns on and the input pair charges the mid nodes at a rate set
by its inputs. Once a mid node has risen by one threshold the latch pMOS above
it conducts, the latch nodes follow, and the cross-coupled pair regenerates.
With ``inp`` above ``inn`` the ``mid_p`` side rises slower, so ``lat_n`` wins
and rises to vdd. Each side's first inverter reads its own latch node, and
``outp`` is the second inverter of side n.

The load gate capacitors sit on the mid nodes because the integration there
sets the noise. Their drain, source and bulk are tied to vdd, so the gate is
inverted over the whole rise of the mid node (vss up to about 0.7 V) and its
capacitance is close to its oxide value.

Devices
-------

``bin/aquas size specs/sar10.tcl`` writes these sizes into
``sizes/sar10.tcl``, and the netlist and the layout are built from that file.

==============  =============  ======  ======  =====  =================================
Position        Device         W (um)  L (um)  Count  Nets (drain, gate, source)
==============  =============  ======  ======  =====  =================================
clock inverter  nfet, pfet     0.5, 1  0.35    1      clkb, clk, rail
tail            pfet_01v8_lvt  2.63    0.35    1      tail, clkb, vdd
input           pfet_01v8_lvt  2.63    0.35    2      mid_p, inp, tail
latch_p         pfet_01v8_lvt  2.39    0.35    1      lat_p, lat_n, mid_p
latch_n         nfet_01v8_lvt  0.42    0.35    1      lat_p, lat_n, vss
reset           nfet_01v8_lvt  0.42    0.35    1      lat_p, clkb, vss
precharge       nfet_01v8_lvt  0.42    0.35    1      mid_p, clkb, vss
inverter        nfet, pfet     0.42    0.35    1      outb_p, lat_p, rail
buffer          nfet, pfet     0.5, 1  0.35    1      outn, outb_p, rail
load            pfet_01v8_lvt  0.42    0.5     1      gate on mid_p, rest on vdd
==============  =============  ======  ======  =====  =================================

Every device is LVT. Count is per side for the paired positions, and the nets
are those of side p. Every device is its own instance, 25 in all. The clock
inverter and the buffers have the one size of the logic cells, from the
specification, and the first inverters are at the least width, so that they
load the latch nodes little. The position names of the nMOS comparator are
kept, so ``precharge`` is the reset switch of a mid node.

Sizing
------

The comparator is sized for the 0.45 mV allocation of the error budget
(``doc/budget.rst``) at the noisier of ss and of ff at 1.26 V and 85 C
(``ff_hot``), and for a decision on half an LSB within the 15 ns that
``specs/sar10.tcl`` gives it in each bit, at the slower of ss (1.14 V, 85 C)
and of ss at 1.14 V and -40 C (``ss_cold``), each at the input common mode of
the first bits and at the lowest one of the last bits. Every device figure
comes from the gm/ID tables (``doc/gmid.rst``), read at the device's own
finger width, and the wiring of every inner node from
``sizes/comparator_wiring.tcl``, which ``make wiring`` renews from the
extracted layout.

At the start of evaluation the tail is in triode with its gate at vss, and the
tail node settles where the tail carries the current of both halves of the
pair. At that point the tables give the pair's current, gm/ID, gamma and drain
capacitance, with the pair's source at the tail node. The integrating node is
the pair's drains, the sources of the latch pMOS, the drains of the mid reset
switches, the load and the wiring, where the capacitor between ``mid_p`` and
``mid_n`` counts twice because the two move in opposite senses.

Evaluation has two rising phases before regeneration:

#. The mid node rises until the latch pMOS above it carries the current of
   its half. We take that rise as Vth, found in the tables with the latch
   pMOS's gate at vss, its source on the rising node and its bulk at vdd. It
   is 0.66 V at ss and 0.70 V at ``ss_cold``, higher than a threshold,
   because the current is the whole side's.
#. Mid and latch nodes then rise together until the latch nMOS conducts, at
   a rise Vtl where it carries 0.1 uA times W/L. The input still integrates
   onto the latch nodes, while the pMOS latch pair already regenerates with
   tau = C_latch / gm_p, so charge that arrives later counts less.

The noise of the pair over an integration window T is
``sigma^2 = 4kT gamma / (gm T)``. With T = C Vth / I it becomes the usual
``4kT gamma / ((gm/ID) C Vth)``. The sizer adds the second phase with the
weight ``exp(-t / tau)`` and takes T as (integral of the weight)^2 / (integral
of its square).

The decision time is the sum of four parts, all from the tables:

#. the clock inverter, the charge of ``clkb`` with the tail, reset and
   mid-reset gates and its wiring, over the inverter nMOS's saturation
   current,
#. the two rising phases,
#. the regeneration from ``(gm/ID) (Vth + Vtl)`` times the input to half the
   supply, with ``C_latch / (gm_n + gm_p)``,
#. the output chain. After regeneration the winning latch node rises only as
   fast as the pair charges it with its mid node, so it slews on to the first
   inverter's switching level. An inverter whose input ramps at S past its
   switching level, with g the sum of both devices' gm there, moves its output
   by half the supply in ``sqrt(C vdd / (g S))`` and hands on a ramp of
   ``sqrt(g S vdd / C)``, which the buffer follows the same way.

At ``ss_cold`` the pair carries 3.4 uA a side against 13.2 uA at ss, so the
integration takes 2.35 ns and the rise 5.08 ns of the 12.75 ns, and the slow
ramp of the latch node makes the output chain 4.57 ns. At the lowest common
mode the pair has 70 mV more gate drive and decides in 8.08 ns.

The sizer searches the tail width over the width of one side of the pair,
from 0.25 to 2. For each ratio it finds the narrowest pair that decides in
12.75 ns, 0.85 of the 15 ns, at both timing cases and both common modes,
because the decision model reads up to 17 % below the bench at tt, ss and
ff. The added capacitance is whatever the noisier case needs for 0.45 mV,
and of the candidates the one with the least energy a decision,
``2 (C_mid + C_latch) vdd^2`` at tt, wins. At ratios of 0.25 and 0.35 the pair that decides in time
is so wide that the bare node is already quieter than 0.45 mV, and the sizer
drops those candidates, because the structure has added loads. A tail of 0.5
of the pair wins at 88.3 fJ, with a pair of 2 x 2.63 um a side, and the wider
tails cost up to 121 fJ.

Two devices are sized apart from the search:

- The latch pMOS is widened until each mid node hands its current over to it
  while the pair is still in saturation. At every case the rise Vth plus the
  pair's saturation voltage, taken as 2 / (gm/ID), must stay below the tail
  node, which the rule meets with 2.39 um. At the least width the mid nodes
  rose into the tail, the pair went into triode and lost the difference it
  had integrated, and the latch started from near a tie at its own trip
  level. The schematic conversion at ff, 1.26 V and -40 C then hung in 14 of
  32 conversions, but with the bench's default reltol of 1e-3. At the
  reltol of 1e-4 that the bench now uses, two conversions of the
  least-width design end there. Without the rule the sizer picks a 3.24 um
  pair and a tail of ratio 1.0 at 64.4 fJ a decision, so the rule costs
  24 fJ, and whether that design holds over the crossings is open.
- The reset switches of the mid and latch nodes restore their nodes to
  2^-11 of the supply in the 10 ns reset at each timing case, which the least
  width does.

The added capacitance goes into one load device a side. Here it sits at the
least width, 0.42 um at a length of 0.5 um, which gives 1.68 fF at ``ff_hot``
against 1.43 fF that the noise needs, so the predicted noise there is
0.447 mV.

``make sized`` writes the sizes and the sizing report to ``build/sizes/``, and
``make resize`` copies the sizes over ``sizes/sar10.tcl``. A new layout changes
the wiring, and the wiring changes the sizes, so after a change of the layout
generator we run ``make resize views layouts wiring`` until the sizes stay the
same. The sizes of this change are such a fixed point: sized again on the
wiring of their own layout, they come out the same.

Predicted and measured
----------------------

The prediction is the sizing report of ``make sized``. The bench figures are
from three runs for each case of ``signoff sim signoff/sar10.toml
comparator_noise --corner C``, which runs ss at -40 C and ff at 85 C as well
(or with ``--at temp=-40`` and ``--at temp=85``), on the extracted layout, in
the work tree of the change to the pMOS pair on top of commit addcda5. The noise is the mean of the three runs, each with a standard error
of about 1.6 %.

=========  =======  ========  =====  =========  ======================  ========
Case       Node fF  Added fF  Share  Predicted  Bench, three runs       Mean
                                     noise mV   mV                      mV
=========  =======  ========  =====  =========  ======================  ========
tt         11.37    1.67      15 %   0.336      0.2946, 0.3033, 0.2968  0.298
ss         11.67    1.64      14 %   0.373      0.3208, 0.3169, 0.3248  0.321
ff         11.04    1.69      15 %   0.285      0.2626, 0.2636, 0.2609  0.262
ff, 85 C   11.23    1.68      15 %   0.447      0.3929, 0.3908, 0.4055  0.396
ss, -40 C  11.49    1.64      14 %   0.196      0.1509, 0.1515, 0.1508  0.151
=========  =======  ========  =====  =========  ======================  ========

The prediction reads 8 % to 17 % above the bench at the locked corners and
at ff and 85 C, and 30 % above at ss and -40 C, against the 5 % asked of it
(pending row ``aquas:size:comparator:noise``). The design therefore sits at
0.40 mV at its noisiest case, 12 % inside its allocation. ``tests/sizer.test``
holds the prediction at ss within 15 % of the mean of the three runs, and at
16 % it is a listed miss.

The bench times the decision in noiseless transients, which read the same in
every run. ``decision_ns`` is at 1 mV and mid supply, slightly below half an
LSB (1.11 mV at 1.14 V). For ``decision_low_ns`` the deck first finds the
comparator's threshold at the lowest common mode, in twelve halvings of 8 mV,
and prints it as ``offset_low_mv``. It then times half an LSB, ``vdd/1024``,
above and below that threshold and prints the slower, which the project rows
``comparator_decision_low_cm`` and ``comparator_decision_low_cm_cold`` hold to
the 15 ns window. The predictions are for half an LSB.

=========  =============  =========  ========  =========  ============
Case       Common mode V  Predicted  Bench     Predicted  Bench
           mid, lowest    mid ns     mid ns    lowest ns  lowest ns
=========  =============  =========  ========  =========  ============
tt         0.600, 0.526   2.77       3.0       2.40       2.64
ss         0.570, 0.500   4.00       4.2       3.47       3.8
ff         0.630, 0.553   1.96       2.2       1.67       2.0
ff, 85 C   0.630, 0.553   1.66       2.0       1.54       2.0
ss, -40 C  0.570, 0.500   12.75      11.0      8.08       7.0
=========  =============  =========  ========  =========  ============

At tt, ss and ff the model reads 5 % to 17 % below the bench, and at ff and
85 C up to 23 % below, where the bench decides in 2.0 ns. At ss and -40 C,
where the window binds, it reads 16 % above at mid supply and 15 % above at
the lowest common mode, so the bench leaves 4 ns of the 15 ns there. Both
misses of the 10 % asked of the model stand in ``signoff/pending``
(``aquas:size:comparator:decision``), and the term that the model lacks has
not been traced. The rows ``comparator_decision_cold`` and
``comparator_decision_low_cm_cold`` read 11.0 and 7.0 ns.

The extracted comparator has almost no offset. ``offset_mv`` read -0.01 to
-0.05 mV at tt, ss, ff and ss at -40 C and -0.06 to -0.08 mV at ff and 85 C,
and the threshold at the lowest common mode, ``offset_low_mv``, -0.02 to
-0.13 mV. The nMOS comparator of commit 34b0125 read about -0.6 mV, from its
layout. In the converter the last decisions see a threshold of about
-0.7 mV instead (``doc/sar_logic.rst``, Conversion bench).

``tests/sizer.test`` also compares the node, gm/ID, current and Vth from the
tables with a simulation of the whole cell at the start of evaluation
(``doc/comparator_noise.rst``, Hand check of the density).

``make noise`` still writes ``build/noise/report.txt``. It simulates the
start of evaluation of the sized cell and applies the plain formula, without
the latch phase, so it reads above the bench.

Wiring of the inner nodes
-------------------------

Most of the integrating node is wiring, so the layout keeps the mid-node
routing short. The table sets the wiring of each node, from
``sizes/comparator_wiring.tcl``, against the device capacitance on it from the
tables at ss, for the nMOS comparator of commit addcda5 and for the pMOS one.
The sizer counts the wiring of a mirrored node as that of the larger side plus
the capacitor to its mirror once more. On the mid node the devices are the
drains of the input pair, the sources of the latch pMOS and the drains of the
mid reset switches, and the loads are given apart. On the latch node they are
both latch drains, the other side's latch gates, the reset drain and the first
inverter's gates.

=========  ========  ========  ========  ========  ========  ========
Node       nMOS pair, commit addcda5     pMOS pair
---------  ----------------------------  ----------------------------
\          Wiring    Devices   Loads     Wiring    Devices   Loads
=========  ========  ========  ========  ========  ========  ========
mid        8.69      2.79      1.50      6.28      3.75      1.64
latch      6.86      4.61                8.19      11.29
=========  ========  ========  ========  ========  ========  ========

The wiring is 54 % of the mid node and 42 % of the latch node, against 67 %
and 60 % before. The latch node's devices grew with the 2.39 um latch pMOS.
The output chain adds 6.20 fF of wiring on each first inverter's output
against 3.35 fF of devices, 3.31 fF on each output, and 14.5 fF on ``clkb``,
which runs to the tail, the four reset switches and both halves. At
``ss_cold`` those nodes take 0.29 ns of the clock and 4.57 ns of the output
chain, and ``clkb`` is the largest single wire in the cell.

Proof fault
-----------

The fault ``half_load_caps`` halves the added capacitance in the sizer's
load-capacitor equation. It was applied to a copy of the work tree of this
change, and ``make resize views layouts benches`` was run there.

The design needs 1.43 fF a side at ``ff_hot``, and the least load device,
0.42 x 0.5 um, already gives 1.68 fF. Halved, the 0.72 fF still asks for the
least device, and the faulted sizer writes a sizes file equal to the
design's. Its candidates of other tail ratios get faster with the smaller
load they compute, but the ratio of 0.5 still wins at 88.3 fJ. The fault
therefore builds the same comparator, and no bench can catch it. The loads
are 14 % to 15 % of the node, and a real halving would raise the predicted
noise by 2.1 % to 2.3 % (the ``halved_mV`` column of the sizing report). The comparator is sized to its allocation, so it is not made
noisier for the fault to be caught. The fault stays planted only at a
release, and its pending row says so.

Layout
------

The layout generator is described in ``doc/layout.rst``. Every row is the
mirror image of itself about the centre line, and each side's two input
devices sit together on their own side of the tail. ``signoff run
signoff/sar10.toml --only drc,lvs,pex`` measured 359.51 um2 in the work tree
of this change, against 304.55 um2 for the nMOS comparator of commit 10138c0,
and the sizer gives 9.74 um2 of gate area.
