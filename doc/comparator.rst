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
vdd - 0.6 V), so the capacitance is close to its oxide value.

Devices
-------

=============  =============  ======  ======  =====  =================================
Position       Device         W (um)  L (um)  Count  Nets (per side)
=============  =============  ======  ======  =====  =================================
tail           nfet_01v8_lvt  2.0     0.35    1      tail, clk, vss
input          nfet_01v8_lvt  2.0     0.35    2      mid_p, inp, tail
latch_n        nfet_01v8_lvt  1.0     0.35    1      lat_p, lat_n, mid_p
latch_p        pfet_01v8_lvt  1.0     0.35    1      lat_p, lat_n, vdd
reset          pfet_01v8_lvt  0.5     0.35    1      lat_p, clk, vdd
precharge      pfet_01v8_lvt  0.5     0.35    1      mid_p, clk, vdd
inverter       n and p LVT    0.5/1   0.35    1      outp, lat_p
load           nfet_01v8_lvt  2.0     1.0     2      gate on mid_p, rest on vss
=============  =============  ======  ======  =====  =================================

Count is per side for the paired positions. Every device is its own instance.

Sizing calculation
------------------

The integrated noise of the input pair is
``sigma^2 = 4kT gamma / ((gm/ID) C Vth)``, where C is the whole capacitance of
one mid node and Vth is the drop of that node that turns the latch nMOS on. The
input common mode near vdd/2 leaves the input pair in moderate inversion
whatever its width. At the start of evaluation ``ngspice -b
benches/comparator_start_op.spice`` (tt) gives gm/ID = 18.2, and the same
point at ss gives about 17. Vth is about 0.6 V, because the latch nMOS source
sits near vdd with its bulk at vss. The kit's model gives the 0.35 um input
devices a gamma near 1.5 rather than the long-channel 2/3.

We started from 0.45 mV at ss with gamma = 1 and Vth = 0.5 V, which asks for
about 10 fF per mid node. The extraction then showed about 10 fF of wiring on
each mid node, plus the junctions, so the mid node alone already gives about
0.36 mV at ss. We kept two 2 um by 1 um gate capacitors (29 fF) per node, 63 %
of the 46 fF node. They cost about 2 x 46 fF x 1.2 V x 0.6 V per decision,
under 1 uW at ten decisions per 1 MS/s conversion, and they buy margin for the
latch noise that the bench does not see.

Predicted noise
---------------

``make noise`` writes ``build/noise/report.txt`` from the sizes, the kit's
models and the wiring of ``sizes/comparator_wiring.tcl``. For every corner,
and for ff at 85 C, it simulates the held start of evaluation that the noise
bench uses and takes gamma from the drain noise of the input pair, gm/ID from
its operating point, C from an AC probe of the mid node (devices and their
junctions) plus the extracted wiring, and Vth from a DC sweep of one latch
nMOS with its source pulled down from vdd. ``make wiring`` renews the wiring
file from ``signoff extract`` after a change of the layout.

=========  =======  ========  =====  =====  =====  =====  ========  ========  ========
Case       Node fF  Added fF  Share  gamma  gm/ID  Vth V  Sigma mV  Halved    Bench
                                                                    mV        mV
=========  =======  ========  =====  =====  =====  =====  ========  ========  ========
tt         45.8     29.0      63 %   1.52   18.2   0.64   0.217     0.262     0.178
ss         45.9     28.6      62 %   1.51   17.3   0.62   0.247     0.297     0.205
ff         45.9     29.3      64 %   1.43   19.1   0.67   0.176     0.214     0.144
ff, 85 C   45.9     29.0      63 %   1.76   13.6   0.58   0.310     0.375     0.239
=========  =======  ========  =====  =====  =====  =====  ========  ========  ========

The prediction is from ``make noise`` and the bench column from ``signoff run
signoff/sar10.toml`` at commit 0709bbc, both on this machine. The prediction
reads 20 % to 30 % above the bench. The formula ends the integration at a drop
of exactly Vth and counts the noise of the whole pair over it, while in the
bench the decision is made later, during regeneration. We have not traced the
difference further. It is small enough that a factor of 2 in any term shows,
which ``tests/noise.test`` checks at tt.

Note that the plan's proof fault, halving the added capacitors, cannot take
this comparator past 0.5 mV. Half the loads leave a 31.5 fF node and a
predicted 0.30 mV at ss, and with no added load at all the 17 fF node is
predicted at 0.40 mV. The measured figures of the halved design are in
``doc/design_review.rst``.

Layout
------

The layout generator is described in ``doc/layout.rst``. The input pair is
placed in alternating pairs around the tail, so that two devices per side form
a common centroid, and every row is mirrored about the centre line.
