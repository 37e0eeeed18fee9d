Error budget
============

The error that ``sar10`` may make is shared among its sources the way SAR ADC
in 22 nm FDSOI, section 3.1 (Error Budget) does. The sources are taken as
uncorrelated, so their powers add. ``bin/aquas budget specs/sar10.tcl`` prints
the budget of the allocations and writes the same figures as a Tcl dict to
``build/budget/sar10.tcl``. ``bin/aquas size`` works out the same budget
first and stops when it fails.

The allocations are the design's own targets and are held in the ``budget``
entry of ``specs/sar10.tcl``. The corners, the ENOB target and the comparator
noise limit are read from ``signoff/sar10.limits.toml``. The MIM figures of the
kit are carried in the result for the CDAC step of the sizer. They are
2 fF/um^2 with 0.15 um added to each side, and a mismatch of 0.47 % over the
square root of the area in um^2.

Sources
-------

Every source is a noise power in LSB^2. The LSB is that of the differential
full scale of 2 vdd, 2.344 mV at 1.2 V and 10 bit.

=================  ===============================  ==================================
Source             Power                            Set by
=================  ===============================  ==================================
quantisation       1/12                             the resolution
kT/C               (``kt_c`` / LSB)^2               ``budget.kt_c``, the sampled noise
                                                    of both sides in V rms
comparator         (``comparator_noise`` / LSB)^2   ``budget.comparator_noise`` in V rms
CDAC mismatch      ``cdac_error`` squared           ``budget.cdac_error`` in LSB rms
settling           (2^(N-1) exp(-k))^2              ``budget.settling_tau``, k time
                                                    constants for the largest step
switch distortion  ``switch_distortion`` squared    ``budget.switch_distortion`` in
                                                    LSB rms
=================  ===============================  ==================================

The sum gives the SNDR for a sine at ``signal.amplitude`` of full scale, and
ENOB = (SNDR - 1.76) / 6.02. The settling residual is taken as a fixed error.

The kT/C and CDAC allocations are what the CDAC step sizes the array to. Its
unit capacitor is the largest of four floors. The kT/C floor is the least unit
for which 2kT / C_side stays within ``kt_c`` squared at the temperature of the
tt corner, with C_side = 2^(N-1) units. The error floor is the least unit whose
rms error over the matching Monte Carlo stays within ``cdac_error``. The other
two are the DNL limit of that Monte Carlo and the least width of the MIM rule.
The analytic mean square mismatch over all codes is no longer part of the
budget and is kept as the check of the Monte Carlo.

Checks
------

The budget fails with a message that names the entry when

* an allocation is missing, is not a number, or is zero or negative,
* ``cdac.split`` is not a whole number of at least 0, or is above N - 2, since
  every split capacitor has to halve into whole units,
* the comparator allocation is above the limit of the ``comparator_noise`` row,
* ``settling_tau`` is below ln(2^N),
* the ENOB falls below the ``enob`` row, where the message also names the
  largest source.

A specification that still gives ``budget.unit_area`` is refused as holding an
unknown entry.

The sar10 budget
----------------

The table was printed by ``bin/aquas budget specs/sar10.tcl`` at 27 C, in the
work tree of this change on top of commit db8fa64.

=================  ========  ========  ========
Source             LSB^2     LSB rms   mV rms
=================  ========  ========  ========
quantisation       0.083333  0.2887    0.677
kT/C               0.001165  0.0341    0.080
comparator         0.036864  0.1920    0.450
CDAC mismatch      0.022500  0.1500    0.352
settling           0.063080  0.2512    0.589
switch distortion  0.062500  0.2500    0.586
sum                0.269442  0.5191    1.217
=================  ========  ========  ========

The sum gives an SNDR of 55.96 dB and 9.00 bit, 0.50 bit above the 8.5 bit of
the ``enob`` row, which allows 1.72 mV rms in total. Settling and switch
distortion are the largest allocations after quantisation. The budget tests
check every line of this table, and an 8 bit, 1.8 V specification, against
hand calculations.

Budget of the sized array
-------------------------

``bin/aquas size`` prints the budget a second time once the array is sized.
The kT/C row is then 2kT / C_side of the sized array at the tt temperature,
and the CDAC row is the square of the array's rms error from the matching
Monte Carlo. Below the table the unit capacitor, one side of the array and
the switching power of the array at tt and ff are given.

The table below was printed by ``bin/aquas size specs/sar10.tcl -o
/tmp/budget-sizes.tcl``, in the same work tree.

=================  ========  ========  ========
Source             LSB^2     LSB rms   mV rms
=================  ========  ========  ========
quantisation       0.083333  0.2887    0.677
kT/C               0.001114  0.0334    0.078
comparator         0.036864  0.1920    0.450
CDAC mismatch      0.003156  0.0562    0.132
settling           0.063080  0.2512    0.589
switch distortion  0.062500  0.2500    0.586
sum                0.250047  0.5000    1.172
=================  ========  ========  ========

=================  ==========
Figure             Value
=================  ==========
SNDR               56.28 dB
ENOB               9.06 bit
margin             0.56 bit
unit capacitor     2.645 fF
array side         1.354 pF
CDAC power, tt     1.611 uW
CDAC power, ff     1.777 uW
=================  ==========

The unit is set by the least width of the MIM rule, 1 um, just above the
0.98 um of the kT/C floor. Its kT/C and CDAC error therefore come out below
their allocations, and the sized array gains about 0.06 bit on the budget of the
allocations.
