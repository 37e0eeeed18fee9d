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
switch      nfet_01v8_lvt  10 x 1.99    0.35    out, gate, in, vss
sample      nfet_01v8_lvt  0.42         0.35    bot, gate, in, vss
ground      nfet_01v8_lvt  0.42         0.35    bot, clkb, vss, vss
charge      pfet_01v8_lvt  0.42         1       top, gate, feed, top
block       pfet_01v8_lvt  0.42         1       feed, clk, vdd, top
connect     pfet_01v8_lvt  0.42         0.5     gate, pgate, top, top
release     pfet_01v8_lvt  0.42         0.35    pgate, clk, vdd, vdd
follow      nfet_01v8_lvt  0.42         0.35    pgate, clkd, bot, vss
guard       nfet_01v8_lvt  3.69         0.35    gate, vdd, shunt, vss
discharge   nfet_01v8_lvt  3.69         0.35    shunt, clkb, vss, vss
inverter    n and p LVT    0.5 / 1      0.35    clkb from clk
delay       n and p LVT    0.5 / 1      0.35    clkd from clkb
boost       cap_mim_m3_1   10.62 x      --      top, bot (232 fF)
                           10.62
==========  =============  ===========  ======  ============================

``connect`` is drawn at 0.5 um because it is off with the whole supply across
it in power-down, where the LVT pMOS leaks 16 times less than at 0.35 um.
Every device is its own instance, 14 transistors and one capacitor.

Sizing
------

``bin/aquas size specs/sar10.tcl`` sizes the switch after the comparator, for
the switch-distortion allocation of the error budget (0.25 LSB rms,
``doc/budget.rst``) while driving one side of the array. Until the CDAC is
sized, that is the budget's array of 512 units of the specification's
``unit_area``, 16.57 pF. Every device figure comes from the gm/ID tables
(``doc/gmid.rst``) at tt, ss, ff and ff at 85 C, and the worst case sets each
size.

The main device is drawn at L = 0.35 um in fingers of at most 2 um, the width
at which the tables are swept. The kit's ngspice setting bins a multi-finger
device by its finger width, so the tables describe it. Its on-resistance at an
input level is 1 / (W gds) in deep triode, read at that input's VSB with the
bulk on vss and at the boosted gate-source voltage.

The boosted voltage comes from charge conservation on ``top`` and the gate.
In hold the boost capacitor Cb holds vdd and the gate is at vss. In track the
gate node carries the gate charge of the main and sample channels, Qch, which
the sizer integrates from cgg of the tables at the input's VSB, and the
capacitance of the helper drains to fixed nodes, Cf. In hold the gate sits a
whole input below the sources and half the supply below the main device's
drain, where the array returns between samples, so that overlap charge is paid
too. Then

``(Cb + Cf) Vgs + Qch(Vgs, vin) + Cgs vin + Cgd vdd / 2 = (Cb + Ctop) vdd - Cf vin``

which the sizer solves for Vgs at 25 input levels.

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
a secant on log error against log width until the worst case lies just inside
the allocation. Of the candidates the least area wins. The helpers are sized so:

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

The extracted layout adds capacitance on the boosted node. ``make wiring``
extracts it into ``sizes/switch_wiring.tcl``, split into capacitance to nodes
that stay put in track (rails, clocks, ``shunt``, ``feed``) on ``top`` and on
the gate, and capacitance to nodes that ride with the input (``bot``, ``in``,
``out``, ``pgate``), which acts as part of the boost. The sizer adds both. A
new layout changes the wiring and the wiring changes the sizes, so after a
change we run ``make resize views layouts wiring`` until the sizes repeat.
With the present generator that took five rounds, and the last rounds swap
between two sizes one grid step apart (fingers of 1.98 and 1.99 um, a
capacitor of 10.60 and 10.62 um). The committed wiring is the extraction of
the 1.98 um layout, from which the sizer gives the committed 1.99 um sizes.

On the extracted switch the boost still reads about 0.045 V below the
prediction, evenly over the input, and the schematic of the same sizes reads
0.02 V below it. We have not found where that charge goes. The turn-on is
slow on the extracted cell (the gate is 0.5 V over the input 10 ns after
``clk`` rises), and the first tracking phase after power-down boosts 2 % to
3 % higher than the later ones, so a loss at turn-on is the likely place. The
tracking error grows about with the square of the on-resistance, so at ss the
bench read 0.356 LSB rms on the design sized for the full 0.25 LSB, where the
sizer predicted 0.236. The main device is therefore sized for 0.6 of the
allocation (``error_guard``), from that measured ratio.

Predicted and measured
----------------------

The prediction is the sizing report of ``make sized``. The bench figures are
from ``signoff sim signoff/sar10.toml switch_tracking --corner CORNER`` on the
extracted layout of the committed sizes, in the work tree of this change on
top of commit 709c29c. The bench has no noise source, so the figures repeat.

=========  =========  =========  ========  ========  ========  =========
Case       Predicted  Bench      Predicted Bench     Predicted Bench
           error      error      HD3       HD3       Vgs at    Vgs at
           LSB rms    LSB rms    dBc       dBc       vdd (V)   vdd (V)
=========  =========  =========  ========  ========  ========  =========
tt         0.064      0.149      -74.2     -66.8     0.942     0.846
ss         0.142      0.204      -67.2     -64.1     0.892     0.834
ff         0.029      0.121      -80.9     -68.6     0.991     0.850
ff, 85 C   0.033      0.111      -79.8     -69.4     0.972     0.831
=========  =========  =========  ========  ========  ========  =========

The bench's Vgs is that of the third tracking phase of the step run. Every
row of the bench holds at every corner:

======================  ==========  ==========================================
Row                     Limit       Bench (tt, ss, ff; ff at 85 C)
======================  ==========  ==========================================
``switch_error``        0.25 LSB    0.149, 0.204, 0.121 LSB rms
``switch_hd3``          -62 dBc     -66.8, -64.1, -68.6 dBc
``switch_step``         0.25 LSB    1.1e-6, 3.5e-6, 1.0e-6 LSB
``switch_droop``        0.25 LSB    0.0004, 0.0004, 0.0004; 0.0028 LSB
``switch_first_boost``  0.99        1.025, 1.023, 1.031
``switch_oxide``        1.95 V      1.59, 1.51, 1.65 V
======================  ==========  ==========================================

The prediction reads low at every case, by 1.4 times at ss, where the switch
is sized, and by up to 4 times at ff, where the error is small. Beside the
boost, the sizer leaves out the charge that the channel returns to ``out`` at
turn-off and the clock that couples through the overlaps. In plain ngspice
runs of an earlier design (a 6.42 um main device, schematic, ff), an ideal
gate drive read 0.014 LSB rms and the whole switch 0.131 LSB rms, so at ff
most of the error comes from the gate drive's own dynamics, which the model
does not hold.

``tests/switch.test`` compares the predicted on-resistance with a direct
operating point of the committed main device at ss and 85 C, with the gate
1 V above the source at 0.1 V and 1.0 V. The tables read about 8 % above the
device, and the test holds them within 15 %, which the same device with its
bulk on the source misses by 36 %. It also checks the boost against a
capacitor divider worked out apart from the module in the test's comment, the
tracking model against the gain of an RC low-pass, the DFT against a record of
known harmonics, the worse case sized for in both orders, and the failures of
a sizes dict without a boost capacitor, with a negative width, with a device or
capacitor the kit lacks (``nokit``) and with a MIM side just outside 2 to
30 um.

The bench
---------

``switch_tracking`` (``xschem/switch_tracking.sch``) drives two switches of the
extracted cell into 16.57 pF each, the sampling capacitance that the sizer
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

The cell is 594 um2 with the committed sizes and passes drc, lvs and pex. The
extracted wiring of the critical nodes, with the largest couplings:

======  ========  ===================================================  =========
Net     Wiring    Largest couplings (fF)                               Devices
        fF                                                             fF
======  ========  ===================================================  =========
gate    6.4       vss 3.26, in 0.71, out 0.71, shunt 0.45, top 0.44    45
top     17.6      bot 12.59, vss 3.34, gate 0.44, feed 0.43, clk 0.30  232 (MIM)
out     4.6       in 3.52, gate 0.71, vss 0.30                         16570
======  ========  ===================================================  =========

The devices on the gate are the channels of the main and sample devices at
the common mode (40.4 fF) and the drains of ``guard`` and ``connect`` and the
gate of ``charge`` (4.9 fF), from the tables at ss. ``out`` has no coupling to
``clk`` or ``clkb`` above 0.01 fF, and the gate 0.03 fF to ``clk``. The first
layout of the switch, for a 5.97 um main device, carried 3.5 fF on the gate
and 1.3 fF on ``out``; both grew with the main device.

Simulation cost
---------------

The extracted switch holds 23 transistor instances, because Magic extracts
each finger of the main device as its own device. ``tclsh benches/runtime.tcl
bootstrap_switch build/extracted/bootstrap_switch.spice CORNER 32`` clocks it
at 1 MHz with the sine into the sampling capacitance; see ``doc/runtime.rst``.
