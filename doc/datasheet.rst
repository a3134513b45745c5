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
   The figures of sections 3.2 to 3.4, 5.2 and 7 come from the CI run on
   commit 3f92966, a clean clone run by ``bash .ci/run`` with an empty HOME.
   It ran ``signoff run signoff/labsqd.toml`` and ``signoff run
   signoff/labsqd_layout.toml`` at VREF 0.89 V with 2 pF on OUT, with every
   leaf drawn and simulated from its merged extraction. The later commits
   change no netlist, bench or reading, and ``make extraction`` on commit
   6797dba gives the same merged netlists of the six leaves, byte for byte,
   as on commit 3f92966.

   The record kept of that run, in the README and in ``signoff/pending``,
   holds the figure of each own row at its worst corner, the model's error
   at both of its corners and the figures of the rows that it missed. It
   holds no figure of the other rows of the specification. Each of those
   was met at every corner that it is judged at, and the tables give its
   bound in place of a figure, as "within the limit". In those sections a
   figure that no row bounds is not given. NEP is an estimate from
   ``.noise`` at zero input, divided by the responsivity at -30 dBm.
   The model's figures come from the model bench, which fits the Verilator
   model to block simulations of the extracted leaves and compares it with
   a transistor sweep of the whole detector.

   The models configuration ended SIGNOFF OPEN. Every binding row of the
   specification is met at every corner at which it is judged. Two stretch
   rows of the window from -28 to -10 dBm and the own rows ``opamp_gain``
   and ``supply_zero`` are not met, and each stands in ``signoff/pending``.
   Both planted faults were caught, the disabled start-up by row ``startup``
   and the swapped gain resistors by own row ``model_responsivity``. The
   configuration of the drawn leaves ended SIGNOFF PASS, with no DRC error,
   all six leaves matched by LVS, every own row met and both planted layout
   faults caught by LVS.

   The carrier benches run the tone pre-warped at 8 points a cycle. The
   function, noise and drift benches read one -30 dBm window of 34 ns, and
   the drift bench holds it at 85 C alone. The lower staircase steps every
   20 ns and is read from 6 ns after each edge, and the upper staircase
   steps every 15 ns and is read from 8 ns. Bench ``reference``, at 32
   points a cycle, ran at typ and slow_hot on commit 3f92966 and was read
   beside the staircases of the run (``doc/design_notes.rst`` section
   6.23). The lower staircase reads its levels 0.10 to 0.28% high at typ
   and 0.35 to 0.53% high at slow_hot. The upper staircase reads them 0.57
   to 0.81% high at typ and 1.22 to 1.49% high at slow_hot, outside the 1%
   of that check, and the miss stands in ``signoff/pending``. Both read
   their slopes within 0.005 dB/dB. No row reads a level of the upper
   staircase.

3.2 Rows of the specification
   The table gives each row of the specification with its limit, the
   corners at which it is judged and its figure in the run.

   .. list-table::
      :header-rows: 1
      :widths: 40 10 14 14 22

      * - row and characteristic
        - unit
        - limit
        - corners
        - figure
      * - ``main_typ``, ``main``: responsivity at -30 dBm after power-down
          release
        - V/W
        - at least 4000
        - every corner, ``main_typ`` at typ
        - within the limit
      * - ``responsivity``: responsivity at -30 dBm, staircase from zero
          input
        - V/W
        - at least 4000
        - every corner
        - within the limit
      * - ``nep``: NEP at 1 MHz, estimate
        - pW/rtHz
        - at most 80
        - every corner
        - within the limit
      * - ``nep_10k``: NEP at 10 kHz, estimate, stretch
        - pW/rtHz
        - at most 150
        - every corner
        - within the limit
      * - ``range_low_slope_min``, ``range_low_slope_max``: local slope,
          -40 to -28 dBm
        - dB/dB
        - 0.3 to 1.3
        - every corner
        - within the limit
      * - ``range_low_monotonic``: least output step of 1 dB, -40 to
          -28 dBm
        - uV
        - at least 0
        - every corner
        - within the limit
      * - ``range_high_slope_min``, ``range_high_slope_max``: local slope,
          -28 to -15 dBm
        - dB/dB
        - 0.3 to 1.3
        - every corner
        - within the limit
      * - ``range_high_monotonic``: least output step of 1 dB, -28 to
          -15 dBm
        - uV
        - at least 0
        - every corner
        - within the limit
      * - ``range_wide_low_slope_min``, ``range_wide_low_slope_max``: local
          slope, -45 to -28 dBm, stretch
        - dB/dB
        - 0.3 to 1.3
        - every corner
        - within the limit
      * - ``range_wide_low_monotonic``: least output step of 1 dB, -45 to
          -28 dBm, stretch
        - uV
        - at least 0
        - every corner
        - within the limit
      * - ``range_wide_high_slope_min``: least local slope, -28 to -10 dBm,
          stretch
        - dB/dB
        - at least 0.3
        - every corner
        - not met at fast_cold (-0.0014) and slow_cold
      * - ``range_wide_high_slope_max``: greatest local slope, -28 to
          -10 dBm, stretch
        - dB/dB
        - at most 1.3
        - every corner
        - within the limit
      * - ``range_wide_high_monotonic``: least output step of 1 dB, -28 to
          -10 dBm, stretch
        - uV
        - at least 0
        - every corner
        - not met at fast_cold (-285), within the limit elsewhere
      * - ``drift``: zero-input drift from -20 to 85 C, referred to the
          input
        - uW
        - at most 1
        - every corner
        - within the limit
      * - ``drift_mc``: the same, worst of 20 mismatch samples
        - uW
        - at most 1
        - typ
        - within the limit
      * - ``phase_margin``: lesser phase margin of A1 and A2 with 2 pF
        - deg
        - at least 55
        - every corner
        - within the limit
      * - ``startup``: bias start-up to 1% of the nominal supply current,
          the slower of a 1 us VDD ramp with PD low and a PD release with
          VDD up
        - us
        - at most 5
        - every corner
        - within the limit
      * - ``power``: supply power at zero input
        - mW
        - at most 0.8
        - typ
        - within the limit
      * - ``model``: model error from -40 to -15 dBm, against the
          transistors
        - dB
        - at most 0.5
        - typ, slow_hot
        - 0.021 at typ, 0.031 at slow_hot

   At slow_cold and fast_cold OUT reaches its lower limit before -10 dBm.
   At 1.08 V and -20 C the collector reaches the floor of the amplifier's
   input pair near -12 dBm (``doc/design_notes.rst`` section 7.3).

   Start-up is timed from VDD at 99.9% of its final value, or from the PD
   release, until the supply current stays within 1% of its nominal value.

   The drift over mismatch at the other four corners, the output window
   over mismatch and the offset sigma are design checks outside CI. They
   were run before the bias and the amplifier were drawn and are recorded
   in ``doc/design_checks.rst`` sections 3 and 4.

3.3 Own rows
   The table gives the project's own rows at their worst corner, apart from
   the rows of the amplifier (section 3.4) and of power-down (section 5.2).
   Rows ``core_responsivity`` to ``gain_match`` belong to the configuration
   of the drawn leaves and judge each extracted leaf alone.

   .. list-table::
      :header-rows: 1
      :widths: 40 10 14 14 22

      * - row and characteristic
        - unit
        - limit
        - corners
        - figure
      * - ``a1_rail``: A1 output below VDD at 1.32 V and VREF 0.88 V,
          worst of 20 samples
        - mV
        - at least 50
        - slow_cold
        - 74.4
      * - ``hold_pole``: pole of the detector collector at zero input,
          model fit
        - MHz
        - at least 10
        - typ, slow_hot
        - 53.4 at slow_hot
      * - ``model_responsivity``: responsivity of the model at -30 dBm
        - V/W
        - at least 4000
        - typ, slow_hot
        - 6485 at slow_hot
      * - ``core_responsivity``: collector responsivity of the core alone at
          -30 dBm
        - V/W
        - at least 1334
        - every corner
        - 2456 at fast_hot
      * - ``pair_gate``: input capacitance of the pair at 1 MHz
        - fF
        - at most 300
        - every corner
        - 128.9 at fast_hot
      * - ``stage_a1_crossover``: unity-gain frequency of the first stage
          into 2 pF
        - MHz
        - 49 to 77
        - every corner
        - 54.85 to 62.24
      * - ``stage_a2_crossover``: unity-gain frequency of the second stage
          into 2 pF
        - MHz
        - 86 to 133
        - every corner
        - 95.53 to 109.5
      * - ``bias_iref``: IREF of the bias alone
        - uA
        - 40.0 to 62.4
        - every corner
        - 41.67 to 58.35
      * - ``gain_match``: ratio error of the gain network over 20 samples,
          3 sigma
        - %
        - -1.8 to 1.8
        - typ
        - -0.92 to +0.73 about the mean

   Rows ``hold_pole`` and ``model_responsivity`` are judged at typ and
   slow_hot, the corners where the model is compared with the transistors.
   ``make curves`` gives the hold pole at all five corners with the first
   amplifier (section 4.5).

3.4 Amplifier and supply rejection
   The table gives the own rows of the amplifier, from benches
   ``stability``, ``step`` and ``supply`` of the same run. The step runs
   from zero input to -15 dBm into 2 pF.

   .. list-table::
      :header-rows: 1
      :widths: 40 10 14 14 22

      * - row and characteristic
        - unit
        - limit
        - corners
        - figure
      * - ``opamp_gain``: lesser open-loop gain at DC of A1 and A2
        - dB
        - at least 70
        - every corner
        - not met at any corner, 43.3 at fast_hot and at most 59.2
          elsewhere
      * - ``step_settle``: settling to 1% of the step
        - ns
        - at most 60
        - every corner
        - 51.25 at slow_hot
      * - ``step_overshoot``: overshoot past the final level, in % of the
          step
        - %
        - at most 2
        - every corner
        - 0.069 at slow_hot
      * - ``supply_zero``: zero-input OUT from 1.08 to 1.32 V, referred to
          the input
        - uW
        - at most 0.25
        - every corner
        - not met at slow_hot (0.460) and fast_hot (0.343), 0.224 at typ

   The input pair has little drain margin, which holds the first stage's
   gain low, and at fast_hot A1's output sits so close to VDD that its
   output PMOS leaves saturation (``doc/design_notes.rst`` section 2.6).
   The zero's supply shift follows the op-amps' gain. Both misses stand in
   ``signoff/pending`` with their recorded attempts. Bench
   ``supply`` also reads the gain from VDD to OUT at 1 kHz, 1 MHz and
   10 MHz, which no row bounds, and the record of the run holds no figure
   of it.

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

The model was fitted again at typ and slow_hot alone, with every leaf
drawn, by the model bench of the run of section 3.1. The revision of the
amplifier leaves the core and the gain of 3 as they were, and the refitted
responsivity at -30 dBm at slow_hot (section 3.3) lies 0.6% below that of
the curves. The revised amplifier has its own pole, noise and drift, and
the record of that run holds none of them at each corner. The settling
times of section 4.5 are therefore those of the first amplifier. Sections
4.3 and 4.4 do not stand for the revised amplifier either. In the CI run on
commit 230ae3f, with the revised amplifier as a schematic, its NEP at
1 MHz was about 12% higher than that of the curves at typ and slow_hot,
and its drift 1.7 to 11 times that of section 4.5 at the same corner.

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
   supply, so their lines lie on each other. Mismatch adds an offset,
   whose drift row ``drift_mc`` bounds (section 3.2).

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

   The table gives the rows of power-down, from benches ``startup`` and
   ``function`` of the run of section 3.1, at their worst corner. Bench
   ``function`` sets PD high again 3 us after its release and ends its
   record 100 ns later.

   .. list-table::
      :header-rows: 1
      :widths: 40 10 14 14 22

      * - row and characteristic
        - unit
        - limit
        - corners
        - figure
      * - ``pd_supply``: supply current in power-down
        - uA
        - at most 1
        - every corner
        - 0.619 at fast_hot
      * - ``startup``: bias start-up to 1% of the nominal supply current,
          the slower of a 1 us VDD ramp with PD low and a PD release with
          VDD up
        - us
        - at most 5
        - every corner
        - within the limit
      * - ``release_error``: OUT 3 us after release against the zero-input
          operating point
        - uV
        - at most 40
        - every corner
        - 4.08 at slow_hot

   The supply current in power-down is leakage, and it is highest at
   fast_hot.

   On entering power-down the rising first-stage output kicks the sink gate
   up through CB before NBIAS and RB hold it off, so the sink turns on and
   pulls OUT toward the lower rail. OUT then returns to VREF through the
   gain network into its load. The return lies beyond the end of the
   record of bench ``function``, and its time has not been simulated. This
   is a limitation of the design.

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
   offset is a few millivolts. The mismatch offset is not trimmed in the
   IP.

6.2 Output load
   OUT drives the next stage's 2 pF sampling input. Each op-amp is stable
   with that load at every corner (section 3.2). No larger load was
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
   of it through to OUT. The zero's shift over the supply range exceeds
   the limit of row ``supply_zero`` at slow_hot and fast_hot (section 3.4).
   The gain from VDD to OUT has no figure from the run of section 3.1. In
   the CI run on commit 230ae3f, with the bias and the amplifier as
   schematics, VDD reached OUT with a gain above 0 dB at 10 MHz at every
   corner (``doc/design_review.rst``, finding G2), so supply ripple near
   10 MHz passes to OUT unattenuated. The supply of the IP must be filtered
   there to the level that the system can accept.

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

The model bench of the run of section 3.1 fitted the model to the drawn
leaves at typ and slow_hot. Its error against the transistors is given in
section 3.2, and its responsivity and hold pole in section 3.3. The
record of that run holds no figure of the fitted amplifier pole or of the
model's settling time, and no row bounds them. The model follows OUT
through one pole and carries no slew limit. The output stage is class AB,
and its large step settles within the limit of row ``step_settle``, so the
one-pole follower was kept.

In power-down the model sets OUT to VREF, where the gain network of the
revised circuit leads it (section 5.2). The model does not carry the pull
toward VSS on entering power-down.
