.. ----------------------------------------------------------------------------
.. design_review.rst
.. Faults found in the labsqd plan and their cover
.. ----------------------------------------------------------------------------

=====================
labsqd plan review
=====================

1 Findings
==========

The plan was reviewed before any circuit was drawn, by reading it against the
specification and the kit's model files. Each finding below was shown with a
concrete failing case. The table gives that case, its severity, the fix taken
into the design, and the test or run that covers it by name.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - HBT area mismatch of 10% per instance gives a 34 mV sigma offset at
       OUT with a gain of 4. The zero-input output then reaches VDD - 0.1 V at
       1.8 sigma at 1.08 V.
     - Gain 3, load drop 0.22 V, VREF 0.89 V +/- 10 mV. The output window is
       budgeted with a 3 sigma offset at the three extreme corners.
     - ``make window``: bench ``window`` over 20 mismatch samples at
       slow_cold and fast_cold, VREF 0.88 V and 0.90 V
       (``doc/design_checks.rst`` section 4).
   * - R2
     - high
     - A start-up that never fires reads as a pass, because the final current
       is leakage. A dead core puts OUT at VREF, the same as a clean zero.
     - Start-up is judged against the nominal current of the corner in both
       sequences and a run that never arrives prints its full length. Every
       post script refuses a record whose detector drop or supply current is
       below half nominal. OUT is pulled to VDD in power-down.
     - Fault ``startup_disabled`` (``tests/faults/startup_disabled.patch``)
       on row ``startup``. Tests ``test_dead_detector_fails``,
       ``test_dead_bias_fails`` and ``test_dead_record_prints_no_figure``.
   * - R3
     - high
     - With g = 0.25 at fast_hot the offset drifts 16% over temperature, and
       the worst of 20 samples reaches about 1.3 uW.
     - The load PMOS is sized at fast_hot for g of 0.1 or less. The simulated
       g is 0.045 there.
     - Row ``drift_mc`` at typ. ``make drift-fast-hot``: bench ``drift`` over
       20 samples at fast_hot (``doc/design_checks.rst`` section 3).
   * - R4
     - medium
     - The coupling branch loads the 50 ohm port, so the port voltage squared
       is below its matched value and responsivity and NEP lose 0.8 to 1.5 dB.
     - Efficiency is defined against the matched port voltage. Rt and Cc are
       sized from an AC check at 61.5 GHz with wire loads.
     - ``make port``: bench ``port`` prints the return loss and the base
       drive at typ (``doc/design_checks.rst`` section 2).
   * - R5
     - medium
     - The carrier time of all benches came to 23 to 25 us, about three hours
       of CPU.
     - Every RF window starts from the zero-input operating point. Start-up
       and power-down run with no carrier. The sweep is split at -28 dBm.
     - The CPU time of a simulated microsecond and the whole CI time are
       recorded in ``doc/design_notes.rst``.
   * - R6
     - low
     - A staircase lag leaves part of each step unsettled, so the first
       reported slope reads high and the responsivity reads low.
     - Each half starts two steps below its first reported point and discards
       them. The -30 dBm step is held 150 ns.
     - Test ``test_staircase_with_lag_gives_true_slopes``.
   * - R7
     - low
     - 800 nV/rtHz of 1/f noise at the collector difference gives 250 to
       370 pW/rtHz at 10 kHz, not 150.
     - The 1/f budget is 300 nV/rtHz at the collector difference.
     - Bench ``noise`` prints ``nep_10k_pw`` at every corner (stretch row
       ``nep_10k``).
   * - R8
     - low
     - At the cold corners the PMOS takes over only near u = 10, so OUT rails
       near -14.5 dBm and the collector falls to 0.54 V at -10 dBm.
     - The PMOS is stated to take over above the binding range, and the cold
       stretch rows are expected unmet. An overload burst is added.
     - Bench ``function`` prints ``out_0dbm_v``, ``recovery_ns`` and
       ``recovery_mv`` around a 0 dBm burst (``doc/design_checks.rst``
       section 5).
   * - A1
     - medium
     - At ss, wcs, -20 C and 1.32 V the replica collector is near 1.11 V, so
       with VREF at 0.88 V the first op-amp output needs about 1.23 V. Four
       mirror-diode units add 5% sigma of common current error, which lifts
       the output to within about 40 mV of VDD at 3 sigma.
     - The first op-amp's output stage works to VDD - 0.05 V. The mirror has
       16 units with IREF scaled to 50 uA. Simulated over 20 samples, the
       worst output went from 46.8 mV to 69.3 mV below VDD.
     - Own row ``a1_rail`` (bench ``rail``, slow_cold at 1.32 V and VREF
       0.88 V, 20 samples, at least 50 mV).
