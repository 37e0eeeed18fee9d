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
switch      nfet_01v8_lvt  4 x 1.64     0.35    out, gate, in, vss
sample      nfet_01v8_lvt  0.42         0.35    bot, gate, in, vss
ground      nfet_01v8_lvt  0.42         0.35    bot, clkb, vss, vss
charge      pfet_01v8_lvt  0.42         1       top, gate, feed, top
block       pfet_01v8_lvt  0.42         1       feed, clk, vdd, top
connect     pfet_01v8_lvt  0.42         0.5     gate, pgate, top, top
release     pfet_01v8_lvt  0.42         0.35    pgate, clk, vdd, vdd
follow      nfet_01v8_lvt  0.42         0.35    pgate, clkd, bot, vss
guard       nfet_01v8_lvt  1.75         0.35    gate, vdd, shunt, vss
discharge   nfet_01v8_lvt  1.75         0.35    shunt, clkb, vss, vss
inverter    n and p LVT    0.5 / 1      0.35    clkb from clk
delay       n and p LVT    0.5 / 1      0.35    clkd from clkb
boost       cap_mim_m3_1   5.95 x       --      top, bot (74.4 fF)
                           5.95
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

For the sized array the loop started from the sizes that the sizer gave with
the wiring of the placeholder array's layout (4 x 1.64 um, a capacitor of
6.28 um). The extraction of that layout gave 4 x 1.67 um and 6.01 um, the
extraction of the next gave 4 x 1.64 um and 5.95 um, and the one after gave
the same devices again. One more round wrote the sizes file unchanged, so the
loop converged without swapping between two sizes, and the committed wiring
is the extraction of the committed layout. The smaller main device and
capacitor shortened the boosted node's wiring, though less than they shrank
its devices:

================================  ==================  ===============
Boosted node                      Placeholder array   Sized array
================================  ==================  ===============
Main device                       10 x 1.99 um        4 x 1.64 um
Gate wiring to fixed nodes        4.21 fF             2.26 fF
``top`` wiring to fixed nodes     4.32 fF             3.87 fF
Wiring to nodes that ride         14.54 fF            6.01 fF
Main and sample channels          40.4 fF             13.9 fF
Helper devices on the gate        4.9 fF              3.0 fF
Helper devices on ``top``         0.6 fF              0.6 fF
Boost capacitor                   232 fF              74.4 fF
================================  ==================  ===============

The wiring is that of ``sizes/switch_wiring.tcl`` as committed before and
after this change, the one before from the placeholder array's layout with
fingers of 1.98 um. The device capacitance is from the tables at ss, with the
channels at the common mode. The wiring to fixed nodes grew from 19 % to 35 %
of the device capacitance of the node.

On the extracted switch the boost reads below the prediction. In the third
tracking phase of the step run, with the input at vdd, the gate stands 0.065 V
to 0.165 V below the predicted gate over input at vdd (table below), where the
placeholder array's switch stood 0.06 V to 0.14 V below it. For that switch
the loss was about 0.045 V evenly over the input, and its schematic read
0.02 V below the prediction. We have not found where that charge goes. The
first tracking phase after power-down boosts 2.5 % to 3.5 % higher than the
later ones, so a loss at turn-on is the likely place. The tracking error grows
about with the square of the on-resistance, so at ss the bench read 0.356 LSB
rms on the placeholder array's design sized for the full 0.25 LSB, where the
sizer predicted 0.236. The main device is therefore sized for 0.6 of the
allocation (``error_guard``), from that measured ratio of 1.5.

On the sized array the bench reads 1.7 times the prediction at ss, above the
ratio the guard was set from. The switch still holds its allocation because
the sizer's secant on the main width, which aims at 0.95 of the guarded
0.15 LSB rms, overshoots and ends at 0.117 LSB rms, 0.78 of it. A main device
of about 5.6 um would predict 0.15 LSB rms and, at the ratio of 1.7, read about
0.26 LSB rms on the bench, over the allocation. The guard is unchanged.

Predicted and measured
----------------------

The prediction is the sizing report of ``make sized``. The bench figures are
from ``signoff sim signoff/sar10.toml switch_tracking --corner CORNER -j 2``
at tt, ss and ff, and with ``--corner ff --at temp=85`` for ff at 85 C, on the
extracted layout of the committed sizes driving 1.354 pF a side, in the work
tree of this change on top of commit db8fa64. The bench has no noise source,
so the figures repeat.

=========  =========  =========  ========  ========  ========  =========
Case       Predicted  Bench      Predicted Bench     Predicted Bench
           error      error      HD3       HD3       Vgs at    Vgs at
           LSB rms    LSB rms    dBc       dBc       vdd (V)   vdd (V)
=========  =========  =========  ========  ========  ========  =========
tt         0.052      0.173      -75.9     -65.5     0.869     0.756
ss         0.117      0.201      -68.9     -64.2     0.821     0.756
ff         0.025      0.181      -82.4     -65.2     0.917     0.753
ff, 85 C   0.026      0.154      -82.0     -66.6     0.894     0.729
=========  =========  =========  ========  ========  ========  =========

The predicted Vgs is ``gate_top`` of the sizes less vdd, and the bench's is
that of the third tracking phase of the step run. Every row of the bench holds
at every case:

======================  ==========  ==========================================
Row                     Limit       Bench (tt, ss, ff, ff at 85 C)
======================  ==========  ==========================================
``switch_error``        0.25 LSB    0.173, 0.201, 0.181, 0.154 LSB rms
``switch_hd3``          -62 dBc     -65.5, -64.2, -65.2, -66.6 dBc
``switch_step``         0.25 LSB    5.3e-6, 7.4e-6, 7.5e-6, 3.6e-4 LSB
``switch_droop``        0.25 LSB    0.0009, 0.0036, 0.0008, 0.0106 LSB
``switch_first_boost``  0.99        1.028, 1.025, 1.035, 1.032
``switch_oxide``        1.95 V      1.49, 1.42, 1.54, 1.53 V
======================  ==========  ==========================================

``switch_droop_ff_hot`` is the droop at ff and 85 C, 0.0106 LSB. The
prediction reads low at every case, by 1.7 times at ss, where the switch is
sized, and by up to 7 times at ff, where the error is small. The error of the
placeholder array's switch read 0.149, 0.204, 0.121 and 0.111 LSB rms, so the
sized array's smaller load hardly moved the bench at ss and raised it at tt
and ff, where most of the error is not the on-resistance. Beside the boost,
the sizer leaves out the charge that the channel returns to ``out`` at
turn-off and the clock that couples through the overlaps. In plain ngspice
runs of an earlier design (a 6.42 um main device, schematic, ff), an ideal
gate drive read 0.014 LSB rms and the whole switch 0.131 LSB rms, so at ff
most of the error comes from the gate drive's own dynamics, which the model
does not hold.

``tests/switch.test`` compares the predicted on-resistance with a direct
operating point of the committed main device at ss and 85 C, with the gate 1 V
above the source at 0.1 V and 1.0 V. The tables read 5 % above the device at
0.1 V and 7 % at 1.0 V, and the test holds them within 15 %, which the same
device with its bulk on the source misses by 36 %. It also checks the boost
against a capacitor divider worked out apart from the module in the test's
comment, the tracking model against the gain of an RC low-pass, the DFT against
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

The extracted switch holds 17 transistor instances, because Magic extracts
each of the four fingers of the main device as its own device. ``tclsh
benches/runtime.tcl bootstrap_switch build/extracted/bootstrap_switch.spice
CORNER 32`` clocks it
at 1 MHz with the sine into the sampling capacitance; see ``doc/runtime.rst``.
