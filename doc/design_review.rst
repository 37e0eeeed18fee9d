Design review
=============

This page keeps the findings of the reviews of the ``sar10`` plan, each with
the test or run that covers it. The table of the first review (R1 to R7 and the
lesser finding on split-monotonic energy) is not written yet and is listed in
``signoff/pending`` as ``aquas:design_review``.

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
     - not built yet
     - The loop may start only after a tracking phase has taken place since
       ``pd`` fell, and ``wakeup`` must fail on any ``done`` before the first
       falling ``clk`` edge after release. Both rules are in the pending row
       ``sar10:spec:first_code*``.
   * - 2
     - The port table holds ``data`` until the next conversion ends, while the
       power-down text forces ``data`` to a fixed state. A microcontroller that
       raises ``pd`` right after ``done`` then reads a constant, which is a
       legal code, and no bench reads ``data`` after ``pd`` rises.
     - not built yet
     - The output register stays static on the real rails, its load input is
       blocked by ``pd`` and its contents are not cleared. A check must read
       ``data`` after ``pd`` rises. Both are in the pending row
       ``aquas:cell:sar_logic``.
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
