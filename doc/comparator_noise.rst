Comparator noise bench
======================

The ``comparator_noise`` bench measures the input-referred noise of the
StrongARM comparator as the rms of a probit fitted to its decisions. The deck
finds the white input-referred density with ``.noise``, drives the differential
input with a ``trnoise`` source of that density in an otherwise noiseless
transient, and writes one decision per clock cycle. The post script
(``benches/comparator_noise.tcl``) fits the probit with ``aquas/probit.tcl`` and
prints the figures.

The testbench is drawn in xschem (``xschem/comparator_noise.sch``), and
``make benches``, which ``make`` runs, netlists it into the deck
``build/benches/comparator_noise.spice`` that signoff simulates. The sources and
the comparator ``xdut`` are drawn, and the parameters and the control section
are code blocks. So are the two hold resistors, because they reach nodes inside
``xdut`` that no wire can reach. ``outp`` and ``outn`` carry no-connect marks,
since only the control section reads them. The build fails on any xschem
warning, such as an open net or a missing symbol.

Operation
---------

The deck runs five analyses in one ngspice session:

1. ``op`` and ``.noise`` at the start of evaluation. The clock sits at its dc
   value vdd, both inputs at vdd/2, and two noiseless 10 ohm resistors hold
   ``mid_p`` and ``mid_n`` at vss, as the reset leaves them. The input pair
   is then in saturation and the latch is off, and the density is the
   differential noise current of the mid nodes over the transconductance. It is
   read at 30 MHz, above the flicker corner of the input pair. The run stops if
   a held node sits more than 50 mV above vss. The transients open the two
   resistors (1e15 ohm).
2. A noiseless transient at 1 mV input gives the decision time. Every timing
   of the later runs is a multiple of a quantum of one twelfth of it, which is
   also the ``trnoise`` sample step. A cycle is 20 quanta of evaluation, 20 of
   reset and one of edges.
3. At the lowest input common mode of a conversion,
   ``vdd/2 (1 - (2^-split - 2^-(bits-1)))``, where the last decision is made
   after the monotonic steps below the split MSBs have lowered the common
   mode (the comparator note, section Sizing), twelve noiseless transients
   halve an 8 mV range to find the comparator's threshold, and two more time
   the decision at half an LSB, ``vdd/2^bits``, above and below it. The
   parameter ``lowest`` moves the common mode there and puts half an LSB on
   the level source, a shift on the ramp source moves the input, and the
   noise runs go back to vdd/2. These runs hold ``clk`` high for 300 ns, so
   that a decision of up to 290 ns still reads as a figure and not as a
   failed run.
4. A pilot of 600 decisions on a ramp over four guessed sigmas either side of
   zero. The guess is the density integrated over half the decision time.
5. The main run of 6200 decisions at two levels, 1.57 sigma of the pilot
   either side of its offset. A probit learns most about sigma there.

The ``trnoise`` amplitude is ``density * sqrt(1 / (2 * quantum))``, so that its
one-sided density equals the ``.noise`` result. Every clock and level edge sits a
quarter quantum off the noise grid. An edge on a noise sample point stalls the
ngspice time step.

Decision record
---------------

The deck writes ``decisions.txt`` in the run folder. Its first line is
``# comparator_noise decisions N``, other lines starting with ``#`` are
comments, and each remaining line holds the sample time, the differential
input in volts and the decision (1 when ``outp`` is above ``outn`` at the end
of evaluation). The post script fails, with a message on stderr and no figures,
when the record is missing, has no valid header, holds any number of decisions
other than N, has a line that is not three numbers ending in 0 or 1, has every
decision the same, or when the fit does not converge in 60 Newton iterations.
A path given on its command line replaces ``$SIGNOFF_DIR/decisions.txt``, which
is how ``tests/comparator_noise.test`` feeds it the records in
``tests/cases/comparator_noise``.

Figures
-------

===================  ==============================================  ========
Figure               Meaning                                         Unit
===================  ==============================================  ========
``density_nv``       white input-referred density from ``.noise``    nV/rtHz
``sigma_mv``         probit rms, the spec row ``comparator_noise``   mV
``offset_mv``        input at which both decisions are equally       mV
                     likely
``sigma_se_pct``     standard error of ``sigma_mv``                  %
``decisions``        decisions in the fit                            count
``decision_ns``      decision time at 1 mV and mid supply, the       ns
                     rows ``comparator_decision`` and
                     ``comparator_decision_cold``
``offset_low_mv``    threshold at the lowest common mode             mV
``decision_low_ns``  the slower decision at half an LSB either side  ns
                     of that threshold, the rows
                     ``comparator_decision_low_cm`` and
                     ``comparator_decision_low_cm_cold``
===================  ==============================================  ========

``trnoise`` does not repeat from run to run, so two runs differ by about the
standard error. With 6800 decisions it is about 1.6 %, and the project row
``comparator_noise_error`` holds it at 2 % or less.

Why the mid nodes are held
--------------------------

Without the two resistors the DC solution with the clock high is the balanced
latch, where the comparator ends a tie. There the mid nodes sit near vdd, the
input pair is in the linear region and the latch devices and the inverters
all conduct and add noise with gain. During integration the latch is off, so
a density read at that point is a bound and not an estimate.

Note that the held point leaves out the noise of the latch devices after they
turn on. The figure is the noise of the input pair, filtered by the real
comparator in the transient.

Hand check of the density
-------------------------

``ngspice -b benches/comparator_start_op.spice`` (tt, the schematic netlist of
the committed sizes, the same held point) gives gm = 147.2 uS and ID =
18.71 uA for one side of the input pair (two devices), so gm/ID is 7.87. The
long-channel density ``sqrt(2 * 4kT * (2/3) / gm)`` is 12.3 nV/rtHz, against
13.3 nV/rtHz from the bench at tt on the extracted netlist. The ratio of 1.08
in density is 1.18 in power, so the kit's model behaves like gamma = 0.79
here, against the long-channel 2/3.

The integrated noise follows ``sigma^2 = 4kT gamma / ((gm/ID) C Vth)``. With
gamma = 0.79, C = 11.4 fF (the sizer's node at tt: 1.7 fF of load gate,
6.3 fF of wiring and 3.4 fF of device junctions) and Vth = 0.69 V, the rise at
which the latch pMOS carries the current of its side, this gives 0.46 mV at
tt, 54 % above the 0.298 mV of the bench (the mean of three runs). ``make noise`` computes the
same plain figure at every corner. The sizer adds the latch phase to it
(comparator note, Sizing) and predicts 0.336 mV.
