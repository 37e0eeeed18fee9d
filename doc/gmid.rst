gm/ID tables
============

Every sizing equation of AQUAS reads its device figures from gm/ID tables of
``nfet_01v8_lvt`` and ``pfet_01v8_lvt``. ``bin/aquas gmid`` sweeps them in
ngspice at every corner of ``signoff/sar10.limits.toml`` (process, supply and
temperature of the corner) and at channel lengths of 0.35, 0.5, 1 and 2 um.
``-lengths`` adds more. Each device, length and corner gives one table,
``build/gmid/DEVICE_L_CORNER.tsv``, for example
``build/gmid/nfet_01v8_lvt_0.35_ss.tsv``. The sweep also covers ``ff_hot``, the
fast corner at 85 C, because the comparator is sized for the noisier of ss and
that case. The summary and the plots below cover the three locked corners.

A table is swept in VGS from 0 to the supply in 25 mV steps, at VDS of 0.025,
0.1, 0.2, 0.4, 0.6, 0.8, 1.0 V and the supply, and at VSB of 0, 0.2, 0.4, 0.6,
0.8, 1.0 V and the supply. The VSB axis is there for the sampling switch, whose
bulk stays at ``vss`` while its source follows the input (R3 in
``doc/design_review.rst``). For the pFET all three voltages are magnitudes.

Columns
-------

Figures per width are per um of W. Every device of the sweep is 2 um wide with
one finger and the contacted junctions of the layout (``ad = as = W x 0.29
um``), because the kit's model bins change at 1, 3, 5 and 7 um.

==========  =======  ===========================================================
Column      Unit     Meaning
==========  =======  ===========================================================
``id_w``    A/um     drain terminal current, with junction leakage and GIDL
``gm_id``   1/V      gm/ID
``gm_gds``  1        intrinsic gain
``gds_w``   S/um     output conductance
``cgg_w``   F/um     gate capacitance to all other terminals
``cgs_w``   F/um     gate-source capacitance, -dQg/dVs
``cgd_w``   F/um     gate-drain capacitance, -dQg/dVd
``cdd_w``   F/um     drain capacitance to all other terminals, with the junction
``ft``      Hz       gm / (2 pi cgg)
``gamma``   1        channel thermal noise as S_id / (4kT gm)
``sth_w``   A2/Hz/um channel thermal noise density S_id
``ioff_w``  A/um     ``id_w`` at VGS = 0 for the row's VDS and VSB
==========  =======  ===========================================================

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

How a sweep runs
----------------

One ngspice run covers one device at one corner. Its netlist holds a separate
device for every VGS point and length, each with its own gate and drain
sources, and shared sources set VDS, VSB and the AC drive. Each slice of VDS
and VSB is an operating point, a noise analysis and three AC analyses, and
every plot is written whole to a raw file, because looking up vectors by name
costs ngspice more than the analyses. The runs are spread over ``-jobs`` cores
with one thread each and print their progress at every quarter.

Each table carries a stamp of the sweep (axes, width, lengths, frequency,
columns), of the corner and of the kit's model files. ``aquas gmid`` sweeps
again only the runs whose tables are missing or whose stamp changed, and it
removes tables that the sweep no longer makes. ``make gmid`` calls it every
time, which costs about a second when nothing changed.

Lookup
------

The lookup works in the manner of the gm/ID starter kit. A quantity is asked
for at a length, a VDS and a VSB, and either at a VGS or at a gm/ID:

.. code-block:: tcl

   ::aquas::gmid::lookup build/gmid nfet_01v8_lvt ss id_w -l 0.35 -gm_id 15 -vds 0.57
   ::aquas::gmid::lookup build/gmid nfet_01v8_lvt ss gds_w -l 0.5 -vgs 1.0 -vds 0.025 -vsb 1.0

The same from the shell is ``bin/aquas lookup nfet_01v8_lvt ss id_w -l 0.35
-gm_id 15 -vds 0.57``. VDS defaults to half the supply and VSB to 0. Values
are interpolated linearly in VGS, VDS and VSB, and linearly in L between the
two nearest tables, which is coarse between 0.5 and 1 um or between 1 and 2 um.
A gm/ID is turned into a VGS on the side of its peak towards strong inversion.
Any input outside the table fails with the range, as do a missing table and a
table whose rows are not on its grid. The quantity ``vgs`` gives the VGS
itself.

Figures
-------

The plots are made by ``make gmid`` into ``build/gmid/DEVICE_gmid.png`` (gm/ID
against ID/W) and ``build/gmid/DEVICE_ft.png`` (ft against gm/ID), with every
length at tt and 0.35 um at ss and ff. They are not committed.

.. image:: ../build/gmid/nfet_01v8_lvt_gmid.png
.. image:: ../build/gmid/nfet_01v8_lvt_ft.png
.. image:: ../build/gmid/pfet_01v8_lvt_gmid.png
.. image:: ../build/gmid/pfet_01v8_lvt_ft.png

The table below is ``build/gmid/summary.txt`` at gm/ID = 15, VDS at half the
supply and VSB = 0, with the off current at VGS = 0 and VDS at the supply. It
was written by ``bin/aquas gmid signoff/sar10.limits.toml -jobs 2 -o
build/gmid`` (``make gmid``) at every corner of the limits file, by ``.ci/run``
in a clean clone at commit 3de3507.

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
pfet_01v8_lvt  tt      2       0.461    0.065         0.03      119.9   0.71   5.634          2.81
pfet_01v8_lvt  ss      0.35    0.214    0.125         0.32      13.7    0.54   0.928          5.05e+03
pfet_01v8_lvt  ss      0.5     0.314    0.112         0.20      22.0    0.63   1.330          599
pfet_01v8_lvt  ss      1       0.401    0.080         0.07      58.1    0.65   2.767          67.7
pfet_01v8_lvt  ss      2       0.412    0.041         0.02      111.4   0.68   5.426          14.7
pfet_01v8_lvt  ff      0.35    0.312    0.419         1.07      14.0    0.50   0.926          656
pfet_01v8_lvt  ff      0.5     0.444    0.411         0.70      22.7    0.67   1.388          15.1
pfet_01v8_lvt  ff      1       0.530    0.259         0.20      65.4    0.74   3.005          0.685
pfet_01v8_lvt  ff      2       0.541    0.122         0.05      131.8   0.78   6.263          0.0956
=============  ======  ======  =======  ============  ========  ======  =====  =============  ==============

Two figures matter for the design ahead. The pFET of 0.35 um leaks 2.9 nA/um
at tt and 5.1 nA/um at ss and 85 C with its gate at the source, so the reset
and precharge devices of the comparator and every pFET in the power-down path
want a longer channel. gamma of the nFET is 1.6 to 1.8 in moderate inversion,
so noise estimates that take 2/3 are low by more than a factor of 2.
