Bootstrapped sampling switch
============================

Each input of ``sar10`` is tracked onto the top plates of its half of the
array through one bootstrapped nMOS switch. While ``clk`` is high the gate of
the main device rides one charged capacitor above the input, so its gate-source
voltage, and with it the on-resistance, hardly depends on the signal. The
switch draws no static current, and its netlist ``cells/bootstrap_switch.spice``
and its layout are both written from ``sizes/sar10.tcl``.

Ports
-----

=========  =========  ==========================================================
Port       Direction  Description
=========  =========  ==========================================================
``clk``    in         high tracks, low holds; held low in power-down
``in``     in         the input of one side, from vss to vdd
``out``    inout      the top plates of one side of the array
``vdd``    supply     1.2 V nominal, the bulk of ``release`` and the inverters
``vss``    supply     ground, every nMOS bulk and the substrate
=========  =========  ==========================================================

Operation
---------

In hold, ``ground`` ties the bottom plate of the boost capacitor (``bot``) to
vss, and ``charge`` and ``block`` in series take its top plate (``top``) to
vdd. ``guard`` and ``discharge`` hold the gate at vss, and ``release`` holds
``pgate`` at vdd, so ``connect`` is off.

When ``clk`` rises, ``clkb`` falls and turns ``ground`` and ``discharge`` off.
One gate later ``clkd`` rises, ``follow`` pulls ``pgate`` down to ``bot`` and
``connect`` joins ``top`` to the gate. The gate rises, ``sample`` lifts ``bot``
to the input, and the gate ends one capacitor voltage above the input. Because
``follow`` waits for ``clkd``, ``connect`` only opens once ``discharge`` has
let go of the gate. Without that delay the two fight for the first few hundred
picoseconds of every track, and the boost lost 0.1 V at ff in the schematic
bench.

When ``clk`` falls, ``release`` lifts ``pgate``, ``clkb`` rises, and the gate
is pulled to vss through ``guard`` and ``discharge``. ``guard`` has its gate at
vdd, so the discharge device never sees the boosted gate.

``charge``, ``block`` and ``connect`` sit in one n-well tied to ``top``, so no
junction opens when ``top`` rises above vdd. At the bottom of the input range
``top`` sits up to 0.3 V below vdd in track. ``charge`` then has its gate at
``top`` and its source at vdd and conducts below threshold, which lifted the
boost of low inputs only and cost 0.08 LSB rms at ff and 85 C. ``block``, with
its gate on ``clk``, is off in track and stops that path, and both are drawn at
L = 1 um.

No gate oxide sees more than the boosted gate over the input, except the
main device when its drain starts far below the input. The bench reports the
largest gate-source or gate-drain voltage of any device.

Power-down
----------

The switch has no power-down pin. In power-down the logic holds ``clk`` low
with devices on the real rails, and the switch then sits in its hold state:
``ground``, ``charge`` and ``block`` keep the boost capacitor at vdd, and
every path from vdd to vss passes an off device. When ``pd`` falls the first
tracking phase starts from a fully charged capacitor. The bench checks this by
starting from the operating point with ``clk`` low, which is the state after
any length of power-down.

Devices
-------

``bin/aquas size specs/sar10.tcl`` writes these sizes into
``sizes/sar10.tcl``, and the netlist and the layout are built from that file.

==========  =============  ===========  ======  ============================
Position    Device         W (um)       L (um)  Drain, gate, source, bulk
==========  =============  ===========  ======  ============================
switch      nfet_01v8_lvt  2 x 1.42     0.35    out, gate, in, vss
sample      nfet_01v8_lvt  0.42         0.35    bot, gate, in, vss
ground      nfet_01v8_lvt  0.42         0.35    bot, clkb, vss, vss
charge      pfet_01v8_lvt  0.42         1       top, gate, feed, top
block       pfet_01v8_lvt  0.42         1       feed, clk, vdd, top
connect     pfet_01v8_lvt  0.42         0.5     gate, pgate, top, top
release     pfet_01v8_lvt  0.42         0.35    pgate, clk, vdd, vdd
follow      nfet_01v8_lvt  0.42         0.35    pgate, clkd, bot, vss
guard       nfet_01v8_lvt  1.72         0.35    gate, vdd, shunt, vss
discharge   nfet_01v8_lvt  1.72         0.35    shunt, clkb, vss, vss
inverter    n and p LVT    0.5 / 1      0.35    clkb from clk
delay       n and p LVT    0.5 / 1      0.35    clkd from clkb
boost       cap_mim_m3_1   5.67 x       --      top, bot (67.7 fF at
                           5.67                 tt)
==========  =============  ===========  ======  ============================

``connect`` is drawn at 0.5 um because it is off with the whole supply across
it in power-down, where the LVT pMOS leaks 16 times less than at 0.35 um.
Every device is its own instance, 14 transistors and one capacitor.

Sizing
------

``bin/aquas size specs/sar10.tcl`` sizes the switch after the comparator, for
the switch-distortion allocation of the error budget (0.25 LSB rms,
``doc/budget.rst``) while driving one side of the array. The CDAC step of the
sizer sizes that array first: 512 units a side of a 1.0 x 1.0 um MIM unit of
2.645 fF, 1.354 pF, which is the load written as ``load_fF`` in the sizes.
Until the array was sized, the switch drove the budget's placeholder array of
16.57 pF a side, with a main device of 10 x 1.99 um and a boost capacitor of
232 fF. Every device figure comes from the gm/ID tables (``doc/gmid.rst``) at
tt, ss, ff and ff at 85 C, and the worst case sets each size.

The main device is drawn at L = 0.35 um in fingers of at most 2 um. Every
device is read from the tables at its own finger width, because the kit's
models are binned in width. The on-resistance at an input level is
1 / (W gds) in deep triode, at 25 mV across the device, read at that input's
VSB with the bulk on vss and at the boosted gate-source voltage.

The boosted voltage comes from charge conservation on an island of three
nodes, ``top``, the gate and ``shunt``, the node between ``guard`` and
``discharge``. In hold ``top`` sits at vdd and the gate and ``shunt`` at vss.
Once ``block`` and ``discharge`` are off the island floats, and in track the
gate and ``top`` settle at one voltage Vg while ``shunt`` follows up to where
``guard``, its gate at vdd, no longer charges it by a thermal voltage within
the tracking window. The sizer finds Vg at which everything on the island has
taken, between hold and track, exactly the charge it had:

* the boost capacitor at the case's MIM density and width bias (2.00, 2.23 and
  1.78 fF/um2 and 0.15, 0.245 and 0.055 um at tt, ss and ff), from vdd across
  it to Vg - vin;
* every extracted capacitor from an island node to a node outside it, from
  ``sizes/switch_wiring.tcl``, each with the levels of both ends in hold and in
  track (``bot`` goes from vss to vin, ``pgate`` from vdd to vin, ``out`` from
  vdd / 2 to vin, the clocks swap);
* the gate charge of the main and sample devices, from off with their drains at
  vdd / 2 and vss to the channel at vin, integrated from cgg of the tables at the
  input's VSB;
* the channel of ``connect`` once it is on;
* the channel of ``guard``, which empties as ``shunt`` rises, and its junctions
  at the gate and at ``shunt``;
* half the channel of ``discharge``, left on ``shunt`` when ``clkb`` falls, and
  its drain at ``shunt``;
* the drain junction of ``block`` on vdd, reverse biased by Vg - vdd under its
  well on ``top``.

The junction charges come from cdd less cgd of the tables at VGS = 0, for the
diffusion areas that the layout draws (the width times 0.29 um). ``feed``
floats once ``block`` opens and follows ``top`` through ``charge``, so both of
their channels empty onto the island and ``feed`` and are not counted. The
sizer solves for Vg by bisection at 25 input levels.

The tracking error is found on a coherent record of 31 cycles in 64 samples at
1 MS/s (0.484 MHz), 0.9 of full scale. For each sample the sizer integrates
C dv/dt = g (vin - v) over the tracking window and takes the differential held
value. Two effects beside the curve of g over the input matter here:

#. The gate rides on the input, not on the channel's mean, so a channel that
   lags the input by dV has dV / 2 more overdrive, and its conductance grows by
   dV / (2 Vov). At ss this term alone makes the third harmonic about 9 dB
   larger than the curve of g does, because the lag of tens of millivolts is no
   longer small against Vov.
#. After ``clk`` falls the gate falls at a rate set by ``guard`` and
   ``discharge``, and the channel conducts until the gate is a threshold above
   the input. The sample is taken on average half that fall later, which
   depends on the input through the threshold.

What is left of the record beside the DC and the fundamental is the tracking
error, and the bin of 3 x 31 folded into the record gives HD3.

The sizer searches the ratio of Cb to the capacitance of the boosted node
(3, 4, 6, 8, 12, 16). For each ratio it takes the least main device that
settles a full-swing step to a quarter LSB in 0.9 of the tracking half-period,
sizes the helpers from their own times (below), then widens the main device by
the least width on the 0.01 um grid at which the worst case is within the allocation, by bisection. Of the candidates the least area wins. The helpers are sized so:

==============  ===============================================================
Device          Sized for
==============  ===============================================================
connect         the gate to its final value in the tenth of the tracking
                half-period that the main device does not use, to 2^-11
sample          ``bot`` to the input in the same time, at the top of the range
ground, charge, the boost capacitor restored to 2^-11 in half the hold time,
block           the three in series
guard,          the input-dependent part of the turn-off delay times the
discharge       steepest input slope within a quarter of the allocation
inverters       the digital unit size of the specification, or wider where the
                gates of ``ground`` and ``discharge`` need it
==============  ===============================================================

The held value may droop through the off main device by at most a quarter LSB
over the hold half-period at every case. The sizer checks this from the off
current of the tables with the whole swing across the device, and fails
otherwise. It is far inside: the LVT nMOS leaks 35 pA/um at ff and 85 C.

The extracted layout adds capacitance on the island. ``make wiring`` extracts
it into ``sizes/switch_wiring.tcl``, one entry for each island node and each
node outside it. A new layout changes the wiring and the wiring changes the
sizes, so after a change we run ``make resize views layouts wiring`` until the
sizes repeat. With the island model the loop started from the committed
switch of commit bfada55 (4 x 1.64 um, 74.4 fF) and went to 2 x 1.39 um and
68.2 fF, then 2 x 1.41 um, then 2 x 1.42 um and 67.7 fF. The next round left
the devices alone and moved the predictions in the fourth digit, and the one
after wrote the sizes file unchanged.

Predicted and measured
----------------------

The prediction is the sizing report of ``make sized``. The bench figures are
from ``signoff run signoff/sar10.toml --only spec`` on the extracted layout of
the sizes of commit 10138c0, driving 1.354 pF a side. ff at 85 C is the
``switch_tracking`` run at ff with 85 C that the row ``switch_droop_ff_hot``
adds. The bench has no noise source, so the figures repeat.

=========  =========  =========  =====  ========  ========
Case       Predicted  Bench      Ratio  Predicted Bench
           error      error             HD3       HD3
           LSB rms    LSB rms           dBc       dBc
=========  =========  =========  =====  ========  ========
tt         0.192      0.167      1.15   -64.6     -65.8
ss         0.247      0.220      1.12   -62.4     -63.4
ff         0.176      0.139      1.26   -65.4     -67.4
ff, 85 C   0.158      0.142      1.11   -66.3     -67.3
=========  =========  =========  =====  ========  ========

The prediction is within 15 % of the bench at tt, ss and ff at 85 C and
within 2.0 dB in HD3 at every case. At ff it reads 26 % high, over the 20 %
we hold the prediction to, and that row stays open in ``signoff/pending``. The
switch is sized at ss, so the excess at ff costs no width.

The gate voltage was compared once with a second simulation: a transient of
the extracted switch (``signoff extract signoff/sar10.toml bootstrap_switch``)
with a DC input, the array's 1.354 pF reset to vdd / 2 in hold, a 0 V source
in series with every device terminal and the boost capacitor on the island,
and the gate read at the end of the second tracking phase. The source
currents integrated from the end of hold to that instant give each term's
charge, and they summed to within 0.005 fC of zero. At the top of the swing
(0.95 vdd) it reads:

=========  =========  =========  ==========
Case       Predicted  Extracted  Difference
           Vgs (V)    Vgs (V)    (mV)
=========  =========  =========  ==========
tt         0.8428     0.8427     +0.1
ss         0.8306     0.8302     +0.4
ff         0.8490     0.8485     +0.5
ff, 85 C   0.8185     0.8249     -6.4
=========  =========  =========  ==========

On the switch of commit bfada55 the same run at 0.05, 0.5 and 0.95 of vdd
put the terms side by side. At tt and 0.95 vdd the terms in fC were:

=====================  =========  =========
Term                   Predicted  Extracted
=====================  =========  =========
main device            13.10      13.74
sample                 0.72       0.76
connect                0.65       1.12
guard                  6.66       6.51
discharge              3.49       2.49
charge and block       0.18       -0.11
wiring                 6.58       6.99
boost capacitor        -31.52     -31.51
=====================  =========  =========

The model is taken at the extracted Vg for this comparison. The main device
reads 0.64 fC and ``connect`` 0.47 fC low, ``discharge`` leaves 1.0 fC less on
``shunt`` than half its channel, and ``charge`` and ``block`` give the island
0.29 fC more than the model. At the top of the swing these cancel to within
3 mV of the gate. At the bottom of the swing, where ``top`` sits below vdd,
``feed`` leaks charge into ``top`` through ``charge``, 1.6 fC at tt and 5.2 fC
at ff and 85 C, and the model's gate there is 22 to 31 mV low (71 mV at ff and
85 C). The error depends on the gate drive where the on-resistance is highest,
at the top of the swing, so the bottom residual moves the tracking figure
little. The transient decks are not part of the project's tests.

Every row of the bench holds at every case:

======================  ==========  ==========================================
Row                     Limit       Bench (tt, ss, ff, ff at 85 C)
======================  ==========  ==========================================
``switch_error``        0.25 LSB    0.167, 0.220, 0.139, 0.142 LSB rms
``switch_hd3``          -62 dBc     -65.8, -63.4, -67.4, -67.3 dBc
``switch_step``         0.25 LSB    9.5e-6, 5.5e-7, 3.2e-6 LSB (tt, ss, ff)
``switch_droop``        0.25 LSB    0.0004, 0.0013, 0.0, 0.0045 LSB
``switch_first_boost``  0.99        1.014, 1.011, 1.017 (tt, ss, ff)
``switch_oxide``        1.95 V      1.48, 1.41, 1.53 V (tt, ss, ff)
======================  ==========  ==========================================

On the switch of commit bfada55 the old model, which counted the wiring as
two lumps and no junction, read 1.7 to 7 times low, and the width was held by
a factor of 0.6 on the allocation fitted to the bench. That factor is gone.

``tests/switch.test`` compares the predicted on-resistance with a direct
operating point of the committed main device at ss and 85 C, with the gate 1 V
above the source at 0.1 V and 1.0 V. The tables read 5 % above the device at
0.1 V and 7 % at 1.0 V, and the test holds them within 15 %, which the same
device with its bulk on the source misses by 36 %. It also checks the boost
against hand calculations of three capacitors, once with the third on vss and
once on ``bot``, the lower gate at the lower MIM density of two corners in both
orders, the tracking model against the gain of an RC low-pass, the DFT against
a record of known harmonics, the worse case sized for in both orders, and the
failures of a sizes dict without a boost capacitor, with a negative width, with
a device or capacitor the kit lacks (``nokit``) and with a MIM side just
outside 2 to 30 um.

The bench
---------

``switch_tracking`` (``xschem/switch_tracking.sch``) drives two switches of the
extracted cell into 1.354 pF each, the sampling capacitance that the sizer
sized for, which ``tests/switch.test`` holds equal to the sizes. Bench
switches preset the capacitors and return them to the common mode during
hold, as the array does after a conversion. It makes three runs:

#. From the operating point with ``clk`` low, the power-down state, ``inp`` at
   vdd and ``inn`` at vss with their capacitors preset to the other rail, for
   three tracking phases. It prints ``step_lsb``, the differential error at
   the end of the first tracking phase, and ``first_boost_ratio``, the gate
   over the input in the first phase against the third.
#. From the common mode each side tracks one end of the sine's swing, then its
   input moves to the other end, and ``droop_lsb`` is the change of the held
   differential value from 20 ns to 490 ns into the hold. This run takes
   ``reltol`` 1e-7, so that microvolts of leakage show.
#. The coherent sine, 31 cycles in 64 samples at 1 MS/s and 0.9 of full
   scale, with the held values taken 20 ns after each falling edge of ``clk``.
   ``benches/switch_tracking.tcl`` reads them and prints ``error_lsb``,
   ``hd3_dbc``, ``hd2_dbc`` and ``signal_lsb``. This run takes a time step of
   at most 1 ns, because at 5 ns the held values at ff moved by up to 0.2 LSB.

``oxide_v`` is the largest gate-source or gate-drain voltage of any device of
either switch over the three runs. The kit models its 1.8 V devices up to
1.95 V (SKY130 device documentation, 1.8 V NMOS FET, operating voltages where
the SPICE models are valid), which is the row's limit.

Layout
------

The figures of this section are from the switch of commit bfada55 (4 x 1.64 um,
74.4 fF) and were not measured again on the resized switch.

``layout/bootstrap_switch.tcl`` draws the cell in rows of kit transistors with
the MIM bank on the right. From the bottom: the boost row (``charge``,
``connect``, ``block``) in its own n-well on ``top``, a gate channel with the
``gate`` track, the switch row (``switch``, ``sample``, ``guard``), the vss
strip, the clock row (``inverter_n``, ``delay_n``, ``ground``, ``follow``,
``discharge``), a clock channel, and the supply row (``inverter_p``,
``delay_p``, ``release``) in the vdd n-well. The gate climbs one metal3 riser
onto the drains of ``connect`` and ``guard``, which are aligned under each
other. The MIM bottom plates sit on a metal3 sheet on ``bot``, and the top
plates are joined by a metal4 comb fed from the ``top`` tap strip. ``in`` and
``out`` run on metal2 straps over the main device, and ``clk``, ``in`` and
``out`` are labelled on metal2, ``vdd`` and ``vss`` on metal1.

The cell is 341.35 um2 with the committed sizes (594 um2 for the placeholder
array's switch) and passes drc, lvs and pex, by ``signoff run
signoff/sar10.toml --only drc,lvs,pex`` in the work tree of this change on top
of commit db8fa64. The extracted wiring of the critical nodes, with the
largest couplings:

======  ========  ===================================================  =========
Net     Wiring    Largest couplings (fF)                               Devices
        fF                                                             fF
======  ========  ===================================================  =========
gate    3.6       vss 1.63, top 0.44, in 0.33, out 0.24, pgate 0.24    16.9
top     9.4       bot 4.86, vss 2.90, gate 0.44, feed 0.43, clk 0.29   74.4 (MIM)
out     1.5       in 1.16, gate 0.24, vss 0.12                         1354
======  ========  ===================================================  =========

The devices on the gate are the channels of the main and sample devices at
the common mode (13.9 fF) and the drains of ``guard`` and ``connect`` and the
gate of ``charge`` (3.0 fF), from the tables at ss. ``out`` has no coupling to
``clk`` or ``clkb`` above 0.01 fF, and the gate 0.03 fF to ``clk``. The
placeholder array's layout, for a 19.9 um main device, carried 6.4 fF on the
gate and 4.6 fF on ``out``, and the first layout, for 5.97 um, 3.5 fF and
1.3 fF. Both grow with the main device.

Simulation cost
---------------

The figures of this section are from the switch of commit bfada55 (4 x 1.64 um,
74.4 fF) and were not measured again on the resized switch.

The extracted switch holds 17 transistor instances, because Magic extracts
each of the four fingers of the main device as its own device. ``tclsh
benches/runtime.tcl bootstrap_switch build/extracted/bootstrap_switch.spice
CORNER 32`` clocks it
at 1 MHz with the sine into the sampling capacitance; see ``doc/runtime.rst``.
