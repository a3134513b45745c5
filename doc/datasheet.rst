.. ----------------------------------------------------------------------------
.. datasheet.rst
.. labsqd 61.5 GHz LO power detector datasheet
.. ----------------------------------------------------------------------------

==========================================
labsqd 61.5 GHz LO power detector
==========================================

1 Description
=============

labsqd is a 61.5 GHz local-oscillator power detector IP for IHP SG13G2. It
sits on the coupler tap of an LO line and reports the LO level as a DC
voltage about a reference, into the 2 pF sampling input of the next stage.
OUT falls as the input power rises, on a square law from -40 to -15 dBm.

The tap is terminated on chip by an rppd resistor and coupled by a cap_cmim
onto the bases of sixteen npn13G2 units, whose base-emitter junctions
rectify the tone. The collector load is an rppd resistor shunted by a
diode-connected sg13_lv_pmos in weak inversion, which takes over the
rectified current above the square-law range and compresses the top of the
transfer inside the collector's swing. A cap_cmim holds the rectified
level. An identical replica with no RF sets the zero and tracks temperature.
A beta-multiplier bias feeds both branches and the amplifier, and a
two-op-amp instrumentation amplifier with a gain of 3 subtracts the two
collectors and drives OUT.

The first op-amp A1 amplifies the replica collector by 1.5 about VREF, and
the second op-amp A2 amplifies the difference by 3. Each op-amp is a
two-stage Miller amplifier with an NMOS input pair and a self-cascoded
tail. Its output stage is class AB. A PMOS sources the load, and a
self-cascoded NMOS sinks it. The sink gate follows the first-stage output
through a coupling capacitor CB and rests at NBIAS through a resistor RB,
so a falling step turns the sink hard on and OUT does not slew on a fixed
current. CB and RB are the op-amp's own devices, apart from the base-feed
resistors RB of the core.

Both op-amps take their power-down from the inverter of the bias cell. In
power-down OUT is left to the gain network at VREF (section 5.2).

The block diagram shows the signal path.

.. code-block:: text

           Cc       BASED
    RFIN ──┬──┤├─────┬──── Qdet x16 ─── COLD ─────────► A2 (1 + R4/R3) ──► OUT ── 2 pF
           Rt        RB                 RL ∥ PMOS, Ch          ▲ Vo1
           ┴         │                                         │
    PD ──► bias ─── IREF ── Qmirror x16 (diode), CBB           │
            │        │                                         │
            │        RB     BASER                              │
            │  ┌─┤├──┴──── Qrep x16 ─── COLR ─────────► A1 (1 + R2/R1) ◄── VREF
            │  Rt  Cc                   RL ∥ PMOS, Ch
            │  ┴   (dummy port)
            └─ NBIAS, power-down ─► A1, A2

The top cell ``labsqd`` has six ports, listed in the table below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - RFIN
     - input
     - 61.5 GHz tone from the coupler tap, terminated on chip in rppd
   * - VREF
     - input
     - output reference
   * - PD
     - input
     - power-down, active high, CMOS level to VDD
   * - OUT
     - output
     - VREF plus offset at zero input, falling with power, left to the gain
       network at VREF in power-down
   * - VDD
     - supply
     - positive supply
   * - VSS
     - ground
     - substrate and RF ground

2 Operating conditions
======================

The detector is specified over the conditions in the table. Five corners
bound them: typ (tt, typical passives and HBT, 1.20 V, 27 C), slow_hot (ss,
wcs, 1.08 V, 85 C), slow_cold (ss, wcs, 1.08 V, -20 C), fast_cold (ff, bcs,
1.08 V, -20 C) and fast_hot (ff, bcs, 1.32 V, 85 C).

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - typ
     - max
     - unit
   * - supply VDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - junction temperature
     - -20
     - 27
     - 85
     - C
   * - VREF, from a source of 100 ohm or less
     - 0.88
     - 0.89
     - 0.90
     - V
   * - RF frequency
     -
     - 61.5
     -
     - GHz
   * - RF source impedance
     -
     - 50
     -
     - ohm
   * - available RF power, specified range
     - -40
     -
     - -15
     - dBm
   * - OUT load capacitance
     -
     - 2
     -
     - pF

3 Electrical characteristics
============================

3.1 Sources of the figures
   Every figure below names its source. Extracted means the drawn core and
   input pair as extracted (capacitance only), with the bias and the rest of
   the amplifier as schematics and estimated wire loads on their nets.
   signoff labels such a run "on the schematic", because the bias is not
   drawn. The bias, both op-amp stages and the gain network have since been
   drawn as well (section 4.6), and the figures of the run with every leaf
   extracted are in the README. Model means the Verilator model with its parameters fitted at that
   corner. Unless a figure names another run, it comes from the CI run on
   commit 230ae3f, a clean clone run by ``bash .ci/run``, which runs
   ``signoff run signoff/labsqd.toml`` and ``signoff run
   signoff/labsqd_layout.toml``, at VREF 0.89 V with 2 pF on OUT. NEP
   figures are estimates from ``.noise`` at zero input, divided by the
   responsivity at -30 dBm.

   In that run the configuration of the drawn cells ended SIGNOFF PASS, with
   no DRC error, both cells matched by LVS, and the planted layout fault
   caught by LVS. The models configuration ended SIGNOFF OPEN. Every locked
   row is met at every corner, and so is every own row but ``opamp_gain``
   and ``supply_zero``, which are not met (section 3.4). Both stand in
   ``signoff/pending``. Its planted faults were caught, the disabled
   start-up by row ``startup`` and the swapped gain resistors by own row
   ``model_responsivity``.

   The carrier benches run the tone pre-warped at 8 points a cycle. The
   function, noise and drift benches read one -30 dBm window of 34 ns. The
   lower staircase steps every 25 ns and the upper one every 15 ns, and both
   read each step from 8 ns after its edge. These benches were checked
   against references at 32 points a cycle at typ and slow_hot, on the
   commits named in ``doc/design_notes.rst`` section 6.14. They read every
   level within 1% and every slope within 0.02 dB/dB, but for the slope of
   the lower staircase from -41 to -40 dBm at slow_hot, 0.0204 high, and
   the -15 dBm level of the model bench's transistor sweep at slow_hot,
   1.01% high. The -30 dBm change of the function and noise benches reads
   0.52% high at typ and 0.83% high at slow_hot.

3.2 Characteristics over the corners
   The table gives each figure at the typical corner and its least and
   greatest value over the five corners of section 2. A figure that the
   specification or an own row bounds is marked with its limit.

   .. list-table::
      :header-rows: 1
      :widths: 34 10 10 10 10 12 14

      * - characteristic
        - min
        - typ
        - max
        - unit
        - limit
        - source
      * - responsivity at -30 dBm, staircase from zero input
        - 6471
        - 11031
        - 17740
        - V/W
        - at least 4000
        - extracted
      * - responsivity at -30 dBm, after power-down release
        - 6490
        - 11024
        - 17735
        - V/W
        - at least 4000
        - extracted
      * - NEP at 1 MHz, estimate
        - 8.2
        - 14.1
        - 25.8
        - pW/rtHz
        - at most 80
        - extracted
      * - NEP at 10 kHz, estimate
        - 15.1
        - 27.3
        - 52.7
        - pW/rtHz
        - at most 150, stretch
        - extracted
      * - local slope, -40 to -28 dBm
        - 1.000
        - 1.001 to 1.005
        - 1.007
        - dB/dB
        - 0.3 to 1.3
        - extracted
      * - local slope, -28 to -15 dBm
        - 0.847
        - 1.007 to 1.040
        - 1.109
        - dB/dB
        - 0.3 to 1.3
        - extracted
      * - least output step of 1 dB, -40 to -28 dBm
        - 167
        - 285
        - 458
        - uV
        - at least 0
        - extracted
      * - least output step of 1 dB, -28 to -15 dBm
        - 2676
        - 4562
        - 7368
        - uV
        - at least 0
        - extracted
      * - OUT at zero input, no mismatch
        - 0.8940
        - 0.8961
        - 0.8989
        - V
        -
        - extracted
      * - zero-input drift, -20 to 85 C, referred to input
        - 0.260
        - 0.319
        - 0.358
        - uW
        - at most 1
        - extracted
      * - zero-input drift, 20 mismatch samples at typ
        - 0.232
        -
        - 0.406
        - uW
        - at most 1
        - extracted
      * - phase margin of A1 and A2 with 2 pF, the lesser
        - 63.0
        - 68.9
        - 75.3
        - deg
        - at least 55
        - extracted
      * - lesser open-loop gain of A1 and A2 at DC, not met
        - 43.3
        - 57.8
        - 59.2
        - dB
        - at least 70, own row
        - extracted
      * - bias start-up, the slower of a VDD ramp and a PD release
        - 1.38
        - 1.61
        - 1.70
        - us
        - at most 5
        - extracted
      * - supply power at zero input
        - 0.472
        - 0.634
        - 0.849
        - mW
        - at most 0.8 at typ
        - extracted
      * - supply current in power-down
        - 0.007
        - 0.016
        - 0.621
        - uA
        - at most 1, own row
        - extracted
      * - zero-input shift from 1.08 to 1.32 V, referred to input
        - 0.126
        - 0.223
        - 0.455
        - uW
        - at most 0.25, own row
        - extracted
      * - settling to 1% after a step from zero input to -15 dBm
        - 20.75
        - 32.25
        - 45.75
        - ns
        - at most 60, own row
        - extracted
      * - overshoot after the same step
        - 0.005
        - 0.005
        - 1.683
        - %
        - at most 2, own row
        - extracted
      * - slow time constant of OUT after a step to -30 dBm, fitted tail
        - 3.26
        - 5.90
        - 9.31
        - ns
        -
        - extracted
      * - hold pole at zero input
        - 53.1
        - 61.9
        - 61.9
        - MHz
        - at least 10, own row
        - model fit, typ and slow_hot
      * - model error from -40 to -15 dBm, against the transistors
        - 0.023
        - 0.023
        - 0.024
        - dB
        - at most 0.5
        - model, typ and slow_hot
      * - responsivity at -30 dBm of the model
        - 6528
        - 11088
        - 11088
        - V/W
        - at least 4000, own row
        - model, typ and slow_hot
      * - output settling to 1% after a step to -30 dBm
        - 30.0
        - 30.0
        - 45.9
        - ns
        -
        - model, typ and slow_hot

   The op-amp gain is not met at any corner, and the zero's supply shift is
   not met at slow_hot and fast_hot (section 3.4). The supply power at
   fast_hot is above 0.8 mW, where row ``power`` does not apply. The hold
   pole, the model error and the model's responsivity are taken at typ and
   slow_hot only, the corners where the model is compared with the
   transistors. ``make curves`` gives the hold pole and the model's other
   figures at all five corners with the first amplifier (section 4.5). The
   drift over 20 mismatch samples at the other four corners was recorded
   with the first amplifier, worst 0.73 uW at fast_hot
   (``doc/design_checks.rst`` section 3.1). With the revised amplifier it
   has been run only at slow_cold with VDD at 1.32 V, 0.356 to 0.535 uW
   (``doc/design_checks.rst`` section 3.2). The zero-input output of the
   revised amplifier has a mismatch sigma of 18.7 mV at fast_cold
   (``doc/design_checks.rst`` section 4.2). The other corners have no
   record of it with the revised amplifier.

3.3 Figures at each corner
   The table gives each locked row's figure and each own row's figure at
   each corner, from the same run. Rows ``core_responsivity`` and
   ``pair_gate`` belong to the configuration of the drawn cells. The own
   rows of the amplifier, ``opamp_gain``, ``step_settle``,
   ``step_overshoot`` and ``supply_zero``, are given in section 3.4.

   .. list-table::
      :header-rows: 1
      :widths: 40 12 10 10 10 10 10

      * - row
        - limit
        - typ
        - slow_hot
        - slow_cold
        - fast_cold
        - fast_hot
      * - ``main_typ``, ``main``: responsivity after power-down release (V/W)
        - at least 4000
        - 11024
        - 6490
        - 13033
        - 17735
        - 8255
      * - ``responsivity``: responsivity at -30 dBm, staircase (V/W)
        - at least 4000
        - 11031
        - 6471
        - 13019
        - 17740
        - 8309
      * - ``nep``: NEP at 1 MHz, estimate (pW/rtHz)
        - at most 80
        - 14.1
        - 25.8
        - 11.7
        - 8.2
        - 18.5
      * - ``range_low_slope_min``: least slope, -40 to -28 dBm (dB/dB)
        - at least 0.3
        - 1.001
        - 1.001
        - 1.001
        - 1.001
        - 1.000
      * - ``range_low_slope_max``: greatest slope, -40 to -28 dBm (dB/dB)
        - at most 1.3
        - 1.005
        - 1.003
        - 1.007
        - 1.007
        - 1.001
      * - ``range_low_monotonic``: least step, -40 to -28 dBm (uV)
        - at least 0
        - 285
        - 167
        - 336
        - 458
        - 215
      * - ``range_high_slope_min``: least slope, -28 to -15 dBm (dB/dB)
        - at least 0.3
        - 1.007
        - 1.003
        - 1.009
        - 0.847
        - 0.961
      * - ``range_high_slope_max``: greatest slope, -28 to -15 dBm (dB/dB)
        - at most 1.3
        - 1.040
        - 1.047
        - 1.109
        - 1.022
        - 1.001
      * - ``range_high_monotonic``: least step, -28 to -15 dBm (uV)
        - at least 0
        - 4562
        - 2676
        - 5393
        - 7368
        - 3397
      * - ``drift``: zero-input drift, -20 to 85 C (uW)
        - at most 1
        - 0.319
        - 0.358
        - 0.358
        - 0.260
        - 0.326
      * - ``drift_mc``: worst of 20 mismatch samples (uW)
        - at most 1
        - 0.406
        -
        -
        -
        -
      * - ``phase_margin``: lesser of A1 and A2 with 2 pF (deg)
        - at least 55
        - 68.9
        - 75.3
        - 74.6
        - 63.2
        - 63.0
      * - ``startup``: slower of the two sequences (us)
        - at most 5
        - 1.61
        - 1.50
        - 1.64
        - 1.38
        - 1.70
      * - ``power``: supply power at zero input (mW)
        - at most 0.8
        - 0.634
        -
        -
        -
        -
      * - ``model``: model error, -40 to -15 dBm (dB)
        - at most 0.5
        - 0.023
        - 0.024
        -
        -
        -
      * - ``a1_rail``: A1 output below VDD at 1.32 V and VREF 0.88 V, worst of 20 samples (mV)
        - at least 50
        -
        -
        - 77.6
        -
        -
      * - ``release_error``: OUT 3 us after release against the zero-input operating point (uV)
        - at most 40
        - 0.81
        - 1.03
        - 1.19
        - 0.19
        - 0.61
      * - ``pd_supply``: supply current in power-down (uA)
        - at most 1
        - 0.016
        - 0.059
        - 0.016
        - 0.007
        - 0.621
      * - ``hold_pole``: hold pole of the model fit (MHz)
        - at least 10
        - 61.9
        - 53.1
        -
        -
        -
      * - ``model_responsivity``: responsivity of the model at -30 dBm (V/W)
        - at least 4000
        - 11088
        - 6528
        -
        -
        -
      * - ``core_responsivity``: collector responsivity of the core alone (V/W)
        - at least 1334
        - 3680
        - 2483
        - 5090
        - 5152
        - 2456
      * - ``pair_gate``: input capacitance of the pair at 1 MHz (fF)
        - at most 300
        - 120.2
        - 118.6
        - 118.4
        - 124.5
        - 128.9

   The drift bench sets its own temperatures, so slow_hot and slow_cold
   give the same drift. Row ``a1_rail`` runs at slow_cold with VDD at
   1.32 V and VREF at 0.88 V, and the table gives the worst of its 20
   samples. The stretch window from -28 to -10 dBm is not met at slow_cold
   and fast_cold, where OUT reaches its lower limit before -10 dBm. Its
   least slope there is 0.004 and -0.001 dB/dB, and at fast_cold one 1 dB
   step goes the wrong way by 253 uV. At typ its least slope is 0.302. From
   -45 to -28 dBm the stretch window is met at every corner.

3.4 Amplifier and supply rejection
   The table gives the figures of the amplifier at each corner, from
   benches ``stability``, ``step`` and ``supply`` of the same run. Single
   runs of the same benches on commit 18f7d86, whose netlists are the same,
   agree with them within rounding (``doc/design_notes.rst`` section 2.10).
   The step runs from zero input to -15 dBm into 2 pF. VDD to OUT is the
   small-signal gain from the supply to OUT at zero input.

   .. list-table::
      :header-rows: 1
      :widths: 40 12 10 10 10 10 10

      * - figure
        - limit
        - typ
        - slow_hot
        - slow_cold
        - fast_cold
        - fast_hot
      * - A1 open-loop gain at DC (dB)
        -
        - 57.8
        - 59.9
        - 62.4
        - 61.0
        - 43.3
      * - A2 open-loop gain at DC (dB)
        -
        - 62.2
        - 55.8
        - 59.2
        - 57.6
        - 63.0
      * - ``opamp_gain``: lesser open-loop gain (dB)
        - at least 70
        - 57.8, not met
        - 55.8, not met
        - 59.2, not met
        - 57.6, not met
        - 43.3, not met
      * - ``step_settle``: settling to 1% of the step (ns)
        - at most 60
        - 32.25
        - 45.75
        - 41.25
        - 20.75
        - 27.00
      * - ``step_overshoot``: overshoot past the final level (%)
        - at most 2
        - 0.005
        - 0.033
        - 0.015
        - 1.638
        - 1.683
      * - zero-input OUT from 1.08 to 1.32 V (mV)
        -
        - 2.45
        - 2.94
        - 2.22
        - 2.23
        - 2.81
      * - ``supply_zero``: the same, referred to the input (uW)
        - at most 0.25
        - 0.223
        - 0.455, not met
        - 0.171
        - 0.126
        - 0.341, not met
      * - VDD to OUT at 1 kHz (dB)
        -
        - -40.2
        - -38.1
        - -40.2
        - -39.6
        - -37.7
      * - VDD to OUT at 1 MHz (dB)
        -
        - -15.9
        - -13.4
        - -14.7
        - -18.4
        - -16.9
      * - VDD to OUT at 10 MHz (dB)
        -
        - 2.8
        - 3.7
        - 2.9
        - 1.4
        - 2.8

   The op-amp gain misses 70 dB at every corner. The input pair has about
   0.2 V of drain margin, which holds the first stage near 25 dB, and at
   fast_hot A1's output sits about 0.12 V below VDD, where its output PMOS
   leaves saturation. The zero's shift misses 0.25 uW at slow_hot and
   fast_hot, because it follows the op-amps' gain. Both misses stand in
   ``signoff/pending``. Over 20 mismatch samples at typ (bench ``supply``
   on commit 18f7d86, the default fixed seed) the zero moves 0.13 to
   4.38 mV from 1.08 to 1.32 V, with a sigma of 1.02 mV, which is 0.012 to
   0.397 uW at the input. Seven of the 20 samples exceed 0.25 uW.

4 Typical characteristics
=========================

The curves below come from the model (``model/labsqd.sv``), fitted at each
corner from block simulations of the extracted core and pair and the
schematic bias and amplifier. They were made by ``make curves`` and ``make
datasheet`` on commit c5bfcce, before the amplifier revision, so they carry
the fits of the first amplifier. ``make curves`` has not been run on the
revised amplifier. Each corner is shown at its own temperature. The model
agrees with the transistors within 0.5 dB from -40 to -15 dBm at typ and
slow_hot. Above -12 dBm its load is an extrapolation (section 7).

The model was fitted again on the revised amplifier at typ and slow_hot
alone, by the model bench of the CI run on commit 230ae3f (section 3.2).
The revision leaves the core and the gain of 3 as they were, and the
refitted responsivity at -30 dBm lies within 0.3% of that of the curves.
Three figures of the revised amplifier differ from the curves. Its
amplifier pole is faster, so the settling times of section 4.5 are those
of the first amplifier. Its NEP at 1 MHz in section 3.2 is about 12%
higher at typ and slow_hot, so the curves of section 4.3 read low by about
as much. Its zero-input output moves more over temperature, and its drift
in section 3.2 is 1.7 to 11 times that of section 4.5 at the same corner,
so section 4.4 does not stand for it.

4.1 Transfer
   OUT against available input power from -50 to 0 dBm, in 0.25 dB steps.
   OUT reaches its lower limit between -12.25 and -8.75 dBm. The model holds
   OUT at the lowest value that its DC sweep of the load reached. At
   fast_hot and fast_cold that sweep ends before the amplifier's lower
   limit, so their flat tops at 0.17 V and 0.11 V are the model's and not
   the circuit's.

   .. image:: datasheet_transfer.png

4.2 Local slope
   The local slope is the derivative of 10 log10 of OUT's change from its
   zero-input value against input power. The shaded band is 0.3 to 1.3.

   .. image:: datasheet_slope.png

4.3 Noise-equivalent power
   The NEP is the model's output noise density, white with a 1/f corner as
   ``.noise`` gives it, divided by its responsivity at -30 dBm. It is an
   estimate, because ``.noise`` holds no carrier.

   .. image:: datasheet_nep.png

4.4 Zero-input output against temperature
   OUT at zero input at -20, 27 and 85 C for each corner's process and
   supply, without mismatch. slow_hot and slow_cold share their process and
   supply, so their lines lie on each other. Mismatch adds the offset of
   section 3, whose drift section 3 also gives.

   .. image:: datasheet_zero.png

4.5 Model figures at each corner
   The table gives the model's figures at each corner and its own
   temperature, from the same runs of ``make curves`` with the first
   amplifier. The drift is the
   spread of the zero-input output over -20, 27 and 85 C divided by the
   smaller responsivity of the two ends, without mismatch. The amplifier
   pole is the 3 dB point of OUT over COLD. That response has a shelf at
   about two thirds of its gain, so at fast_cold the 3 dB point lies past
   the shelf, and the settling time there is short of the circuit's.

   .. list-table::
      :header-rows: 1

      * - corner
        - responsivity at -30 dBm (V/W)
        - NEP at 1 MHz (pW/rtHz)
        - NEP at 10 kHz (pW/rtHz)
        - hold pole (MHz)
        - amplifier pole (MHz)
        - settling to 1% (ns)
        - drift (uW)
      * - typ
        - 11058
        - 12.5
        - 28.8
        - 58.5
        - 19.7
        - 40.5
        - 0.088
      * - slow_hot
        - 6526
        - 23.0
        - 56.8
        - 50.9
        - 10.5
        - 73.6
        - 0.034
      * - slow_cold
        - 13056
        - 10.6
        - 22.7
        - 52.7
        - 15.8
        - 50.1
        - 0.034
      * - fast_cold
        - 17851
        - 7.5
        - 15.6
        - 68.2
        - 78.4
        - 14.6
        - 0.041
      * - fast_hot
        - 8281
        - 16.1
        - 41.9
        - 72.8
        - 23.7
        - 33.6
        - 0.190

4.6 Layout
   Every leaf of the detector is drawn by ``make layout``, one Magic script
   a leaf, and ``stage_a1`` and ``stage_a2`` by one script with the sizes of
   each as its parameters. The top cell ``labsqd`` is a schematic that
   places them. The table gives each leaf's size and the area that
   ``signoff run signoff/labsqd_layout.toml`` reports for it on commit
   1fda348.

   .. list-table::
      :header-rows: 1

      * - cell
        - contents
        - size (um)
        - area (um2)
      * - ``core``
        - rectifier, replica, mirror, loads, hold and coupling caps
        - 120.2 by 146.0
        - 17552
      * - ``pair``
        - input pair of one op-amp
        - 30.4 by 5.5
        - 168.2
      * - ``bias``
        - beta multiplier, start-up, power-down, mirrors
        - 164.6 by 82.8
        - 13620
      * - ``stage_a1``, ``stage_a2``
        - op-amp stage less its pair, one each
        - 98.3 by 65.1
        - 6394.7 each
      * - ``gain``
        - gain network with its lead capacitors
        - 34.5 by 122.3
        - 4225.6

   .. image:: core_layout.png

   .. image:: pair_layout.png

   .. image:: bias_layout.png

   .. image:: stage_a1_layout.png

   .. image:: stage_a2_layout.png

   .. image:: gain_layout.png

5 RF port, power-down and overload
==================================

5.1 Return loss and base drive
   The port is capacitive, so it is not matched to 50 ohm. The table gives
   the return loss at RFIN and the base drive, the detector base voltage
   squared over the matched port voltage squared, at 61.5 GHz on the
   extracted core and pair (``make port`` on commit ec10148).

   .. list-table::
      :header-rows: 1

      * - corner
        - return loss (dB)
        - base drive
      * - typ
        - 2.61
        - 0.482
      * - slow_hot
        - 2.37
        - 0.444
      * - fast_cold
        - 2.97
        - 0.515

5.2 Power-down
   PD high turns off the bias, both rectifier branches and both op-amps. The
   power-down inverter of the bias cell pulls the first-stage output of each
   op-amp to VDD and NBIAS to VSS, so both output devices are off. OUT is
   then left to the gain network, which rests at VREF, and no current flows
   between the rails and VREF. After PD is released the bias starts, CB
   recharges through RB to its operating voltage, and OUT returns to its
   zero-input value.

   The table gives the figures of power-down over the five corners, from
   benches ``startup`` and ``function`` of the CI run on commit 230ae3f. The
   bench ``function`` sets PD high again 3 us after its release and ends
   its record 100 ns later.

   .. list-table::
      :header-rows: 1

      * - figure
        - min
        - typ
        - max
        - unit
        - limit
      * - ``pd_supply``: supply current in power-down
        - 0.007
        - 0.016
        - 0.621
        - uA
        - at most 1
      * - bias start-up, the slower of a VDD ramp and a PD release
        - 1.38
        - 1.61
        - 1.70
        - us
        - at most 5
      * - ``release_error``: OUT 3 us after release against the zero-input operating point
        - 0.19
        - 0.81
        - 1.19
        - uV
        - at most 40
      * - OUT 100 ns after PD rises
        - -3.8
        - -3.8
        - -3.0
        - mV
        -

   The supply current in power-down is leakage, and it is highest at
   fast_hot.

   On entering power-down OUT is first pulled to about -3 mV. The rising
   first-stage output kicks the sink gate up through CB before NBIAS and RB
   hold it off, so the sink turns on and pulls OUT to the lower rail. OUT
   then returns to VREF through the gain network into its load. 100 ns
   after PD rises OUT is still at -3.0 to -3.8 mV at every corner, and the
   return to VREF lies beyond the end of the record. The time that it
   takes has not been simulated. This is a limitation of the design.

5.3 Overload and recovery
   A 0 dBm burst drives OUT further down, with no reversal, and the
   collector arrays saturate. The table gives OUT at the end of a 40 ns
   burst and the time after it until OUT stays within 10% of the -30 dBm
   change of its zero-input value, on the extracted core and pair of commit
   4ecb825 (``make overload``, recorded in ``doc/design_checks.rst`` section
   5). At slow_hot OUT had not returned when the record ended. These runs
   were made with the first amplifier, whose op-amps had a class-A sink.
   The burst has not been run on the revised amplifier.

   .. list-table::
      :header-rows: 1

      * - corner
        - OUT at the end of the burst (V)
        - recovery (ns)
      * - typ
        - 0.254
        - 99
      * - slow_hot
        - 0.369
        - more than 139
      * - slow_cold
        - 0.242
        - 116
      * - fast_cold
        - 0.084
        - 70
      * - fast_hot
        - 0.245
        - 87

6 Integration notes
===================

6.1 VREF
   OUT sits at VREF plus the offset at zero input and falls with power, so
   VREF sets the top of the output swing. VREF must stay within 0.88 to
   0.90 V. At its top and 1.08 V the zero-input output over 20 mismatch
   samples comes within 152.6 mV of VDD at fast_cold, on the extracted core
   and pair with the revised amplifier (``make window``, commit a33ff2a,
   ``doc/design_checks.rst`` section 4.2). slow_cold has no such record on
   the revised amplifier. VREF feeds the first op-amp's gain network, R1 and
   R2 in series, three rppd units of about 30 kOhm, to that op-amp's
   output. Its source must be 100 ohm or less. The current of R1 changes
   with the supply, so the source impedance adds to the zero's supply
   shift. At 100 ohm it gave 0.40 mV of the zero's shift at typ, from an
   operating point of bench ``supply`` at 1.08 and 1.32 V on commit
   33dd6a4, whose amplifier differs from the final one only in CB. The
   replica branch cancels the detector's quiescent level, so the systematic
   offset is a few millivolts. The mismatch offset of section 3 is not
   trimmed in the IP.

6.2 Output load
   OUT drives the next stage's 2 pF sampling input. Each op-amp is stable
   with that load at every corner (section 3). No larger load was
   simulated. A step from zero input to -15 dBm settles to 1% of its change
   within 60 ns at every corner, and overshoots by less than 2% of it
   (section 3.4), so a sample taken 60 ns after a level change reads within
   1% of the change.

6.3 Power-down
   PD is a CMOS input referred to VDD and VSS. The bias starts both when
   VDD ramps with PD low and when PD is released with VDD up. In power-down
   OUT rests at VREF, close to its zero-input level, so a reading taken in
   power-down reads as no input. The next stage must know the state of PD.
   OUT is then held only by the gain network, six rppd units of about
   30 kOhm in series to VREF, and the next stage must draw no current from
   it. A sample taken after PD rises, before OUT has returned to VREF, may
   read the pull of OUT toward VSS of section 5.2 as a large input power.

6.4 Supply rejection
   Both collectors sit one load drop below VDD, so the supply enters the
   amplifier as a common-mode input, and the op-amps' finite gain lets part
   of it through to OUT. Section 3.4 gives the zero's shift over the supply
   range and the gain from VDD to OUT at each corner. The zero's shift
   exceeds the limit of row ``supply_zero`` at slow_hot and fast_hot. At
   10 MHz VDD reaches OUT with a gain above 0 dB at every corner, so supply
   ripple near 10 MHz passes to OUT unattenuated. The supply of the IP must
   be filtered there to the level that the system can accept.

7 Behavioural model
===================

``model/labsqd.sv`` is a real-number SystemVerilog model for system
simulation in Verilator 5.046 or any simulator with real ports. Its ports
are ``rf_dbm`` (available power in dBm, below -150 for no tone), ``vref``,
``vdd``, ``pd`` and ``out``. It reads the parameters of one corner from the
file named by the plusarg ``+params=``, one name and value a line, which the
model bench writes as ``model.params`` in its run folder. The transfer, the
noise density (function ``noise_density``) and the settling through the
hold and amplifier poles are described in ``doc/design_notes.rst`` section
9. The model does not carry mismatch, start-up, overload recovery or
behaviour above VDD - 0.1 V at OUT. Above -12 dBm its load is an
extrapolation of the fit.

The model bench of the CI run on commit 230ae3f fitted the model on the
revised amplifier at typ and slow_hot. Its error against the transistors,
its responsivity, its hold pole and its settling are given in section 3.2.
Its amplifier pole is 27.5 MHz at typ and 17.3 MHz at slow_hot, against
19.7 and 10.5 MHz with the first amplifier (section 4.5). No fit needed a
change for the revised amplifier. The model follows OUT through one pole
and carries no slew limit. The revised output stage is class AB,
and its large step settles within the limit of row ``step_settle``, so the
one-pole follower was kept.

In power-down the model sets OUT to VREF, where the gain network of the
revised circuit leads it (section 5.2). The model does not carry the pull
toward VSS on entering power-down.
