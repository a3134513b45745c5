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
     - The load PMOS is sized at fast_hot for g of 0.1 or less. The kept
       load (12.5 um by 0.5 um) gives 0.097 there.
     - Row ``drift_mc`` at typ. ``make drift-corners``: bench ``drift`` over
       20 samples at the other four corners (``doc/design_checks.rst``
       section 3).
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
       them. Every step has the same length and is read by fitting its
       measured tail (finding F2 below replaced the held -30 dBm step).
     - Test ``test_staircase_through_the_measured_settling_gives_true_slopes``.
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
     - Bench ``overload`` (``make overload``, outside CI) prints
       ``out_0dbm_v``, ``recovery_ns`` and ``recovery_mv`` around a 0 dBm
       burst (``doc/design_checks.rst`` section 5).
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

2 First-circuit review
======================

The first whole circuit met every binding row on the schematic at the five
corners. It was then read again at a design review, with short single-corner
runs on a copy: a DC sweep of the load alone, ``.noise`` with its
contribution summary, a square-law current injected at COLD with no carrier,
the stability deck fed from the bias cell, a release run, and 20 ns carrier
windows for CPU time. The findings concern what the locked rows do not see.
The table gives each failing case, its severity, the fix and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - F1
     - high
     - The compressing load did not compress. At the -15 dBm collector level
       the 10 um by 1 um PMOS carried 0.15% of the load current at
       slow_cold, 0.95% at typ and 5.8% at fast_cold, so the slopes from -28
       to -15 dBm were those of a plain square law.
     - The PMOS is sized for the most compression above -15 dBm that keeps g
       at or below 0.1 at fast_hot, in three recorded attempts.
     - The load trade in ``doc/design_notes.rst`` section 7. Stretch rows
       ``range_wide_*`` at every corner. ``make drift-corners``.
   * - F2
     - medium
     - The slope rows next to -30 dBm read a bench artifact. The -30 dBm
       step was held 150 ns while its 40 ns neighbours settled to about 83%
       of a step, so an exact square law read 1.181 and 0.835 next to
       -30 dBm at slow_hot.
     - Every step of the staircase has the same length, and each is read by
       fitting its measured tail. Responsivity comes from the same reading.
     - ``make chain``: a square-law current injected at COLD, read by the
       project's staircase code within 0.0085 dB/dB of the same levels held
       200 ns, at typ and slow_hot. Its slopes miss the 0.02 bar about 1.000
       by up to 0.058 near -15 dBm, because the load compresses there
       (``doc/design_notes.rst`` section 5.5). Test
       ``test_staircase_through_the_measured_settling_gives_true_slopes``.
   * - F3
     - medium
     - The two 3 kOhm base-feed resistors made 81% of the output noise power
       at 1 MHz at typ and 73% at slow_hot.
     - RB is sized for the least NEP within 0.3 dB of base-drive loss.
     - Row ``nep`` at every corner. The contribution tables in
       ``doc/design_checks.rst`` section 6.
   * - F4
     - low
     - The stability bench biased the op-amps from an ideal 10 uA source.
       Fed from the bias cell, the least phase margin moved from slow_cold
       to fast_cold.
     - Each loop copy of the stability bench has its own instance of the
       bias cell.
     - Row ``phase_margin``.
   * - F5
     - low
     - The carrier window starts from an operating point with power-down
       low, and the release run was judged only as alive. 300 ns after the
       release OUT was still 6.7 mV off at slow_hot.
     - The release runs 3 us with no carrier, and the difference between
       its settled output and the operating point of the carrier window is
       judged.
     - Own row ``release_error`` at every corner.
   * - F6
     - high
     - The whole CI run took 597 CPU-min. A CI machine may have two cores and
       a run has 120 min.
     - Pre-warped carrier at 10 points a cycle with trtol 50, a uniform
       staircase read by its measured tail, shorter windows where a figure
       allows it, and the overload burst moved to a make target. The whole
       of CI is budgeted at 180 CPU-min.
     - The CPU time of each bench and of the whole CI run in
       ``doc/design_notes.rst`` section 6.

3 Review of the revised plan
============================

The revised plan was read again by hand calculation from the plan, the first
circuit's records and the kit's files. The table gives each finding in the
same form.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - P1
     - high
     - The revised load claimed weak inversion up to the compression current
       with a W/L of several hundred. At a given drop the inversion
       coefficient is set by the drop less the threshold, not by W/L, so the
       PMOS is in moderate inversion at the top of the range at any width.
       At -10 dBm at fast_cold a W/L of 80 swings COLD to 0.50 to 0.54 V,
       below the 0.60 V floor of the input pair at 1.08 V.
     - The range stays on the square law to -15 dBm. The PMOS is sized for
       the most compression above it within g of 0.1 at fast_hot. The cold
       stretch rows are expected unmet.
     - Stretch rows ``range_wide_*``. The load trade in
       ``doc/design_notes.rst`` section 7.
   * - P2
     - high
     - With g of 0.2 at fast_hot the HBT offset moves 1.0 to 1.3 mV sigma
       over temperature, and the worst of 20 samples reaches 1.1 to 1.3 uW.
     - g stays at or below 0.1 at fast_hot.
     - ``make drift-corners``: drift over 20 samples at each corner
       (``doc/design_checks.rst`` section 3).
   * - P3
     - medium
     - A PMOS of W/L 300 to 600 adds 0.8 to 1.6 pF at the collector, which
       puts the hold pole onto A2's closed-loop pole, and 25 ns steps then
       leave 38 to 51% unsettled.
     - The hold pole stays at or above 10 MHz and at least twice A2's
       closed-loop pole, with the PMOS counted in Ch.
     - The load trade in ``doc/design_notes.rst`` section 7. ``make
       chain``.
   * - P4
     - medium
     - The CPU budget closed only at the isolated-window rate, and the first
       CI ran 1.4 times slower. Carrying the release into a carrier run
       adds 63 CPU-min.
     - The release is judged by an own row with no carrier. New decks are
       timed on two cores before the windows are fixed.
     - Row ``release_error``. The CPU time of the whole CI run in
       ``doc/design_notes.rst`` section 6.
   * - P5
     - medium
     - An interleaved array of 48 cells puts about 30 fF on the detector
       base net, about 1.5 dB of responsivity, which the schematic did not
       carry.
     - Rows R D D R around one short base spine, the mirror units outside
       the RF wiring, the planned base-net capacitance in ``core`` before
       the drawing, and Cc and Rt sized with it.
     - Row ``responsivity`` on the extracted core at every corner. Own row
       ``core_responsivity`` of the drawn core.

4 Faults found while building the model
=======================================

The model and its bench were built against the plan's equations and the
transistor records. The table gives each fault that this met, in the same
form.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - M1
     - medium
     - The plan's load equation with one slope factor does not hold past
       about 60 uA of rectified current (-12 dBm at typ), where the load
       PMOS leaves weak inversion. Fitted to 100 uA, n ran onto its bound.
     - The load is fitted to 60 uA with an effective n of 2.2 to 2.3, and
       the model's transfer above -12 dBm is called an extrapolation.
     - Row ``model`` from -40 to -15 dBm. ``doc/design_notes.rst`` section
       9.4.
   * - M2
     - medium
     - The amplifier's response from COLD to OUT is not one pole. At typ it
       falls to two thirds of its gain near 17 MHz and holds there to about
       56 MHz, so a single pole at the 3 dB point only approximates the
       output settling.
     - The model keeps one amplifier pole at the 3 dB point, and its
       settling time is labelled a model figure.
     - Figure ``model.settle_ns``, recorded, no row.
   * - M3
     - low
     - A hold capacitor slip large enough to pull the hold pole under 10 MHz
       cannot be drawn, because the kit's generator stops at 30 um. A slip
       that halves the bias current puts the load drop at the 110 mV floor
       under which every bench refuses a dead detector.
     - The planted fault of the model swaps the feedback resistors of the
       second op-amp, which halves the gain on COLD with the core unchanged.
     - Fault ``gain_resistors_swapped``, caught by own row
       ``model_responsivity``.

5 Review of the signed-off design
=================================

The signed-off design of commit fcb9fbb was read again at a design review,
with short single-corner runs on a copy: an AC run from the supply, the
amplifier alone under large collector steps and common-mode sweeps, drift at
slow and cold at 1.32 V, the window on the extracted core and simulator
levers on 40 ns windows. The project was also tried from its README as a new
user would. Every binding row held, so the findings concern what the rows do
not see. The table gives each finding in the same form. Where a figure is
not known yet, the row or record that will carry it is named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - G1
     - medium
     - A step from zero input to -15 dBm into the 2 pF load. The 60 uA
       class-A sink slews OUT down at 16 to 19 mV/ns. The amplifier alone,
       fed a 0.21 V collector step, took OUT 143 mV past its final level at
       slow_cold and settled to 1% after 116 ns. The model and the datasheet
       gave 40.5 and 73.6 ns from a linear fit.
     - A class-AB output stage, so that the step settles to 1% of its change
       within 60 ns and overshoots by at most 2% of it.
     - Own rows ``step_settle`` (``step.settle_ns``, at most 60 ns) and
       ``step_overshoot`` (``step.overshoot_pct``, at most 2%) on the new
       bench ``step`` at every corner. In the CI run on commit 230ae3f the
       step settles in 20.75 to 45.75 ns with at most 1.68% overshoot.
   * - G2
     - medium
     - At zero input, VDD from 1.08 to 1.32 V moved OUT 6.4 mV at typ
       (0.58 uW at the input) and 7.9 mV at slow_hot (1.19 uW, above the
       1 uW drift limit). VDD reached OUT at -19.9 dB at 1 MHz at typ. The
       collector difference rejects VDD by 74.5 dB at 1 MHz, but the
       op-amps have about 48 dB of gain, so A1's loop gain is near 160 and
       the supply passes as a common-mode input.
     - Op-amp open-loop gain at DC of at least 70 dB, taken in the second
       stage. The zero-input output within 0.25 uW at the input over the
       supply range. VDD to OUT recorded against frequency.
     - Own row ``opamp_gain`` (``stability.gain_db``, the lesser DC gain of
       the two op-amps, at least 70 dB). Own row ``supply_zero``
       (``supply.zero_shift_uw``) on the new bench ``supply``: the shift of
       the zero-input output from 1.08 to 1.32 V, at most 0.25 uW at the
       input. The same bench records VDD to OUT at 1 kHz, 1 MHz and
       10 MHz. In the CI run on commit 230ae3f the gain is 43.3 to 59.2 dB
       and the shift 0.126 to 0.455 uW, so both rows stay open on the
       pending list with their attempts (``doc/design_notes.rst`` sections
       2.6 and 2.7). VDD reaches OUT at -37.7 to -40.2 dB at 1 kHz, -13.4
       to -18.4 dB at 1 MHz and +1.4 to +3.7 dB at 10 MHz.
   * - G3
     - low
     - Drift at ss, wcs, -20 to 85 C and 1.32 V was 0.300 uW on the nominal
       design, nine times the figure at 1.08 V. A lower VREF, standing in
       for a sample that lifts A1 by 22 and 44 mV, gave 0.42 and 0.60 uW.
       No run covered this crossing over mismatch.
     - Drift over 20 samples at slow and cold at 1.32 V.
     - ``make drift-high-supply``, the first step of ``make
       drift-corners``: bench ``drift`` at slow_cold with ``--at vdd=1.32``
       over 20 samples on the revised amplifier, 0.356 to 0.535 uW
       (``doc/design_checks.rst`` section 3.2).
   * - G4
     - low
     - The headroom records came from the schematic of commit 85d6400. On
       the extracted core COLD at -15 dBm was 0.642 V at ss, bcs and -20 C
       (0.685 V recorded) and 0.667 V at fast_cold (0.682 to 0.713 V
       recorded), which leaves 42 mV to the 0.60 V floor of the input pair,
       not 85 mV.
     - The window and the crossed corners are run again on the extracted
       core and pair and the revised amplifier. The crossed configuration
       takes the extracted cells of the models configuration.
     - ``make window`` at fast_cold on commit a33ff2a and at slow_cold on
       commit 346f19a, COLD at -15 dBm at least 0.655 V over 20 samples,
       and ``make crossed`` on commit f70c332, 0.642 V at ss, bcs and
       -20 C (``doc/design_checks.rst`` sections 4.2 and 7.2).
   * - G5
     - medium
     - Power-down drew 5.7 to 16.6 uA. A1's output is pulled to VDD, and
       the gain network passes (VDD - VREF)/(R1 + R2) into VREF.
     - The path through the gain network is opened, or its ends held at one
       potential, in power-down, for at most 1 uA.
     - Own row ``pd_supply`` (``startup.pd_supply_ua``, at most 1 uA) at
       every corner, 0.007 to 0.621 uA in the CI run on commit 230ae3f.
   * - G6
     - medium
     - A design check that could not run read as run. ``make port`` against
       a kit folder with no ngspice models returned 0 after ngspice stopped
       with a fatal error, because the recipe piped into ``tee``, whose
       status the shell kept. Nine other design-check targets used the same
       pipe, and a recipe's ``for`` loop kept the status of its last pass.
     - Every recipe runs in bash with ``-eo pipefail``, so a failing stage
       of a pipe or a failing pass of a loop fails the target.
     - ``tests/test_make.py``: ``make port`` in a copy of the tracked files,
       against a kit of links to the real one less its ngspice models, must
       fail. A pipe and a loop with a failing stage must fail a recipe under
       the project's shell flags.
   * - G7
     - low
     - The main job rewrote the committed ``doc/transfer_typ.png``, whose
       README caption then named a commit that had not made it. It printed
       nothing for 19 min and took 20 min 21 s and 34 CPU-min on the slower
       host, against the 8 min 30 s in the README. A wrong ``PDK_ROOT``
       deleted the last good GDS, and the message named neither the
       variable nor the kit path.
     - The main job plots to ``build/transfer_typ.png``. Every bench that a
       target runs prints its start, its end and its elapsed seconds. Every
       target that reads the kit checks ``PDK_ROOT`` first, and names it and
       the path looked for, before anything under ``build/`` is deleted.
       Each plot in ``doc/`` has a target that makes it and names its
       commit: ``doc-transfer``, ``doc-layout`` and ``datasheet``. The
       README gives the duration of the main job with its host.
     - ``tests/test_make.py``: ``make``, ``make layout`` and ``make window``
       with ``PDK_ROOT`` on a missing folder must stop with that message and
       leave ``build/`` as it was. The main job on commit 9e8aaa2 took
       21 min 13 s and 37.0 CPU-min with ``JOBS=2``, which the README gives
       with the host reference (section 3.2).
   * - G8
     - low
     - The datasheet gave no RFIN impedance, no supply rejection, no
       absolute maximum ratings, the offset sigma only in prose and no model
       parameter file for any corner. Its NEP curve above the output
       bandwidth divided rolled-off noise by the DC responsivity. Two cells
       of section 3.2 were blank, and the slow_hot hold pole read 51.0 MHz
       in one section and 50.9 MHz in another.
     - The datasheet is completed and made consistent.
     - Open, listed in ``signoff/pending`` as ``datasheet_completion``.
   * - G9
     - high
     - The clean-clone run of commit fcb9fbb took 325.8 CPU-min on the
       slower host, whose reference run takes 0.25 CPU-min, and 80 min on
       eight cores. A two-core CI machine cannot finish it in 120 min. A
       carrier step of the whole detector costs 3.1 ms there, 68% of it in
       the bias and the amplifier.
     - A budget of 150 CPU-min for the whole of ``bash .ci/run`` on the
       slower host before the blocks are drawn, with a goal of 130. The
       levers are 8 points a cycle, saved vectors only, the model's planted
       fault on a bench of fits alone, and shorter drift windows and
       staircase steps.
     - The CPU time of each bench and of the whole run, each with the host
       reference, in ``doc/design_notes.rst`` section 6.
       The CI run on commit 230ae3f took 220.2 CPU-min on a host whose
       reference run takes 16.5 CPU-s, about 200 CPU-min on the slower
       host, so ``ci_cpu_budget`` stays in ``signoff/pending``
       (``doc/design_notes.rst`` section 6.16).

The review of the second-stage plan found three further points that the
revised design must carry. The table gives them in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - high
     - The plan's CPU account counted the faster amplifier twice. Counted
       once, its levers give about 157 CPU-min, and the short steps and
       windows, worth about 95 CPU-min, hold only if A2 leaves a tail of
       about 9.5 ns at slow_hot.
     - Each lever is counted once. The budgets on the slower host are 150
       CPU-min before drawing, 170 drawn and 220 with the second detector,
       with goals of 130, 150 and 200. The short steps follow A2's measured
       tail.
     - The CPU time of each bench and of the whole run, each with the host
       reference, in ``doc/design_notes.rst`` section 6.
   * - S4
     - medium
     - A2's crossover spanned 8.4 MHz at slow_hot to 27.5 MHz at fast_cold.
       A speed-up that shortens the slow_hot tail puts fast_cold at 40 to
       55 MHz, which needs a hold pole of 80 to 110 MHz against 68 to
       72 MHz. Halving the compensation capacitor alone takes the phase
       margin at fast_cold from 65.9 to about 48 degrees.
     - A2's crossover has a floor of 16 MHz at slow_hot and a ceiling of
       half the hold pole at fast_cold, so its corner spread narrows.
     - Rows ``phase_margin``, ``hold_pole`` and ``step_settle``. Row
       ``hold_pole`` runs at typ and slow_hot, and ``make curves`` records
       the hold pole at the other corners.
   * - S5
     - medium
     - 70 dB of gain does not bring a real part within 0.25 uW over the
       supply range. With ideal op-amps the zero moves with 1 - ab, so the
       0.51% sigma of the two rppd ratios gives 1.2 mV sigma at OUT, about
       0.18 uW sigma at slow_hot, whatever the gain.
     - The 0.25 uW bar is judged on the nominal design, and the spread over
       20 samples is recorded beside it.
     - Own row ``supply_zero`` on the nominal design. The spread of bench
       ``supply`` over 20 samples at typ (``make supply-spread``), recorded
       in ``doc/design_notes.rst`` section 2.10.

6 Review of the revised amplifier
=================================

The design of commit 5c831e1, with class-AB op-amps, a gain network of
30 kOhm units with lead capacitors, power-down at VREF, an 8-point carrier
and one shared -30 dBm window, was read again at a design review. The
netlists of the op-amp, the instrumentation amplifier and the bias, the
large step at slow_cold, VDD to OUT against frequency at typ and slow_hot,
and the records were read, and a clean-clone CI run was made. Every binding
row held, the step settled with no ringing and power-down drew at most
0.62 uA. The table gives the findings in the same form as above.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - H1
     - medium
     - Supply ripple above a few MHz. VDD reaches OUT at +2.8 dB at 10 MHz
       at typ and +3.7 dB at slow_hot, crossing 0 dB near 5 MHz. The
       collectors carry VDD one to one as a common mode, which the two
       op-amps cancel only within A1's closed-loop bandwidth. Moved alone at
       slow_hot, the core's supply reaches OUT at -11.8 dB at 1 MHz and
       +5.0 dB at 10 MHz, and the bias and amplifier's supply at -24.3 and
       -10.0 dB. 1 mV of ripple at 10 MHz moves OUT about 1.5 mV, a quarter
       of the -30 dBm change at slow_hot.
     - The datasheet gives, at each corner, the supply ripple against
       frequency that keeps the -30 dBm reading within 0.1 dB, and the
       split between the core's supply and the amplifier's as a record. A
       design that cancels the common mode above A1's bandwidth is a goal
       and not a row.
     - Bench ``supply`` at every corner (``vdd_out_1k_db``,
       ``vdd_out_1m_db``, ``vdd_out_10m_db``). The datasheet's ripple curve
       and the split are not written yet and stand under
       ``datasheet_completion`` in ``signoff/pending``.
   * - H2
     - low
     - Drift rose with the revised amplifier, from 0.034 to 0.190 uW on the
       nominal design of commit c5bfcce to 0.260 to 0.358 uW, and to
       0.535 uW at worst of 20 samples at slow_cold and 1.32 V. No run
       parted the op-amps' offset drift from the core's.
     - Bench ``drift_split`` parts the zero-input output at -20, 27 and
       85 C into the core's share and the op-amps'. On the nominal design
       the op-amps give the whole spread. A1's first stage of about 25 dB
       holds 1.5 to 2.1 mV between its inputs, because its output PMOS
       needs a gate 30 to 36 mV below the load mirror's diode with A1's
       output near 1.2 V, and that error grows with temperature.
     - ``make drift-split`` at every corner, recorded in
       ``doc/design_notes.rst`` section 4.4.
   * - H3
     - low
     - Benches ``function`` and ``startup`` reached an operating point only
       by ngspice's transient fallback. A self-biased cell started from an
       unconverged state can rest in its zero-current state, and the
       release error is judged against that operating point.
     - The fallback occurs only at slow_cold, in the power-down operating
       point that starts each release run. There the mirror node IREF and
       the op-amp tails are held by sub-femtoampere leakage, and Newton's
       method fails even from the fallback's own solution. The power-down
       state has one solution, because the bias is held off by its
       switches. The zero-input operating point with power-down released,
       against which the release error is judged, converges by gmin
       stepping at every corner.
     - ngspice's logs of both benches at all five corners, recorded in
       ``doc/design_notes.rst`` section 4.3.
   * - H4
     - high
     - CI cost. The clean-clone run of commit 5c831e1 took 100.0 CPU-min
       and 18.5 min on eight cores of a host whose reference run takes 6.7
       to 7.2 CPU-s, about 214 CPU-min on the slower host of 15 CPU-s. A
       two-core run there needs about 107 min of simulation and 8 min of
       serial work, at the 120 min limit, before any further block is drawn.
     - The budget of 170 CPU-min stands for the drawn 61.5 GHz product, and
       no landing exceeds 214 CPU-min on the slower host. The levers left
       land and are measured before the extracted leaves enter the models
       configuration.
     - The CPU time of the whole run with the host reference, in the README
       and ``doc/design_notes.rst`` section 6.23. With one drift window a run,
       20 ns lower-staircase steps and the merged extraction of every leaf,
       the clean-clone run of commit a39969f took 175.8 CPU-min on a host of
       15.2 CPU-s, about 173 on the slower host. ``ci_cpu_budget`` stays in
       ``signoff/pending`` until the budget of 170 holds.
   * - H5
     - medium
     - Own rows ``opamp_gain`` (at least 70 dB) and ``supply_zero`` (at most
       0.25 uW) were missed: 43.3 dB at fast_hot and 55.8 to 59.2 dB
       elsewhere, and 0.455 uW at slow_hot and 0.341 uW at fast_hot. A1's
       output sits 0.12 V below VDD at fast_hot, where its output PMOS
       leaves saturation, and the input pair has 0.2 V of drain margin.
     - Both rows keep their bars and stay printed as unmet. Their
       ``out_of_reach`` lists name the recorded attempts, four for the gain
       and three for the supply shift.
     - Rows ``opamp_gain`` and ``supply_zero`` in every CI run, and
       ``doc/design_notes.rst`` sections 2.6 and 2.7.
   * - H6
     - medium
     - The datasheet gave settling, overshoot, start-up and model figures of
       commit 230ae3f, before the leaves were drawn.
     - Figures come from the CI run of commit 3f92966, with bounds where
       its record holds none.
     - ``doc/datasheet.rst`` section 3.1.
