Design review
=============

This page keeps the findings of the reviews of the ``sar10`` plan, each with
the test or run that covers it. A finding whose part is not built yet stays
open in ``signoff/pending`` under the row of that part.

First review of the plan
------------------------

The first review was done by reading and hand calculation. Severity is high
where the finding would let a block miss a limit, or let sign-off pass such a
block, and medium where it would only make a run fail or cost time.

.. list-table::
   :header-rows: 1
   :widths: 5 31 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Test or run, or the part that will cover it
   * - R1
     - The extracted converter (about 300 transistors, 1024 conversions at
       ss) takes about 45 CPU minutes a corner, so three corners on a 2-core
       CI machine overrun its 60 minutes.
     - high
     - The benches are budgeted as conversions x timepoints x iterations x
       instances x the time an instance and iteration. The converter is held
       to 0.9 CPU-s a conversion, and every bench sets ``minutes``.
     - Partly, and over budget. ``benches/runtime.tcl`` on the extracted
       comparator gives 1.8 us an instance and iteration and 34 timepoints a
       decision. The first converter, 508 transistors on its schematic
       netlists, was timed on the ``conversion`` bench at ss, 32 conversions:
       2938 timepoints and 10.0 CPU-s a conversion, 7.9 CPU-s with
       ``bypass=1``, which gives the same codes (``doc/runtime.rst``, The
       converter). That is eleven to fourteen times the 0.7 CPU-s of the
       revised plan.
       The locked pending list takes no row for it, so it stands in that
       note.
   * - R2
     - Halving the added load capacitors need not take the comparator past
       0.5 mV, and a fit of 2000 decisions scatters by about 4 %, so a
       design near the limit fails some CI runs.
     - high
     - The bench takes 6800 decisions for a standard error near 1.6 %. The
       noise prediction reports the added share of each integrating node and
       the noise of the design and of the halved design at every corner. The
       comparator is to be sized at ss for 0.45 mV, with the node's own
       capacitance small.
     - Partly. The project row ``comparator_noise_error`` holds the standard
       error at 2 % or less in every sign-off run. ``bin/aquas size`` sizes
       the comparator for 0.45 mV at the noisier of ss and ff at 85 C and
       reports the share, the noise of the design and of the halved design at
       every corner, and ``tests/sizer.test`` holds its prediction at ss
       within 15 % of the bench. The fault ``half_load_caps`` now halves the
       load in the sizer's equation. On the sized comparator it read
       0.367 mV at ss and 0.417 mV at ff and 85 C, against 0.348 and
       0.393 mV for the design, see below. On the comparator timed at the
       lowest common mode the added capacitance is below what the least load
       device gives, so the faulted sizer keeps the load and picks a wider
       tail. It reads 0.340 mV at ss and 0.416 mV at ff and 85 C, against
       0.344 and 0.404 mV for the design (comparator note, section Proof
       fault), and is still not caught. It stays open as
       ``aquas:fault:half_load_caps``.
   * - R3
     - At ss and 1.14 V, with the source of the sampling switch near 1.08 V,
       body effect nearly doubles its on-resistance. The tracking error then
       depends on the input, with HD3 near -52 to -55 dBc against -62 dBc.
     - high
     - The gm/ID tables get a VSB axis, and the switch is sized at ss with the
       boosted gate after charge sharing and the source at the top of the
       range.
     - Yes. The gm/ID tables have a VSB axis up to the supply
       (``doc/gmid.rst``). ``bin/aquas size`` sizes the switch with the
       body on vss at the boosted gate after charge sharing, for a full-swing
       step and for the tracking error of the 0.484 MHz sine at every case
       (``doc/bootstrap_switch.rst``). ``tests/switch.test`` compares the
       predicted on-resistance with a direct operating point at 0.1 V and
       1.0 V, tightly enough that the bulk tied to the source fails. The
       ``switch_tracking`` bench holds the tracking error, its HD3 and the
       step in the project rows ``switch_error``, ``switch_hd3`` and
       ``switch_step`` at every corner, on the extracted switch.
   * - R4
     - In standby at ff, 27 C and 1.26 V every node behind an nMOS footer
       drifts to vdd. The comparator clock rises, the comparator leaves reset,
       and ``done`` reads high.
     - high
     - Every signal that leaves the footered domain is forced to its
       power-down state by ``pd`` on the real rails. Only blocks whose
       power-down state is high sit behind the footer, and every bottom-plate
       driver outputs high.
     - Partly. The SAR logic forces every signal that leaves it through
       devices on the real rails, and its footer sits only under the slices
       and their ``dec`` gates (``doc/sar_logic.rst``, Power-down).
       ``tests/logic.test`` (``logic-power-down-states``) finds the
       comparator clock, ``trk`` and ``done`` low and every plate high from
       the transistors with ``pd`` high, and the ``powerdown`` bench, entered
       from a running conversion, holds them in the rows
       ``powerdown_clkc_low``, ``powerdown_switches_off``,
       ``powerdown_drivers_high`` and ``powerdown_done_low`` at tt, ss and ff
       on the schematic. The standby bench itself belongs to
       ``sar10:spec:standby*``.
   * - R5
     - At ss, with ``pd`` released 25 ns before a rising ``clk`` edge, boost
       capacitors that charge only in the first low half-period spoil the
       first sample, and the first valid ``done`` comes near 2.005 us.
     - high
     - The boost capacitors stay charged through power-down by devices that
       ``pd`` does not cut. The wakeup bench releases ``pd`` around each
       ``clk`` edge at +0.9 and -0.9 of full scale and reports every case.
     - Partly. The switch keeps its boost capacitor at vdd in hold through
       ``ground``, ``charge`` and ``block``, which sit on the real rails, and
       ``pd`` only holds ``clk`` low. The ``switch_tracking`` bench starts
       from the operating point with ``clk`` low and compares the gate over
       the input in the first tracking phase with the third (project row
       ``switch_first_boost``, at least 0.99); the first reads 1 % to 4 %
       higher at every corner. The wakeup bench, with its check against a
       hand timeline, belongs to ``sar10:spec:first_code*``.
   * - R6
     - With monotonic switching below the split MSBs each decision moves one
       capacitor on one side. A bench that steps pairs reads about 0.7 of the
       true DNL, so 0.6 LSB reads 0.42 LSB and passes.
     - high
     - ``cdac_weights`` steps every bottom plate of each side on its own and
       computes the code transitions through the decision tree of the
       switching scheme.
     - Partly. The ideal model of the array in ``aquas/cdac.tcl`` computes
       every code's range through the decision tree of the switching scheme,
       and ``tests/cdac.test`` holds it to a hand calculation with opposite
       errors on the two sides. With w_p5 = 32.2 and w_n5 = 31.8 units it
       gives -0.175 LSB, because each side is scaled to its own total, and
       -0.2 LSB when the dummies hold both sides at 512 units. The bench
       itself belongs to ``sar10:spec:dnl*``.
   * - R7
     - At ff and 27 C the virtual ground behind the footer charges through
       nanoamps for several microseconds, so a mean current taken after 2 us
       reads about 1.5 uA against a settled leakage of nanoamps.
     - medium
     - The standby bench reports the current only when its last two averaging
       windows agree within 5 %, and fails with a message otherwise.
     - Not built yet. The bench at ff, entered mid-conversion and run to
       50 us, belongs to ``sar10:spec:standby*``.
   * - Lesser
     - Split-monotonic switching of the three MSBs needs about twice the
       energy of monotonic switching on those bits, so the array takes about
       480 rather than 255 unit-capacitor Vref^2 a conversion.
     - low
     - The plan's power estimate was raised to about 26 uW at tt and 40 uW at
       ff, still inside 60 uW.
     - Partly. The array's own model (``doc/cdac.rst``) gives 423 rather
       than 480 unit-capacitor Vref^2 a conversion, returning the plates
       included, so 1.6 uW at tt and 1.8 uW at ff with the 2.645 fF unit of
       ``bin/aquas size``. The power figure of the ``dynamic`` bench at every
       corner belongs to ``sar10:spec:power*``.

Proof fault and noise statistics
--------------------------------

The proof fault ``half_load_caps`` (``tests/faults/half_load_caps.patch``)
keeps one of the two load gate capacitors on each mid node. It is a
``[[fault]]`` entry of ``signoff/sar10.toml`` that must fail
``spec:comparator_noise``, and it is not caught by the hand-sized comparator.
The halved design stays near 0.24 mV at ss, less than half the 0.5 mV limit,
because the added capacitors are only 62 % of the integrating node. The entry
is therefore planted only by ``signoff run --release``, and the pending row
``aquas:fault:half_load_caps`` stays open until the sizer sizes the comparator
to its 0.45 mV allocation (``aquas:size:comparator``). It was run once as a
plain fault entry, in a copy of commit e738f35 with the entry added, by
``signoff run signoff/sar10.toml``: the fault check failed with "no item of
spec:comparator_noise went from pass to fail", and the patched copy read
0.2428 mV at ss, its worst corner.

To see how steady the noise figure is, ``signoff sim signoff/sar10.toml
comparator_noise --corner ss -j 1`` was run three times in clean copies of
commit e738f35 and three times in copies with the fault patch applied and
``make views layouts`` run, all on the extracted layout. These copies still ran
the hand-written deck of that commit, which the xschem testbench now replaces
with the same circuit and control section. Each command also
runs the case ``ss temp=85`` of the project row ``comparator_noise_ff_hot``,
which is the same point (ss is already at 85 C) and so a second independent
run. Its figures are given as well.

=======  =========  ==============  ===================  ==============
Copy     Run        ``sigma_mv``    Standard error of    Repeat at
                    at ss (mV)      the fit (%)          ss, 85 C (mV)
=======  =========  ==============  ===================  ==============
clean    1          0.2009          1.62                 0.2060
clean    2          0.2035          1.69                 0.2010
clean    3          0.2090          1.63                 0.2062
halved   1          0.2375          1.64                 0.2467
halved   2          0.2466          1.61                 0.2433
halved   3          0.2364          1.60                 0.2495
=======  =========  ==============  ===================  ==============

The three clean figures have a mean of 0.2045 mV and a standard deviation
of 2.0 %, and the three halved ones 0.2402 mV and 2.3 %, against the 1.6 %
that the fit reports. With the repeats (six figures each) the deviations are
1.6 % and 2.2 %. Three or six runs cannot tell such deviations from 1.6 %, so
we read the fit's standard error as the scatter of one run. Every clean figure
lies at least 85 standard errors below 0.5 mV and every halved figure at least
64, so both stand well clear of the limit, and the fault cannot be caught by
this design in any run. Halving the loads raised the noise by a factor of 1.17,
against 1.21 from the prediction below.

Predicted noise of the design and of the halved design
------------------------------------------------------

``make noise`` (``bin/aquas noise sizes/sar10.tcl``, in the work tree of this
change on top of commit e738f35) predicts the noise at every corner from the
sizes, the kit's device capacitances and the extracted wiring. The bench
figures at tt, ff and ff at 85 C are those of commit 0709bbc in the README,
and at ss the mean of the three clean runs above.

==========  ========  =======  ==========  ===========  ==========
Case        Added     Node     Predicted   Predicted    Bench
            share     (fF)     sigma (mV)  halved (mV)  (mV)
==========  ========  =======  ==========  ===========  ==========
tt          63 %      45.8     0.217       0.262        0.178
ss          62 %      45.9     0.247       0.297        0.205
ff          64 %      45.9     0.176       0.214        0.144
ff, 85 C    63 %      45.9     0.310       0.375        0.239
==========  ========  =======  ==========  ===========  ==========

The prediction reads 20 % to 30 % above the bench at every corner, and 24 %
above the halved design at ss (0.297 against 0.240 mV). This is tight enough
to catch a factor of 2 or a swapped share, and ``tests/noise.test`` holds the
prediction at tt within 35 % of the bench. The comparator note gives the
method in its section Predicted noise.

The sized comparator and the proof fault
----------------------------------------

The sizer (``bin/aquas size specs/sar10.tcl``) sized the comparator to its
0.45 mV allocation at ff and 85 C, its noisier sizing case, with the smallest
core that decides half an LSB in time (``doc/comparator.rst``). The node fell
from 46 fF to 13.9 fF, and the added capacitors are 4.4 fF of it, a share of
32 %. Most of the rest is wiring: 8.2 fF on each mid node, with the capacitor
to its mirror counted twice, against 11.4 fF in the hand-sized layout. The fault patch
now halves the added capacitance in the sizer's load-capacitor equation, so
sizes, netlist and layout are all rebuilt from the halved load.

In a copy of the work tree of that change (on top of commit 755e24c) with the
patch applied and ``make resize views layouts benches`` run, ``signoff sim
signoff/sar10.toml comparator_noise --corner C`` for tt, ss and ff gave:

==========  ==========  ===========  ==========
Case        Design      Halved       Ratio
            (mV)        (mV)
==========  ==========  ===========  ==========
tt          0.306       0.322        1.05
ss          0.348       0.367        1.05
ff          0.253       0.270        1.07
ff, 85 C    0.393       0.417        1.06
==========  ==========  ===========  ==========

The design figures are from ``signoff run signoff/sar10.toml`` in the same work
tree without the patch. The repeat of ss at 85 C in the halved copy read
0.375 mV. The fault is not caught at any corner. With a share of 32 %, halving
the loads can raise the noise by only about 8 % (the prediction gives 0.426
against 0.396 mV at ss), and at ss no halving of any share could take
0.348 mV past 0.5 mV, because that needs the node to shrink by more than a
factor of 2. At ff and 85 C the added capacitors would need 76 % of the node.
We do not make the comparator noisier so that the fault is caught, so
``half_load_caps`` stays planted only at a release and its pending row gives
these figures.

Second review of the plan
-------------------------

The four cases of the second review were found by reading. The one that
concerns a block that exists today (case 3) was simulated. The others concern
the SAR logic and the converter benches, which are not built, so their rules
stand in the pending rows of those parts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 46

   * - Case
     - Failing case
     - Status
     - Fix, and the test or run that covers it
   * - 1
     - Releasing ``pd`` while ``clk`` is low looks like the start of a
       conversion, so the self-timed loop converts the leaked top plates and
       raises ``done`` with a meaningless code. The ``wakeup`` bench skips that
       code because it waits for a code near the settled one.
     - held on the schematic
     - The loop may start only after a tracking phase has taken place since
       ``pd`` fell: ``pd`` clears the latch ``armed``, which only ``trk`` sets,
       and the comparator clock needs it. The ``powerdown`` bench releases
       ``pd`` while ``clk`` is low and stopped and holds the row
       ``powerdown_no_early_done`` (no ``done`` before the first falling
       ``clk`` edge) at tt, ss and ff. The ``wakeup`` bench with its rule
       stays in the pending row ``sar10:spec:first_code*``. A tracking phase
       of any length arms the loop, so a release of ``pd`` late in a high
       phase of ``clk`` can give a wrong first code, and the next code is right.
   * - 2
     - The port table holds ``data`` until the next conversion ends, while the
       power-down text forces ``data`` to a fixed state. A microcontroller that
       raises ``pd`` right after ``done`` then reads a constant, which is a
       legal code, and no bench reads ``data`` after ``pd`` rises.
     - held on the schematic
     - The output register stays static on the real rails, its load input is
       blocked by ``pd`` and its contents are not cleared. The ``powerdown``
       bench raises ``pd`` in the middle of a conversion and reads ``data``
       before and after, in the row ``powerdown_data_kept`` at tt, ss and ff.
   * - 3
     - The comparator is sized and checked at ss (85 C) and ff (-40 C), but
       ff at 1.26 V and 85 C lies inside the specified ranges and is noisier.
     - held, within the limit
     - Run on the extracted comparator with ``signoff sim signoff/sar10.toml
       comparator_noise --corner ff --at temp=85`` (commit ed7224a, 5600
       decisions): 0.239 mV at ff and 85 C against 0.211 mV at ss, so the
       fast and hot case is indeed the noisiest. It stays well inside 0.5 mV.
       The case is the project row ``comparator_noise_ff_hot`` in
       ``signoff/sar10.toml``, which every sign-off run checks.
   * - 4
     - A transient has no device noise, so the ``dynamic`` bench would sign off
       ENOB on quantisation, settling and distortion alone. Comparator noise
       within its own row can take the true ENOB below 8.5 bit with every row
       met.
     - not built yet
     - The ``dynamic`` post script must add the comparator noise measured at
       that corner and the kT/C noise, as power, to the noise and distortion
       before it computes SNDR and ENOB. The rule is in the pending row
       ``sar10:spec:enob*``.

Unit capacitor and the kit's mismatch (case 7)
----------------------------------------------

The plan first took 2.8 % over the square root of the area as the MIM
mismatch. That figure is the global spread of the area capacitance, which
moves every unit together. The kit's mismatch model (``sw_mm_cmim`` in the
continuous models that signoff simulates) gives 0.47 % over the square root
of the area, so matching needs about 1.5 um2 and a 15 um2 unit would have
spent about 21 uW in the array. The sizer now takes the unit from the largest
of its matching floor, the kT/C allocation, the top-plate parasitic range and
the MIM rule capm.1, and its matching floor comes from a Monte Carlo of the
16 arrays of ``dnl_mismatch`` (``tests/cdac.test``). The unit is 1.0 x 1.0 um,
set by capm.1, with the matching floor at 0.39 um.

The run is the ``cdac_weights`` bench on the extracted array in 16 samples of
the kit's own mismatch at tt (``signoff run signoff/sar10.toml``, work tree
of commit fe865f5). The largest DNL magnitude of the samples runs from 0.097 to
0.237 LSB, with a mean of 0.163 and a standard deviation of 0.049 LSB, against
0.231 LSB predicted by the sizer's Monte Carlo for its own 16 draws and the
0.5 LSB row.

Decision at the lowest common mode
----------------------------------

Below the three split MSBs the array switches monotonically, and each step
lowers one side only. The input common mode of the comparator then falls to
``vcm (1 - sum of 2^-i for i = 4 to 9)``, 0.877 of vdd/2, at the last
decision, 0.4999 V at ss. The comparator of commit 34b0125 was sized and
checked at mid supply only. At that common mode it decides half an LSB in
21.0 ns at tt and 33.4 ns at ss, against its 15 ns window. These figures are
from ``signoff sim signoff/sar10.toml comparator_noise --corner C`` with the
present bench, in a copy of the work tree of the change that timed the
comparator there, with the sizes and wiring of commit 34b0125 and ``make views
layouts benches``.

The sizer now times every candidate at ss and the lowest common mode, which
it works out from ``cdac.split`` and the resolution of ``specs/sar10.tcl``.
The ``comparator_noise`` bench finds the comparator's threshold at that common
mode and measures ``decision_low_ns``, the slower of half an LSB above and
below it, at every corner, and the project row ``comparator_decision_low_cm``
holds it within 15 ns. A first bench that put half an LSB on the positive
side only read 14.56 ns at ss, but the extracted comparator's offset of about
-0.6 mV favours that side, and half an LSB either side of the threshold read
15.0 and 15.2 ns. The decision guard of the sizer fell from 0.9 to 0.85, and
the comparator sized with it reads 9.64, 14.2, 7.2 and 3.2 ns at tt, ss, ff
and ff at 85 C (``signoff run signoff/sar10.toml`` in the work tree of the
change that sized the array, on top of commit 34b0125).

Measured after the switch and the array
---------------------------------------

Cases 11 and 12 were measured on a clean clone at commit bfada55, and cases 15
and 18 came from reading the plan revised for them. The runs named below are
on commit 10138c0.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 46

   * - Case
     - Failing case
     - Status
     - Fix, and the test or run that covers it
   * - 11
     - Every device was looked up in tables swept at a 2 um finger, while the
       kit's models are binned in width. The 0.42 um nMOS of a bottom-plate
       driver settled in 24.8 ns where 19.6 ns was predicted, the pMOS of
       plate 1l took 25.4 ns of its 25 ns window, and the 1.47 um input pair
       read 7 % off its direct deck.
     - fixed
     - The tables have a finger-width axis (``doc/gmid.rst``) and every lookup
       is at the device's own width. ``gmid-width-least`` and
       ``gmid-width-between`` in ``tests/gmid.test`` compare lookups at 0.42 um
       and 1.47 um with direct decks (within 0.13 %), ``sizer-against-deck``
       now reads the pair's current 1.3 % off, and ``tests/cdac_driver.test``
       holds every driver's prediction within 2 % of its transient at ss and
       every driver inside its window.
   * - 12
     - The switch's boosted gate sat 0.093 V (tt) and 0.143 V (ff) below the
       model at the top of the swing, the model took the nominal MIM density
       at every corner, and the bench read 1.7 to 7 times the prediction. The
       row was held by ``error_guard``, fitted to the bench.
     - fixed at tt, ss and ff at 85 C; open at ff
     - The boost is solved as the charge of an island of ``top``, the gate and
       ``shunt`` with every extracted coupling, the junctions at the drawn
       areas and each corner's MIM (``doc/bootstrap_switch.rst``), and
       ``error_guard`` is gone. The bench reads 0.167, 0.220, 0.139 and
       0.142 LSB rms against 0.192, 0.247, 0.176 and 0.158 predicted
       (``signoff run signoff/sar10.toml --only spec``). ff is 26 % high and
       stays in the pending row ``aquas:size:bootstrap_switch:error_ff``.
       ``switch-boost-divider``, ``switch-boost-riding`` and the two
       ``switch-mim`` order tests in ``tests/switch.test`` check the charge
       sharing and the MIM density.
   * - 15
     - The plan named only the locked corners and the 27 C cases, while the
       comparator is sized at ff, 1.26 V and 85 C.
     - fixed
     - The tables hold ff at 85 C, and a case with no table is refused with a
       message, which ``gmid-missing-empty`` in ``tests/gmid.test`` checks.
       The 27 C cases of ss and ff are swept as ``ss_27`` and ``ff_27`` for
       the power-down leakage (``aquas/leakage.tcl``), and the sizer does
       not size over them.
   * - 18
     - At the plan's own bounds CI took over its hour, and a width axis swept
       as one deck a table would add about 20 CPU minutes of model loading.
     - held, the sweep over its own share
     - One ngspice run a device and case holds every length and width, eight
       runs in all. The sweep takes 604 CPU-s, twice its 5 CPU minutes
       (pending row ``aquas:gmid:sweep_runtime``), and the whole ``.ci/run``
       took 17 minutes 39 s on two cores and 27.7 CPU minutes
       (``doc/runtime.rst``).

The array's wiring and the closed loop
--------------------------------------

Case 7 came with the measurements after the sized comparator, case 13 from a
clean clone at commit bfada55, and cases 16, 17 and 19 from the review of the
plan revised for cases 11 to 13. The runs named below are ``bin/aquas size specs/sar10.tcl``
and ``signoff sim signoff/sar10.toml cdac_weights`` in the work tree of the
array wiring change on top of commit 8b0d632.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 46

   * - Case
     - Failing case
     - Status
     - Fix, and the test or run that covers it
   * - 7
     - The plan took 2.8 % over the square root of the area as the MIM
       mismatch, which is the global spread of the area capacitance. A
       15 um2 unit would have spent about 21 uW in the array.
     - fixed
     - The matching floor comes from a Monte Carlo with the kit's 0.47 % of
       ``sw_mm_cmim`` (section Unit capacitor and the kit's mismatch above),
       and the unit is set by the MIM rule. ``cdac-matching-against-budget``
       and ``cdac-unit-smaller-worse`` in ``tests/cdac.test`` check it, and
       ``dnl_mismatch`` holds 16 samples of the kit's own mismatch.
   * - 13
     - Each extracted top plate carried 188.7 fF where the sizer assumed
       10.8 fF. The steps read 8 to 10 % above the prediction, and the
       energy and the drivers' loads were understated.
     - fixed
     - ``sizes/cdac_wiring.tcl`` comes from the extraction, and the sizer
       solves the array with it. Gain predicted 0.9448, 0.9564 and 0.9295
       against 0.9447, 0.9563 and 0.9292 measured with the comparator and the
       switches attached at tt, ss and ff. The project row ``cdac_gain``
       (0.9215) is met at every corner. ``cdac-range-past`` and
       ``cdac-range-inside`` in ``tests/cdac.test`` hold the sizer's range
       condition, and ``cdac-gain-4bit-hand`` and ``cdac-energy-3bit-wiring``
       check the gain and energy against hand sums. The drivers are sized on
       loads of up to 500 fF instead of 332 fF (``doc/cdac.rst``).
   * - 16
     - Only the boosted node took the corner's MIM density. Drivers sized on
       the nominal unit got too few time constants at ss.
     - fixed
     - Every MIM of the array model takes the corner's density and width
       bias, 2.645, 3.457 and 1.981 fF for the 1 um unit at tt, ss and ff
       (``cdac-unit-corners``). The drivers are sized at ss on the high unit
       with the wiring, and ``tests/cdac_driver.test`` runs each at ss in
       ngspice: every one settles inside its 25 ns.
   * - 17
     - Steps within 2 % would accept five units of error on the MSB, while
       the DNL row allows half a unit at any transition.
     - fixed
     - The sizer's DNL comes from weights with each plate's own coupling.
       Every own step lands within 0.06 unit of the bench, every step onto
       the other top plate within 0.015 unit, and the DNL within 0.04 LSB
       (0.099, 0.077 and 0.129 LSB predicted against 0.119, 0.091 and 0.167).
       The cross steps needed the comparator's coupling between its inputs,
       0.85 fF of wiring and 0.11 fF through its floating tail in reset.
       ``cdac-weights-loaded-tt``, ``-ss`` and ``-ff`` in
       ``tests/cdac_weights.test`` hold every step within 0.1 unit.
   * - 19
     - The wiring tables came from an earlier layout, and the sizes check
       reran the sizer on those same tables, so a layout change with a stale
       table passed.
     - fixed
     - ``make`` extracts the built layouts into ``build/extracted/`` and
       writes ``build/wiring/``, and three ``[[rebuilt]]`` entries hold the
       comparator, switch and array tables equal to them. One digit changed
       in ``sizes/cdac_wiring.tcl`` fails ``rebuilt``. The loop of size, lay
       out, extract and read the wiring reached its fixed point in one round:
       the new array model moved only the drivers, which the array's layout
       does not hold, so the layouts and the tables stayed the same.
   * - 20
     - At ss, 1.14 V and -40 C the nMOS pair took 130 ns for half an LSB at
       the last common mode, and no conversion ended.
     - fixed
     - A pMOS pair, timed at ``ss_cold``; the ``_cold`` rows.
