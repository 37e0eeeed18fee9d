Error budget
============

The sizer shares the error that ``sar10`` may make among its sources the way
SAR ADC in 22 nm FDSOI, section 3.1 (Error Budget) does: the sources are taken
as uncorrelated, so their powers add. ``bin/aquas budget specs/sar10.tcl``
prints the table below and writes the same figures as a Tcl dict to
``build/budget/sar10.tcl``. ``bin/aquas size`` works out the budget first and
stops when it fails.

The specification ``specs/sar10.tcl`` holds the design's own targets. The
corners, the ENOB target and the comparator noise limit are read from
``signoff/sar10.limits.toml``, and the capacitor figures from the kit.

Sources
-------

Every source is a noise power in LSB^2, with the LSB of the differential
full scale of 2 vdd (2.344 mV at 1.2 V and 10 bit).

=================  ===============================================================
Source             Power
=================  ===============================================================
quantisation       1/12
kT/C               2 kT / C_side, the sampled noise of both sides. C_side is
                   2^(N-1) units, each a square MIM capacitor of ``unit_area``
comparator         the allocation ``comparator_noise`` squared
CDAC mismatch      the mean square over all codes of the weight errors of both
                   sides, each side normalised to its own total, with the
                   kit's unit sigma
settling           the residual of the largest step after ``settling_tau``
                   time constants, 2^(N-1) exp(-k) LSB, taken as a fixed error
switch distortion  the allocation ``switch_distortion`` squared
=================  ===============================================================

The sum gives the SNDR for a sine at ``signal.amplitude`` of full scale, and
ENOB = (SNDR - 1.76) / 6.02. The budget fails, naming the entry, when an
allocation is missing, zero or negative, when the comparator allocation is above
the limit of the ``comparator_noise`` row, when ``settling_tau`` is below
ln(2^N), and when the ENOB falls below the ``enob`` row, where the message names
the largest source.

The kit's MIM model gives a mismatch of ``sw_mm_cmim`` = 0.47 % times the square
root of the area in um^2, and 2 fF/um^2 with 0.15 um added to each side. The
plan assumed 2.8 %. With the kit's figure the 15 um^2 unit that the plan chose
for matching leaves the CDAC term far below its 0.15 LSB allocation, so the
unit capacitor will be set by kT/C and by the array's area and power, in the
CDAC sizing.

The sar10 budget
----------------

``bin/aquas budget specs/sar10.tcl``, at 27 C, in the work tree of the change
that added the sizer on top of commit 755e24c:

=================  ========  ========  ========
Source             LSB^2     LSB rms   mV rms
=================  ========  ========  ========
quantisation       0.083333  0.2887    0.677
kT/C               0.000091  0.0095    0.022
comparator         0.036864  0.1920    0.450
CDAC mismatch      0.000233  0.0153    0.036
settling           0.063080  0.2512    0.589
switch distortion  0.062500  0.2500    0.586
sum                0.246101  0.4961    1.163
=================  ========  ========  ========

The unit is 32.4 fF and each side of the array 16.6 pF. The sum gives an SNDR
of 56.35 dB and 9.07 bit, 0.57 bit above the 8.5 bit of the ``enob`` row, which
allows 1.72 mV rms in total. Settling and switch distortion are the largest
allocations after quantisation, and both are still to be designed to.
``tests/budget.test`` checks every line of this table, and an 8 bit, 1.8 V
specification, against hand calculations.
