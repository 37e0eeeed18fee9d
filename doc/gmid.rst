gm/ID tables
============

Every sizing equation of AQUAS reads its device figures from gm/ID tables of
``nfet_01v8_lvt`` and ``pfet_01v8_lvt``. ``bin/aquas gmid`` sweeps them in
ngspice at every corner of ``signoff/sar10.limits.toml`` (process, supply and
temperature of the corner), at channel lengths of 0.35, 0.5, 1 and 2 um for
the nFET and 0.35, 0.5 and 1 um for the pFET, and at finger widths of 0.42,
0.55, 1, 2 and 5 um (0.56 um in place of 0.55 um for the pFET). ``-lengths``
adds more lengths to both devices. Each device, length, width and corner gives
one table, ``build/gmid/DEVICE_L_W_CORNER.tsv``, for example
``build/gmid/nfet_01v8_lvt_0.35_1_ss.tsv``, 210 tables in all. The sweep also
covers ``ff_hot``, the fast corner at 85 C, because the comparator is sized for
the noisier of ss and that case, and ``ss_27`` and ``ff_27``, ss and ff at
their own supply and 27 C, because the power-down leakage is judged at 27 C at
every corner (``::aquas::corners::leakage_cases``). The sizer sizes over tt,
ss, ff and ``ff_hot`` only. The summary and the plots below cover the three
locked corners.

A table is swept in VGS from 0 to the supply in 25 mV steps, at VDS of 0.025,
0.1, 0.2, 0.4, 0.6, 0.8, 1.0 V and the supply, and at VSB of 0, 0.2, 0.4, 0.6,
0.8, 1.0 V and the supply. The VSB axis is there for the sampling switch, whose
bulk stays at ``vss`` while its source follows the input (R3 in
``doc/design_review.rst``). For the pFET all three voltages are magnitudes.

Columns
-------

Figures per width are per um of W. Every device of the sweep has one finger
and the contacted junctions of the layout (``ad = as = W x 0.29 um``).

==========  =========  ===========================================================
Column      Unit       Meaning
==========  =========  ===========================================================
``id_w``    A/um       drain terminal current, with junction leakage and GIDL
``gm_id``   1/V        gm/ID
``gm_gds``  1          intrinsic gain
``gds_w``   S/um       output conductance
``cgg_w``   F/um       gate capacitance to all other terminals
``cgs_w``   F/um       gate-source capacitance, -dQg/dVs
``cgd_w``   F/um       gate-drain capacitance, -dQg/dVd
``cdd_w``   F/um       drain capacitance to all other terminals, with the junction
``ft``      Hz         gm / (2 pi cgg)
``gamma``   1          channel thermal noise as S_id / (4kT gm)
``sth_w``   A2/Hz/um   channel thermal noise density S_id
``ioff_w``  A/um       ``id_w`` at VGS = 0 for the row's VDS and VSB
==========  =========  ===========================================================

The capacitances are small-signal totals at 1 MHz, overlap and junction
included. ngspice's ``cgg`` and ``cgd`` operating-point parameters hold the
intrinsic part only (1.95 fF against 2.95 fF for a 2 um by 0.35 um nFET at
VGS = 0.3 V), so the sweep reads the gate and drain currents of an AC analysis
with one terminal driven at a time. gm and gds are the real parts of the same
currents. The thermal noise is the ``id`` generator of each device in ngspice's
noise analysis, so flicker noise is not in it. Below the gm/ID peak of a cold
or strongly back-biased table, leakage sets the drain current, and gm, gm/ID,
ft and gamma there describe the leakage rather than the channel. In deep
triode (VDS = 0.025 V) gamma compares S_id with a small gm and is no longer
the usual factor. S_id near 4kT gds is the figure to use there.

Finger widths
-------------

The kit's models are binned in width. In ``models_fet.spice`` of the
installed kit the nFET LVT bins are 0.42 to 1, 1 to 3, 3 to 5, 5 to 7 um and
wider, and the pFET LVT bins 0.42 to 0.55, 0.55 to 1, 1 to 3, 3 to 5, 5 to
7 um and wider, each with parameters of its own. On top of that, the threshold
shift of both devices carries a term in 1/W. A narrow device is therefore not
a slice of a wide one, and the converter has narrow ones. The comparator's
input pair has fingers of 1.47 um and one CDAC driver is 0.42 um wide. With
every lookup on the 2 um tables, the input pair's current came out 7 % high
and the 0.42 um driver's settling time 21 % short, which are the listed misses
``sizer-against-deck`` and ``cdac-driver-n1h`` in ``tests/misses.tcl``.

A lookup is now made at the device's own finger width. The figures per um of
a device differ from those of a wide one mostly by its edges, which scale as
1/W, so widths between two tables are interpolated linearly in 1/W. The table
below compares the lookup with ngspice on a single device at exactly that
width, at tt, L = 0.35 um, \|VGS\| = 0.55 V, \|VDS\| = 0.6 V and VSB = 0,
measured as the sweep measures it. These are the cases ``gmid-width-least``
and ``gmid-width-between`` of ``tests/gmid.test``, run in the uncommitted work
tree on top of commit bfada55. The 0.42 um rows sit on a table and check the
deck, and the 1.47 um rows lie between the 1 and 2 um tables.

=============  ======  ==================  ==========  ===========
Device         W (um)  ID/W table (uA/um)  ID/W error  gm/ID error
=============  ======  ==================  ==========  ===========
nfet_01v8_lvt  0.42    1.432               0.00 %      0.00 %
nfet_01v8_lvt  1.47    1.008               +0.13 %     0.00 %
pfet_01v8_lvt  0.42    5.404               0.00 %      0.00 %
pfet_01v8_lvt  1.47    4.899               +0.07 %     +0.10 %
=============  ======  ==================  ==========  ===========

cgg/W agreed within 0.06 % in every row. The tests allow 2 %.

The interpolation is weakest where it spans a bin edge with no table close to
it. We ran the same deck once more at 0.5, 0.8 and 3.5 um, outside the suite
and in the same tree. At 0.5 and 0.8 um every figure agreed within 0.7 %. At
3.5 um, between the 2 and 5 um tables and across the bin edge at 3 um, the
lookup gave the nFET 3.4 % too much ID/W, and the pFET 3.3 % too little ID/W,
4.0 % too much gm/ID and 2.5 % too little cgg/W. A table at 3 um would close
that gap if a device of the converter ever needs it.

The pFET is swept at 0.56 um in place of 0.55 um. At the ff corner the kit's
0.55 um pFET stops ngspice with ``Fatal: Pclm = -0.00701244 is not positive``
at any length of 1 um or more, and one such device would end the whole run of
its corner. An operating point of a single 0.55 um pFET at tt, ss, ff, fs
and sf and 27 C, for lengths from 0.35 to 4 um, failed only at ff at 1 um and
above. A 0.55 um device sits on the upper edge of the 0.42 to 0.55 um bin,
and 0.56 um falls into the next bin, which runs at every case of the sweep.

The pFET tables stop at 1 um of length because no pFET of the converter is
longer, which saves a quarter of the pFET sweep. The kit's fault has nothing
to do with that limit. A pFET 2 um long ran at every table width at tt, ss and
ff in the same check.

How a sweep runs
----------------

One ngspice run covers one device at one corner, with every length and width.
Its netlist holds a separate device for every VGS point, length and width,
each with its own gate and drain sources, and shared sources set VDS, VSB and
the AC drive. An nFET run at tt thus holds 980 devices, 49 VGS points for each
of 20 geometries. Each slice of VDS and VSB is an operating point, a noise
analysis and three AC analyses, and every plot is written whole to a raw file,
because looking up vectors by name costs ngspice more than the analyses. The
runs are spread over ``-jobs`` cores with one thread each and print their
progress at every quarter.

The deck uses the KLU solver. ngspice 45 refuses a noise analysis under KLU
("Noise simulation is not (yet) supported with 'option KLU'"), so the control
block switches to ``option sparse`` for each noise analysis and back to KLU
after it. The noise output is ``hnoise out 0 vdrain 1`` in place of the
behavioural source that summed every drain current before. The shared drain
source carries the sum of the drain currents, so each device's channel noise
reaches ``out`` with a transfer of 1 V/A either way. On a deck of three nFETs
at tt (two of 1 um by 0.35 um and one of 0.42 um by 0.5 um, ngspice 45, run by
hand) both outputs gave the same noise of each device to all seven printed
digits.

Each table carries a stamp of the sweep (axes, length, width, frequency,
columns), of the corner and of the kit's model files. ``aquas gmid`` sweeps
again only the runs whose tables are missing or whose stamp changed, and it
removes tables that the sweep no longer makes. ``make gmid`` calls it every
time, which costs about 2.6 s when nothing changed (``doc/runtime.rst``).

Lookup
------

The lookup works in the manner of the gm/ID starter kit. A quantity is asked
for at a length, a finger width, a VDS and a VSB, and either at a VGS or at a
gm/ID:

.. code-block:: tcl

   ::aquas::gmid::lookup build/gmid nfet_01v8_lvt ss id_w -l 0.35 -w 1.47 -gm_id 15 -vds 0.57
   ::aquas::gmid::lookup build/gmid nfet_01v8_lvt ss gds_w -l 0.5 -w 2 -vgs 1.0 -vds 0.025 -vsb 1.0

The same from the shell is ``bin/aquas lookup nfet_01v8_lvt ss id_w -l 0.35
-w 1.47 -gm_id 15 -vds 0.57``. The width has no default. VDS defaults to half
the supply and VSB to 0. Values are interpolated linearly in VGS, VDS and VSB,
linearly in L between the two nearest lengths, which is coarse between 0.5 and
1 um or between 1 and 2 um, and linearly in 1/W between the two nearest
widths. A gm/ID is turned into a VGS on the side of its peak towards strong
inversion, in each of the tables around the point. Any input outside the
tables fails with the range, a width below 0.42 um or above 5 um included, as
do a missing table, a set of tables that lacks one width at one of its
lengths, and a table whose rows are not on its grid. The quantity ``vgs``
gives the VGS itself.

Figures
-------

The plots are made by ``make gmid`` into ``build/gmid/DEVICE_gmid.png`` (gm/ID
against ID/W) and ``build/gmid/DEVICE_ft.png`` (ft against gm/ID), at a finger
width of 2 um (``plot_width`` in ``aquas/gmid.tcl`` and ``width`` in
``doc/gmid.gp``, which must be changed together), with every length at tt and
0.35 um at ss and ff. They are not committed.

.. image:: ../build/gmid/nfet_01v8_lvt_gmid.png
.. image:: ../build/gmid/nfet_01v8_lvt_ft.png
.. image:: ../build/gmid/pfet_01v8_lvt_gmid.png
.. image:: ../build/gmid/pfet_01v8_lvt_ft.png

``build/gmid/summary.txt`` gives every table at gm/ID = 15, VDS at half the
supply and VSB = 0, with the off current at VGS = 0 and VDS at the supply. The
two tables below are taken from it, first every length at 2 um and then every
width at 0.35 um and tt. It was written by ``taskset -c 0,1 bin/aquas gmid
signoff/sar10.limits.toml -jobs 2 -o /tmp/helper_gmid/tables`` in the
uncommitted work tree on top of commit bfada55, and it is the same as the
``build/gmid/summary.txt`` of that tree. The 2 um rows are the same as those of
the sweep at one width before (``.ci/run`` at commit 3de3507), so KLU and the
new noise output changed none of the figures shown.

=============  ======  ======  =======  ============  ========  ======  =====  =============  ==============
Device         Corner  L (um)  VGS (V)  ID/W (uA/um)  ft (GHz)  gm/gds  gamma  cgg/W (fF/um)  Ioff/W (pA/um)
=============  ======  ======  =======  ============  ========  ======  =====  =============  ==============
nfet_01v8_lvt  tt      0.35    0.631    4.573         5.00      63.5    1.73   2.166          0.772
nfet_01v8_lvt  tt      0.5     0.614    3.184         2.60      83.5    1.76   2.888          0.81
nfet_01v8_lvt  tt      1       0.576    1.509         0.67      81.7    1.77   5.352          0.517
nfet_01v8_lvt  tt      2       0.551    0.733         0.17      119.5   1.73   10.444         0.229
nfet_01v8_lvt  ss      0.35    0.608    2.919         3.31      63.3    1.76   2.086          8.66
nfet_01v8_lvt  ss      0.5     0.589    2.064         1.76      83.1    1.78   2.775          8.86
nfet_01v8_lvt  ss      1       0.546    1.006         0.46      81.2    1.79   5.142          6.38
nfet_01v8_lvt  ss      2       0.519    0.507         0.12      118.9   1.76   10.019         3.3
nfet_01v8_lvt  ff      0.35    0.660    7.273         7.57      61.5    1.61   2.263          0.00997
nfet_01v8_lvt  ff      0.5     0.645    5.005         3.91      81.3    1.66   3.031          0.0112
nfet_01v8_lvt  ff      1       0.617    2.511         1.05      80.5    1.71   5.637          0.0064
nfet_01v8_lvt  ff      2       0.596    1.229         0.26      119.0   1.73   11.022         0.00288
pfet_01v8_lvt  tt      0.35    0.252    0.226         0.58      13.9    0.52   0.925          2.95e+03
pfet_01v8_lvt  tt      0.5     0.365    0.207         0.36      22.3    0.65   1.344          192
pfet_01v8_lvt  tt      1       0.451    0.136         0.11      61.7    0.69   2.826          15.1
pfet_01v8_lvt  ss      0.35    0.214    0.125         0.32      13.7    0.54   0.928          5.05e+03
pfet_01v8_lvt  ss      0.5     0.314    0.112         0.20      22.0    0.63   1.330          599
pfet_01v8_lvt  ss      1       0.401    0.080         0.07      58.1    0.65   2.767          67.7
pfet_01v8_lvt  ff      0.35    0.312    0.419         1.07      14.0    0.50   0.926          656
pfet_01v8_lvt  ff      0.5     0.444    0.411         0.70      22.7    0.67   1.388          15.1
pfet_01v8_lvt  ff      1       0.530    0.259         0.20      65.4    0.74   3.005          0.685
=============  ======  ======  =======  ============  ========  ======  =====  =============  ==============

=============  ======  ======  =======  ============  ========  ======  =====  =============  ==============
Device         Corner  W (um)  VGS (V)  ID/W (uA/um)  ft (GHz)  gm/gds  gamma  cgg/W (fF/um)  Ioff/W (pA/um)
=============  ======  ======  =======  ============  ========  ======  =====  =============  ==============
nfet_01v8_lvt  tt      0.42    0.604    3.578         4.38      61.2    1.67   1.936          0.648
nfet_01v8_lvt  tt      0.55    0.619    3.916         4.64      68.0    1.72   1.999          0.6
nfet_01v8_lvt  tt      1       0.637    4.341         4.89      69.8    1.78   2.096          0.574
nfet_01v8_lvt  tt      2       0.631    4.573         5.00      63.5    1.73   2.166          0.772
nfet_01v8_lvt  tt      5       0.625    4.818         5.22      63.0    1.73   2.201          0.82
pfet_01v8_lvt  tt      0.42    0.210    0.201         0.52      13.8    0.52   0.911          5.81e+03
pfet_01v8_lvt  tt      0.56    0.240    0.248         0.66      12.0    0.58   0.882          3.23e+03
pfet_01v8_lvt  tt      1       0.253    0.239         0.63      14.5    0.61   0.902          2.4e+03
pfet_01v8_lvt  tt      2       0.252    0.226         0.58      13.9    0.52   0.925          2.95e+03
pfet_01v8_lvt  tt      5       0.303    0.308         0.82      13.8    0.57   0.895          840
=============  ======  ======  =======  ============  ========  ======  =====  =============  ==============

The nFET of 0.42 um carries 22 % less current a um than the one of 2 um at the
same gm/ID, and the figures do not move evenly with width because each bin has
parameters of its own.

Two figures matter for the design ahead. The pFET of 0.35 um leaks 2.9 nA/um
at tt and 5.1 nA/um at ss and 85 C with its gate at the source, and 5.8 nA/um
at tt when it is 0.42 um wide, so the reset and precharge devices of the
comparator and every pFET in the power-down path want a longer channel. gamma
of the nFET is 1.6 to 1.8 in moderate inversion, so noise estimates that take
2/3 are low by more than a factor of 2.

Power-down leakage
------------------

``aquas/leakage.tcl`` adds up the off current of the devices that hold the
whole supply in power-down. ``::aquas::leakage::sum`` reads ``ioff_w`` of each
device at its own finger width and length, at VGS = 0, VSB = 0 and VDS at the
supply of the case, and multiplies it by the finger width and the count. The
VDS axis of every table ends at the supply of its case, so the point lies on
the table and nothing is extrapolated. ``::aquas::leakage::check`` sums at
every case it is given, tt, ``ss_27`` and ``ff_27`` from
``::aquas::leakage::cases``, names the largest and fails when that exceeds the
limit. A device whose length, model or case has no table, or whose tables give
no positive off current, fails with its name and the case. A device in a
stack sees less than the supply but is counted as if it held all of it, so
the sum overstates the leakage of a stack.
