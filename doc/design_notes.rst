.. ----------------------------------------------------------------------------
.. design_notes.rst
.. Design failures met in labsqd, with cause and fix
.. ----------------------------------------------------------------------------

===================
labsqd design notes
===================

1 Detector core
===============

1.1 Responsivity short at slow_hot
   The first core had Rt conductance-matched at 54 ohm and Cc of 384 fF. It
   gave 1.70 kV/W at the collector at slow_hot, only 1.28 times the 1.33 kV/W
   that the gain of 3 needs. The cause is a capacitive port. The wire load and
   the coupling branch put the port voltage squared at 0.6 of its matched
   value. Cc was raised to 600 fF and Rt to 75 ohm, which gave 2.04 kV/W at
   slow_hot. The return loss fell from 3.8 to 2.9 dB as a result.

1.2 Hold pole below 20 MHz
   With Ch of 1.2 pF the hold pole was 19.0 MHz at typ with 0.3 pF of
   op-amp gates, because the PMOS gate, the collectors and their Miller
   capacitance add about 0.35 pF. Ch was cut to 1.1 pF, giving 20.2 MHz.

1.3 Rectified level depends on the solver tolerance
   The rectified change (70 uV to 100 mV) rides on a collector near 1 V, so
   Newton tolerance errors build up on Ch. Against trapezoidal integration at
   32 points a cycle with reltol 1e-6, reltol 1e-3 read +78% at -30 dBm and
   reltol 1e-4 read +43% at -47 dBm. Gear integration at 16 points a cycle
   damped the carrier and read -6.7%. Every bench therefore runs
   trapezoidal integration with reltol 1e-5 (``[spice] options``).

1.4 The carrier must bound the time step
   Without a maximum step, ngspice's truncation-error control let the step
   grow across the 61.5 GHz tone. On a single-HBT rectifier the -30 dBm
   change then read 0.06 mV against 1.16 mV with the step held to 1/16 of a
   cycle. Every RF window sets the maximum step from the carrier.

1.5 Base-feed resistors made most of the noise
   With 3 kOhm base-feed resistors, RB made 81% of the output noise power
   at 1 MHz at typ and 73% at slow_hot. Its thermal noise reaches the base
   through the junction resistance and the collector through gm. RB was cut
   to 293 Ohm (rppd 2 um by 2 um), the least NEP within 0.3 dB of base-drive
   loss, which halved the output noise. The trade is in
   ``doc/design_checks.rst`` section 6.

1.6 Planned base wiring costs a decibel
   The drawn array of 48 units was planned to put about 30 fF of wiring on
   each base net. With that capacitance in the schematic the base drive fell
   1.3 dB. Cc was raised from 20 um to 28 um and Rt from 75 to 95 ohm, which
   keeps the port conductance at 0.81/50 ohm and won back 0.59 dB at typ
   and 0.53 dB at slow_hot. The base drive has no optimum inside this range,
   because the port is capacitive, so Rt was held by the port conductance.
   The responsivity at slow_hot fell from 6.3 to 5.4 kV/W, which leaves 1.34
   times the 4 kV/W limit against the 1.5 times that the budget planned.

1.7 Hold pole on the second op-amp's loop
   With Ch of 27 um the hold pole was 29.1 MHz at fast_cold, only 1.06
   times the 27.5 MHz loop crossover of the second op-amp, and 1.11 times
   at slow_cold. The two poles then settle as one slow pair. Ch was cut to
   14 um, which puts the hold pole at 54 to 78 MHz over the corners and at
   least 2.6 times the loop crossover (``make load-trade``, bench
   ``load_op``).

2 Instrumentation amplifier
===========================

2.1 Input pair out of saturation at 1.08 V
   A PMOS mirror load of 8 um by 2 um needed 0.73 V of source-gate voltage at
   slow_cold, which left the input pair in triode with a 0.87 V input. The load
   was widened to 60 um by 1 um, which runs in weak inversion and leaves the
   pair 0.17 V of drain-source margin.

2.2 Noise of the first pair
   A 100 um2 pair with a short load gave 0.21 mS of pair transconductance and
   40 nV/rtHz at 1 MHz. The pair was moved to 16 um by 1.6 um a side, which
   gives 24 to 32 nV/rtHz over the corners. At slow_hot the figure is 31.6
   nV/rtHz against the 30 nV/rtHz budget, set by the PMOS load's thermal and
   flicker noise. Larger loads moved it by under 1 nV/rtHz.

2.3 First op-amp output short of the rail
   With the output PMOS at twice the load's W/L, the first op-amp output was
   40 to 53 mV low at VDD - 0.05 V. The gate of the output PMOS cannot fall
   below the tail node at a high input common mode. The output PMOS was made
   eight times the load's W/L (240 um by 0.5 um), which leaves about 1 mV of
   error. The cost is 2.4 to 4.7 mV of systematic offset per op-amp, which
   cancels to first order at OUT.

2.4 Loop-gain bench coupled through the bias
   A shared NBIAS carried the injected signal between the four injection
   copies of the stability bench, and the loop gain read near 0 dB up to
   1 GHz. Each copy now has its own bias diode.

2.5 Op-amp not stable as a follower
   The op-amp is compensated for the feedback factors of the instrumentation
   amplifier, 2/3 for A1 and 1/3 for A2. As a unity-gain follower into 2 pF
   its phase margin is only 18 to 38 degrees, so it must not be reused that
   way.

2.6 First op-amp gain collapses near VDD
   The open-loop gain at DC fell short of 70 dB at every corner. On commit
   06f0d7a the stability bench gave 56.2 dB at typ, 52.3 dB at slow_hot,
   55.4 dB at slow_cold, 44.4 dB at fast_hot and 54.0 dB at fast_cold. The
   input pair limits the first stage. Its drain sits about 0.2 V above the
   tail, so its gm/gds is only about 21 and the first stage gives about
   25 dB at typ. The rest must come from the output stage. A1's output sits
   at COLR + (COLR - VREF)/2, about 0.12 V below VDD at fast_hot with VREF
   at 0.89 V. Its output PMOS is then out of saturation with a gm/gds of 8.9
   (operating point of the stability deck at fast_hot, commit 33dd6a4), so
   A1 gives 43.3 dB there.

   The table gives the trials, each on the stability bench with the netlist
   of commit 33dd6a4 changed as stated, at typ, slow_hot, fast_hot and
   fast_cold. None was kept. A longer output PMOS
   or a smaller A1 output current buys 3 to 7 dB, and each costs its phase
   margin at the fast corners before the gain is reached.

   .. list-table::
      :header-rows: 1

      * - change
        - gain_db typ (dB)
        - A1 gain fast_hot (dB)
        - least phase margin (deg)
      * - none, commit 33dd6a4
        - 57.8
        - 43.3
        - 63.5, fast_hot
      * - output PMOS 672 um by 1.4 um in both op-amps
        - 61.0
        - 44.0
        - 47.5, fast_hot
      * - A1 sink of 8 units
        - 62.4
        - 48.8
        - 58.1, fast_cold
      * - A1 sink of 4 units
        - 62.5
        - 50.3
        - 47.7, fast_cold
      * - load PMOS twice as wide
        - 58.2
        - 44.3
        - 59.7, fast_hot

   A1's output headroom is fixed by the gain split and the output window,
   so 70 dB at fast_hot needs more gain in the first stage than the pair's
   0.2 V of drain margin allows. The gain row is left unmet with its best
   figure.

2.7 Zero moved by the supply through the op-amps' errors
   With the tail self-cascoded and the output PMOS at 0.7 um (commit
   33dd6a4), zero-input OUT moved 2.45 mV at typ from 1.08 to 1.32 V, against
   3.31 mV on commit 06f0d7a (bench supply at typ). An operating point of the
   supply deck at 1.08 and 1.32 V, with the op-amp inputs probed, splits the
   2.45 mV into three parts of the same sign. A1's input error grows by
   0.36 mV as its output climbs toward VDD, which is 1.07 mV at OUT. A2's
   error falls by 0.33 mV as its output PMOS gains drain voltage, which is
   0.98 mV at OUT. The rest, 0.40 mV, is VREF itself, moved through the 100
   ohm reference impedance by the change of R1's current.

   Gain units of twice the resistance (2 um by 456 um) cut the shift to
   1.79 mV at typ and 2.16 mV at slow_hot. They load FB2 with more rppd
   capacitance, which pulled A2's crossover to 12.9 MHz at slow_hot, and the
   lead capacitors that restored it (22 um and 11 um, with 19 um across R1
   for the 1 MHz rejection) left pole-zero pairs of about 45 ns. The step at
   slow_hot was then still moving at 75 ns, and the change was dropped.

2.8 Power-down release slowed by the class-AB coupling
   On commit bb1263c row release_error was missed at typ, slow_hot and
   slow_cold, with 58.7, 451.7 and 288.4 uV (bench function). The supply
   current after release took 3.60 us to reach 1% of nominal at slow_hot
   (bench startup), against 1.26 us on commit fcb9fbb. In power-down the
   first-stage output is at VDD and the sink gate at VSS, so CB holds about
   1.1 V. After release it must discharge to its operating voltage of about
   0.4 V through RB, and the loop roughly doubles CB as seen from RB, since
   a rising sink gate lowers the first-stage output. CB was cut from 50 um
   to 30 um a side. The release then takes 1.41 us at slow_hot (bench
   startup), the release error is 1.03 uV there (bench function), and the
   step at slow_hot settles in 45.75 ns against 45.5 ns (bench step), all
   on the netlist of commit 18f7d86.

2.9 Gain-resistor fault off its context
   The phase-lead capacitor of commit 06f0d7a moved the lines of the second
   op-amp's network, so tests/faults/gain_resistors_swapped.patch no longer
   applied. Its context now carries XC4.

2.10 Figures of the revised amplifier
   The figures below come from single runs of each bench at each corner on
   commit 18f7d86, with the zero's shift referred to the input by commit
   7c0dfeb, whose netlists are the same. Each run used the extracted core and
   pair and the schematic bias and amplifier. The gain row and the zero's
   supply shift at slow_hot and fast_hot are not met (sections 2.6 and 2.7).
   The power at fast_hot is above 0.8 mW, where row power does not apply.

   .. list-table::
      :header-rows: 1

      * - figure
        - typ
        - slow_hot
        - slow_cold
        - fast_hot
        - fast_cold
      * - open-loop gain, lesser op-amp (dB)
        - 57.8
        - 55.8
        - 59.2
        - 43.3
        - 57.6
      * - A1 / A2 open-loop gain (dB)
        - 57.8 / 62.2
        - 59.9 / 55.8
        - 62.4 / 59.2
        - 43.3 / 63.0
        - 61.0 / 57.6
      * - phase margin, lesser loop (deg)
        - 68.9
        - 75.3
        - 74.6
        - 63.0
        - 63.2
      * - A2 loop crossover (MHz)
        - 25.3
        - 17.5
        - 25.5
        - 24.7
        - 31.9
      * - step settling to 1% (ns)
        - 32.25
        - 45.75
        - 41.25
        - 27.00
        - 20.75
      * - step overshoot (%)
        - 0.004
        - 0.033
        - 0.015
        - 1.683
        - 1.638
      * - zero shift, 1.08 to 1.32 V (mV)
        - 2.45
        - 2.94
        - 2.22
        - 2.81
        - 2.23
      * - zero shift at the input (uW)
        - 0.223
        - 0.455
        - 0.171
        - 0.341
        - 0.126
      * - VDD to OUT, 1 kHz / 1 MHz / 10 MHz (dB)
        - -40.2 / -15.9 / 2.8
        - -38.1 / -13.4 / 3.7
        - -40.2 / -14.7 / 2.9
        - -37.7 / -16.9 / 2.8
        - -39.6 / -18.4 / 1.4
      * - supply current in power-down (uA)
        - 0.016
        - 0.059
        - 0.016
        - 0.621
        - 0.007
      * - start-up, slower sequence (us)
        - 1.61
        - 1.50
        - 1.64
        - 1.70
        - 1.38
      * - responsivity at -30 dBm (V/W)
        - 11014
        - 6471
        - 13002
        - 8253
        - 17733
      * - supply power at zero input (mW)
        - 0.634
        - 0.485
        - 0.472
        - 0.849
        - 0.662
      * - release error (uV)
        - 0.81
        - 1.03
        - 1.19
        - 0.61
        - 0.19

   Over 20 mismatch samples at typ (bench supply, the default fixed seed)
   the zero moved 0.13 to 4.38 mV from 1.08 to 1.32 V, 1.02 mV sigma, which
   is 0.012 to 0.397 uW at the input. Seven of the 20 samples exceed 0.25 uW
   at the input. Larger gain units would narrow the spread, and the only
   larger units tried are those of section 2.7.

   At slow_hot a 1 dB step of the staircase near -15 dBm is within its
   settled band after a fitted tail of 9.41 ns, and at typ after 6.06 ns
   (bench transfer_high), with every range row of that bench met at both.
   Bench transfer_low meets its rows with 11068 V/W at typ and 6877 V/W at
   slow_hot at -30 dBm. Its fitted tail is 10.07 ns at typ and stops at the
   fit's 60 ns bound at slow_hot.

   The hold pole was not fitted on this commit. The records of make curves
   on commit c5bfcce give 58.5 MHz at typ, 50.9 MHz at slow_hot and 68.2 MHz
   at fast_cold with the same core and pair, so A2's crossover of 31.9 MHz
   at fast_cold is below half the hold pole. Both bounds on A2's crossover
   hold with Ch of 14 um by 14 um, so Ch was left at its drawn size and the
   core was not redrawn. The step bench costs 2.0 to 3.0
   CPU-min a run on this host for 75 ns of carrier, and the supply bench
   about 0.14 CPU-min.

2.11 Drift raised by the revised amplifier
   The CI run on commit 230ae3f gave the figures of section 2.10 again at
   every corner, to the printed digits for the gain, step, supply and
   power-down rows. It also gave the zero-input drift from -20 to 85 C as
   0.319 uW at typ, 0.358 uW at both slow corners, 0.260 uW at fast_cold
   and 0.326 uW at fast_hot, and 0.406 uW at worst over 20 samples at typ.
   The CI run on commit c5bfcce, with the first amplifier, gave 0.034 to
   0.190 uW and 0.216 uW. Row ``drift`` keeps a margin of more than two to
   its 1 uW, and the drift at slow_cold and 1.32 V rose in the same way
   (``doc/design_checks.rst`` section 3.2). Bench ``drift_split`` later
   gave the op-amps' share (section 4.4).

2.12 Op-amps split into leaves
   Each op-amp is the drawn ``pair`` and a stage leaf, ``stage_a1`` or
   ``stage_a2``, and the gain network is the leaf ``gain``. The parent
   ``opamp`` with its size parameters and the shared parameter file are
   gone, and each stage carries its own sizes. The devices did not change.
   Benches ``stability``, ``startup``, ``supply``, ``function``, ``noise``
   and ``step`` at typ gave the same figures on commit 5c831e1 and on the
   split of commit 2e4fa30, to the printed digits for every row figure.
   The one printed difference was ``release_error_uv``, 0.814 against
   0.812, which is the settling of a 3 us run and not a device change.

2.13 Overshoot of the drawn second op-amp
   With every leaf extracted, the CI run on commit 0e169ef missed own row
   ``step_overshoot`` at fast_cold (3.29%) and fast_hot (2.92%) against 2%,
   where the schematic amplifier of commit 230ae3f gave at most 1.68%.
   Putting one leaf back to its schematic at a time (bench ``step`` at
   fast_cold) gave 2.24% with the schematic gain network and 2.63% with
   the schematic stages, so both add to it. The table gives the trials on
   the drawn leaves, each run by benches ``step``, ``stability`` and, for
   the last four, ``transfer_high`` at fast_cold.

   .. list-table::
      :header-rows: 1

      * - change
        - overshoot fast_cold / fast_hot (%)
        - settling slow_hot (ns)
        - least phase margin (deg)
        - transfer_high at fast_cold
      * - none, commit 0e169ef
        - 3.29 / 2.92
        - 43.0
        - 62.2, fast_hot
        - read
      * - lead capacitor C4 of 12 um
        - 0.05 / 0.07
        - not run, 49 to 51 ns at the fast corners
        - 58.9, fast_cold
        - not run
      * - lead capacitor C4 of 10 um
        - 0.003 / 0.007
        - OUT still moving at the end of the step
        - 63.8, fast_cold
        - not run
      * - A2's Miller capacitor of 24 um
        - 0.19 / 0.30
        - 49.5
        - 68.4, fast_hot
        - -28 dBm step not read
      * - A2's Miller capacitor of 23 um
        - 1.01 / 1.13
        - 46.25
        - 65.4, fast_hot
        - -28 dBm step not read (CI run on commit a39969f)
      * - A2's Miller capacitor of 22.5 um
        - 2.11 / not run
        - not run
        - not run
        - -28 dBm step not read
      * - lead capacitor C4 of 9 um
        - 0.013 / 0.003
        - 51.25
        - 64.7, fast_hot
        - read

   A larger lead capacitor puts a slow pole-zero pair into A2's loop, which
   at 10 um the slow corners no longer settle within the window. A larger
   Miller capacitor damps the step, but the upper staircase's tail fit at
   fast_cold then runs to its 60 ns bound on the opening steps, and the
   -28 dBm step is left unread. The phase-lead capacitor of 9 um is kept. Its
   pair settles the step in 51.25 ns at slow_hot against 60, and A2's loop
   crossover stays at 19.5 MHz there.

3 Bias
======

3.1 Supply sensitivity of the beta multiplier
   The K devices in weak inversion showed a strong drain-voltage dependence,
   and the current moved 8.3% from 1.08 to 1.32 V. A cascode biased from the
   loop (XMC) cut this to 1.6% and the temperature coefficient from +380 to
   +55 ppm/K.

3.2 Power-down leakage at fast_hot
   At ff and 85 C the K devices pass several microamperes at zero gate
   voltage. The cascode's gate is pulled to VSS in power-down, which opens
   that path. The worst power-down current of the bias is 0.28 uA.

3.3 Start-up device left on
   In one variant the sense device was too weak against the start-up
   pull-up, and the start-up node sat at 0.34 V while the bias ran. The
   pull-up was weakened to 0.15 um by 20 um, and the node is now below 11 mV
   at every corner.

3.4 PMOS K devices rejected
   PMOS K devices of a similar size are in moderate inversion at 5 uA. The
   current came out at 9 uA with a negative temperature coefficient, and a fix
   needed about five times the area.

3.5 Bias can start without its start-up device
   With the start-up device disabled, subthreshold leakage alone can start
   the loop, because its gain near zero current is about K = 8. In the first
   bias, with 12.5 uA out to IREF, it started by itself at fast_hot within 2
   to 3 us of either event, and after 6 to 50 us at typ and slow_hot. With the
   final bias the startup bench with the planted fault ``startup_disabled``
   reads 12 us (never settled) at typ and slow_cold and 5.5 us at fast_hot
   (``signoff sim signoff/labsqd.toml startup`` on a patched copy). The design
   was not changed for this.

3.6 Drawn bias
   The bias is drawn by ``layout/bias.tcl`` from the kit's generators, with
   every size and net read from ``netlist/bias.spice``. The 28 PMOS mirror
   units of 20 um by 4 um in four fingers share abutting guard rings in a
   grid of four rows by seven columns. XMP1 and XMP2 sit on the centre
   cross, XMPN on its diagonals and XMPI around them, so that all four
   devices share one centroid. The 18 NMOS units of the K devices form two
   rows of nine, with the two XMN1 units in the centre column. The
   cascode, start-up, power-down and inverter devices stand in one PMOS and
   one NMOS row below the arrays, each with Metal4 channels for its nets. The
   rsil resistor lies east of the arrays. Every net runs west to its own
   Metal5 trunk, where the ports are labelled.

   The rsil resistor is drawn as 20 straight legs of 0.5 um by 45.6 um
   joined in series on Metal2, because the generator's snake form stops
   with "Empty stack" and leaves a layout from which Magic extracts no rsil.
   Each leg carries two contact heads, where the schematic's device with 19
   bends carries two in all. An ngspice operating point at res_typ reads
   12637 Ohm for the 20 legs against 12482 Ohm for the bent device, +1.2%.
   The extracted bias therefore gives 0.9 to 1.8% less IREF than the
   schematic (section 8.5). The loss is inside the budget of row
   ``bias_iref`` and the design was not changed for it.

   The extracted cells raise the CPU time of a whole-detector run, the bias
   the most. Its extraction holds 20 rsil legs and 1.34 pF of wiring
   capacitance in 196 capacitors, and no run has yet split the cost among
   them. The function bench at typ took 94.3 CPU-s with the bias and gain
   extracted against 50.5 CPU-s with their schematics, 67.1 CPU-s with the
   bias alone extracted and 54.0 CPU-s with the gain network alone extracted
   (``signoff sim signoff/labsqd.toml function --corner typ -j 1``, two runs
   side by side on a shared host, netlists and layouts of commit 3948cb1).

4 Integration
=============

4.1 First op-amp near the rail at slow_cold and 1.32 V
   At ss, wcs, -20 C and 1.32 V with VREF at 0.88 V, the replica collector
   sits near 1.1 V and the first op-amp output at 1.5 times that less half of
   VREF. With four mirror-diode units the mismatch of the mirror alone was 5%
   sigma, common to both branches, and the first op-amp output had 21 mV
   sigma. One of 20 samples came within 46.8 mV of VDD, below the 50 mV where
   its output stage is known to be linear (``signoff sim signoff/labsqd.toml
   rail``, row ``a1_rail``). The mirror was made 16 units, a 1:1 mirror to
   each group, with IREF raised from 12.5 to 50 uA. The sigma fell to 12 mV
   and the worst of the same 20 samples to 69.3 mV. The supply current at typ
   rose from 406 to 444 uA, and start-up from 0.8 to 1.5 us.

4.2 Bias units merged into finger counts
   The bias had 33 PSP instances, most of them mirror units. Each mirror
   device is now one instance with its total finger count, which keeps
   area-scaled mismatch. On a 40 ns carrier window of the whole detector this
   cut the CPU time from 122 s to 106 s with the same output.

4.3 Operating point in power-down at slow_cold
   Benches ``function`` and ``startup`` start their release runs from the
   operating point with power-down asserted and the supply up. At slow_cold
   (ss, wcs, -20 C) that operating point fails by dynamic and true gmin
   stepping and by source stepping, and ngspice's transient fallback finds
   it. At the other four corners it converges by dynamic gmin stepping, and
   so does the zero-input operating point with power-down released, against
   which row ``release_error`` is judged, at all five corners (``signoff sim
   signoff/labsqd.toml function`` and ``startup`` at each corner on commit
   877fc69, ngspice's log of each run). In power-down the mirror node IREF
   of the core is held only by the leakage of the IREF mirror PMOS, which is
   off, into the diode-connected mirror HBTs. It settles at 0.267 V, where
   both currents are below a femtoampere at -20 C, and the tails of both
   op-amps float near 0.94 V between an off tail and a pair whose gates sit
   at VDD. Newton's method started from the fallback's own solution at every
   node (a complete ``.nodeset``) still fails, and more gmin or source steps
   or iterations do not help, so the failure is the conditioning of these
   nodes and not a wrong state. The power-down state has one solution,
   because the bias is held off by its switches, so the fallback cannot
   leave a self-biased loop in its zero-current state here. The decks keep
   this start, and the node and its reason are given here.

4.4 Op-amps' share of the zero-input drift
   Bench ``drift_split`` (``make drift-split``) takes the zero-input
   operating point at -20, 27 and 85 C and parts OUT - VREF into the core's
   share, 3 (COLD - COLR), and the op-amps' share, 3 (E1 - E2), where E1 and
   E2 are the voltages that A1 and A2 hold between their inputs. The table
   gives the spreads over temperature at OUT on commit 0515b19, with the
   extracted core and pair and the schematic bias and amplifier. The
   corners slow_hot and slow_cold differ only in temperature, which the
   bench sets itself, so they give one figure.

   .. list-table::
      :header-rows: 1

      * - corner
        - spread of OUT (mV)
        - core's share (mV)
        - op-amps' share (mV)
        - E1 spread (uV)
        - E2 spread (uV)
      * - typ
        - 2.423
        - 0.0001
        - 2.423
        - 607
        - 201
      * - slow_hot and slow_cold
        - 2.332
        - 0.0000
        - 2.331
        - 629
        - 148
      * - fast_cold
        - 2.106
        - 0.0003
        - 2.104
        - 542
        - 159
      * - fast_hot
        - 2.696
        - 0.0004
        - 2.695
        - 660
        - 238

   On the nominal design the whole drift is the op-amps' systematic input
   error. At typ A1 holds 1.46, 1.71 and 2.06 mV between its inputs at -20,
   27 and 85 C, and A2 -0.19, -0.27 and -0.39 mV, so the two add at OUT. The
   cause is the first stage's gain of about 25 dB. A1's output sits near
   1.2 V at typ, and its output PMOS needs a gate 30 to 36 mV below the
   load mirror's diode to carry its current there, so about 1.5 mV appears
   across the pair, and that difference grows with temperature. A2's output
   sits near VREF, and its gate difference is 4 to 7 mV of the other sign.
   Referred to the input, these spreads are the drift bench's 0.260 to
   0.358 uW over the corners (CI run on commit 230ae3f), against the row's
   1 uW. The first amplifier gave 0.034 to 0.190 uW, and its drift was not
   split. Matching the output
   PMOS's current density to the load mirror's at A1's operating point
   would remove most of it. That change was not made, because it moves
   A1's gain and phase margin, which rows ``opamp_gain`` and
   ``phase_margin`` bound.

5 Benches
=========

5.1 Points a carrier cycle
   With trapezoidal integration and reltol 1e-5, 16 points a cycle read the
   -30 dBm responsivity 1.5% below a 32-point reference, and 12 points read
   2.7% below it. The error is the same at -47 and -30 dBm, so slopes do not
   move. The noise bench at typ gave 10.92 kV/W at 16 points and 10.77 kV/W
   at 12 points a cycle for 25% less CPU time. Every RF bench runs 12 points
   a cycle, which reads responsivity low and NEP high.

5.2 Staircase steps of 30 ns
   Steps of 30 ns were tried to save CPU time. With a first-order lag of
   10 ns, the held -30 dBm step breaks the geometric pattern of the residuals,
   and the slope next to it read 0.06 away from the true one. The steps were
   set to 40 ns, which keeps every slope within 0.05.

5.3 Held step read as a slope artifact
   The -30 dBm step was held 150 ns for the responsivity while its 40 ns
   neighbours settled to about 83% of a step. OUT settles with a tail of 13 ns
   at typ and 19 ns at slow_hot, set by the second op-amp's closed loop, so
   an exact square law read 1.181 and 0.835 next to -30 dBm at slow_hot.
   Every step is now equally long, 25 ns in transfer_low and 30 ns in
   transfer_high, and each is read by fitting its end, from 12 ns after the
   edge, with a constant plus the record's own tail, a real pole and a
   damped pair. The tail shape is fitted on the first four steps of the same
   record, so it is measured at every corner. Steps of 25 ns left 0.03 dB/dB
   of error at slow_hot in the upper half, so that half uses 30 ns. The
   responsivity comes from the same reading. The single -30 dBm windows of
   the function, noise and drift benches hold the step 44 ns and use the same
   code.

5.4 Pre-warped carrier at 10 points a cycle
   Trapezoidal steps shift the carrier by about (wh)^2/12. The tone is now
   driven at f(N/pi)atan(pi/N) with the step held at 1/(N f), N = 10, which
   lands it on 61.5 GHz after the warp, and the carrier runs use trtol 50.
   The table gives the check against trapezoidal integration at 32 points a
   cycle with reltol 1e-6 and a plain carrier, on the core of commit
   85d6400 with its 30 fF of planned base wiring. The lever alone was
   checked on one -30 dBm step held 100 ns, the drift bench against a
   reference step held 200 ns, and transfer_low against the same deck at
   the reference settings, read by the same code.

   .. list-table::
      :header-rows: 1

      * - check
        - typ
        - slow_hot
      * - -30 dBm change, step held 100 ns
        - +0.39%
        - +0.43%
      * - drift bench, responsivity at -20 C and 85 C
        - +0.37%, +0.28%
        - +0.26%, +0.03%
      * - transfer_low, responsivity at -30 dBm
        - +0.45%
        - +0.60%
      * - transfer_low, largest slope error, -40 to -28 dBm
        - 0.004
        - 0.003
      * - transfer_low, largest slope error, -45 to -28 dBm
        - 0.008
        - 0.012

   Every figure is within 1% in responsivity and 0.02 in slope. The upper
   staircase was checked at typ from -28 to -20 dBm only (levels +0.44 to
   +0.46%, slopes within 0.0001). Its reference at slow_hot was not run.

5.5 Chain check misses its 0.02
   ``make chain`` injects a current of 0.8 A/W times the power into COLD with
   no carrier and reads OUT through both staircases, beside the same levels
   held 200 ns as a settled reference. On the extracted core and pair of
   commit 4ecb825 the reading agrees with the settled run within 0.0013
   dB/dB at typ and 0.0085 at slow_hot over the binding range. The slopes
   themselves fall to 0.942 at typ and 0.949 at slow_hot from -16 to
   -15 dBm, against 1.000 with 0.02 allowed, and the settled run gives 0.942
   and 0.940 there. The cause is the load PMOS, which carries up to 5% of
   the current at that level and compresses the collector, not the reading.
   The miss is kept on the pending list.

5.6 Tail fit lost at fast_cold
   In the first CI run with the fitted staircase, transfer_high at fast_cold
   gave no figure. Its step response rings at 66 MHz before its 9 ns tail,
   so the one-pole estimate that starts the fit ran to its upper end of
   200 ns, and the fit settled on a pole of 2.1 us. Such a pole cannot be told
   from the level over a window of 18 ns, and every step extrapolated off the
   record and was left unread. The tail's time constants are now bounded to
   60 ns and the one-pole estimate to 54 ns. The same record then reads a
   9.3 ns tail with a 66 MHz pair, and each level lies within 1.1 mV of the
   end of its step up to -14 dBm.

5.7 Drift windows of 40 ns
   The drift bench held -30 dBm for 44 ns at each temperature end. To save
   CPU time it now holds it for 34 ns. Against the 44 ns window, on the
   extracted core and pair, the responsivity at -20 C and 85 C moved by
   -0.27% and -0.27% at typ and by -0.51% and -0.82% at slow_hot, so the
   shorter window still reads within 1% of the 32-point reference at both
   corners (section 5.4). A 30 ns window read 1.66% low at 85 C at slow_hot
   and was not taken.

6 CPU time
==========

6.1 Simulated microsecond of carrier
   The whole detector costs about 33 CPU-min for each simulated microsecond
   of 61.5 GHz transient at 12 points a cycle in the lower staircase, and 53
   CPU-min in the upper one, where large signals drive the HBTs and the output
   stage hard. The plan assumed 7.5 CPU-min. The core alone costs 15.6 CPU-min
   at 16 points a cycle, three quarters of it in device evaluation, and the
   bias and the amplifier add more than twice that although they do not see
   the carrier. Both transfer halves take longer than 15 min at every corner.

6.2 Bench times in CI
   The table below gives the measured time of each bench in the CI run on
   commit a5d1397, with eight runs side by side on eight cores, next to the
   plan's estimate. Carrier time is the part of each run with the time step
   bounded by the carrier.

   .. list-table::
      :header-rows: 1

      * - bench
        - runs
        - carrier time a run
        - planned CPU a run
        - measured time a run
      * - transfer_low
        - 5
        - 0.915 us
        - 9 min
        - 30.6 min
      * - transfer_high
        - 5
        - 0.845 us
        - 9 min
        - 44.8 min
      * - function
        - 5
        - 0.325 us, after a 3 us release with no carrier
        - 4 min
        - 14.9 min
      * - noise
        - 5
        - 0.085 us, and .noise
        - 2 min
        - 2.7 min
      * - drift
        - 25
        - 0.14 us
        - 3 min
        - 5.4 min
      * - stability, startup, rail
        - 30
        - none
        - 1 min
        - under 0.3 min

   The whole CI run (``bash .ci/run``) took 78 min 45 s of wall time and
   597 CPU-min, against the 30 min aim and the 120 min limit of a CI run. The
   carrier windows were trimmed to 40 ns steps, 80 ns at -30 dBm in the
   function bench and 65 ns in the drift bench, and every point of the
   staircase was kept.

6.3 Slow tail of the responsivity
   At slow_cold the -30 dBm responsivity reads 12.42 kV/W after 65 ns from
   zero input (drift bench), 12.61 kV/W after 80 ns (function bench) and
   12.72 kV/W after the staircase with the step held 150 ns. The settling has
   a slow part of about 2%, so the short windows read low. The drift figure
   divides by the smaller of these, which makes it pessimistic.

6.4 Bench times after the levers
   The table gives the CPU time of one run of each bench, user plus system
   with its post script, with the levers of sections 5.3 and 5.4. Each was
   measured on two cores of this machine with ``signoff sim
   signoff/labsqd.toml BENCH --corner CORNER -j 1``, on the schematic core
   with its 30 fF of planned base wiring, before the layout landed. Figures
   marked with an asterisk were taken with three or four runs sharing the two
   cores and read a few percent high. The stability and startup benches took
   0.04 and 0.15 CPU-min a run at typ and slow_hot.

   .. list-table::
      :header-rows: 1

      * - bench (CPU-min)
        - typ
        - slow_hot
        - slow_cold
        - fast_cold
        - fast_hot
      * - transfer_low
        - 6.24*
        - 8.29*
        - 8.17
        - 7.03
        - 7.54
      * - transfer_high
        - 8.69*
        - 10.03*
        - 9.06
        - 9.31
        - 11.78
      * - function
        - 0.99*
        - 0.82
        - 0.86
        - 0.91
        - 0.98
      * - noise
        - 0.72
        - 0.80
        - 0.83
        - 0.71
        - 0.69
      * - drift
        - 1.15
        - 1.19
        - 1.57*
        - 1.39*
        - 1.67*

   With 20 drift samples at typ and the 20 samples of row ``a1_rail``, the
   benches of one CI run came to about 126 CPU-min on the schematic, against
   597 CPU-min in the first CI run. The extracted core and pair add about 12%
   to a whole-detector run (section 8.4).

6.5 Whole CI run
   ``bash .ci/run`` on a clean clone of commit 4ecb825, with an empty HOME
   and all eight cores, passed in 20 min 35 s of wall time and 133.3 CPU-min
   of user plus system time (7938 s and 62 s, printed by ``.ci/run`` and by
   ``/usr/bin/time`` around it). That covers the package installation,
   pytest (2 min), the layouts and their extraction, the models
   configuration on the extracted core and pair, and the analog
   configuration. On a two-core machine the same work is expected to take
   about 70 min, which was not run. The budget of 180 CPU-min leaves about
   47 CPU-min for the model bench. A second clean-clone run on commit
   4e32470, whose circuits, benches and configurations are the same, gave
   the same figures in 18 min 54 s and 121.4 CPU-min, so the CPU time moves
   by about 10% from run to run. The run before them, on commit ec10148,
   took 156.8 CPU-min and failed at transfer_high at fast_cold (section
   5.6), before the drift windows were shortened (section 5.7).

6.6 Whole CI run with the model, on a slower host
   ``bash .ci/run`` on a clean clone of commit c5bfcce, which adds the model
   bench and its planted fault, passed in 70 min 54 s of wall time and
   347.9 CPU-min (20709 s user, 168 s system, printed by ``.ci/run``) on
   another host of this machine kind, an eight-core Xeon at 2.0 GHz. That
   is above the budget of 180 CPU-min, and on a two-core machine of that
   speed CI would outrun its 120 min. The circuits and benches of the
   earlier runs gave the same figures there, at 1.9 to 2.4 times their
   earlier CPU time. Bench startup took 0.29 CPU-min at typ against 0.15,
   and bench noise 1.81 against about 0.81 with the extraction's 12%. The
   table gives the time of each bench in that run, read from its run
   folders, whose single-thread runs each held one core.

   .. list-table::
      :header-rows: 1

      * - bench
        - runs
        - CPU-min
      * - transfer_high
        - 5
        - 108.4
      * - transfer_low
        - 5
        - 77.4
      * - drift
        - 25
        - 74.9
      * - model
        - 2
        - 27.8
      * - model again, under fault ``gain_resistors_swapped``
        - 2
        - 26.2
      * - function, noise, startup, rail, stability
        - 40
        - 19.0
      * - startup again, under fault ``startup_disabled``
        - 5
        - 1.3

   pytest took about 6 CPU-min and the layouts, extraction, DRC and LVS
   the rest. Scaled by the host's factor of about 2.2,
   the run would take about 158 CPU-min on the host of sections 6.4 and
   6.5, of which the model bench and its fault are about 24. The miss stays
   on the pending list as ``ci_cpu_budget``. No lever was tried against it
   in this run.

6.7 Levers against the CPU budget
   The budget of the whole CI run is 150 CPU-min of user plus system time
   on the slower host of section 6.6, with a goal of 130. Every record below
   names its host by bench ``startup`` at typ on commit fcb9fbb, which takes
   0.25 CPU-min there. The table lists the levers taken, each in its own
   commit.

   .. list-table::
      :header-rows: 1

      * - lever
        - commit
        - change
      * - carrier at 8 points a cycle
        - a15f404
        - the pre-warped tone runs at 8 points a cycle instead of 10
      * - saved vectors
        - 028f303
        - each carrier deck saves only the vectors that it writes, so a run
          holds about 30 MB instead of up to 1.5 GB
      * - bench ``fits``
        - 958d7a1
        - rows ``hold_pole`` and ``model_responsivity`` read the block fits
          and the Verilator model alone, so their planted fault no longer
          reruns the transistor sweep
      * - converged tail fit
        - 669f2b0
        - the simplex of the tail fit stops once it has shrunk onto one point
      * - shared -30 dBm window
        - 176931c, 4b513c5
        - the function, noise and drift benches hold one -30 dBm step of
          34 ns, written once in ``benches/step_m30.spice``, against 44 ns
          in the function and noise benches before
      * - 15 ns staircase steps
        - fa25d5d, 2d5e4a8
        - the upper staircase steps every 15 ns, against 30 ns, and both
          staircases read each step from 8 ns after its edge, against 12 ns

   Rows ``main`` and ``nep`` read ``function.resp_v_per_w`` and
   ``noise.nep_pw``, and no bench reads another's record, so both benches
   still simulate the window. They share its deck and its reading, and the
   window is shorter. Drift windows of about 20 ns, 15 ns steps in the
   lower staircase and 15 ns steps in the model's sweep were tried and not
   taken (sections 6.12, 6.13 and 9.7). Fewer
   idle devices in each carrier step were not
   taken here: the one power-down inverter shared by both op-amps came with
   the amplifier revision, and every other device of the bias and the
   amplifier belongs to the design.

6.8 Post scripts held by the tail fit
   On the amplifier of commit 176931c the drift post script at typ took
   24.8 CPU-s, nearly all of it in the simplex of the tail fit, which ran
   its full 1200 iterations from each of three starts for every record. It
   now stops once every vertex lies within 1e-10 of the best one, relative,
   and their costs agree to the same share. The same script then took
   1.6 CPU-s. On the drift and function records of that commit the settled
   levels moved by less than 1e-12 V and the fitted tails by less than
   2e-9 ns.

6.9 Staircase steps of 15 ns
   On the amplifier of commit 176931c, bench ``reference_chain`` at typ,
   which feeds a square-law current of 0.8 A/W into COLD with no carrier,
   read every level of a 15 ns lower staircase about 5% above the same
   level held 100 ns. Its tail of 19 ns cannot be told from the level over
   a 6 ns window. The revised amplifier settles faster, and the table gives
   the same check at each corner with the staircases of commit 2249ec0, 25 ns
   steps in the lower half and 15 ns in the upper one.

   .. list-table::
      :header-rows: 1

      * - corner
        - tail, lower / upper staircase
        - slope error, binding ranges
        - slope error, stretch ranges
      * - typ
        - 6.23 / 5.53 ns
        - 0.0000 / 0.0027
        - 0.0001 / 0.011
      * - slow_hot
        - 8.86 / 8.97 ns
        - 0.0004 / 0.0033
        - 0.0008 / 0.036
      * - slow_cold
        - 8.40 / 7.76 ns
        - 0.0000 / 0.0038
        - 0.0002 / 0.032
      * - fast_cold
        - 3.72 / 2.80 ns
        - 0.0000 / 0.0011
        - 0.0001 / 0.0011
      * - fast_hot
        - 4.07 / 3.22 ns
        - 0.0000 / 0.0014
        - 0.0002 / 0.0067

   The figures come from bench ``reference_chain`` on commit 2249ec0 with
   tag ``amp-final`` merged. Every binding slope reads within 0.004 of the
   settled one. The stretch slope from -11 to -10 dBm reads 0.542 against a
   settled 0.578 at slow_hot, and misses the 0.02 of the check there and at
   slow_cold (section 6.10).

6.10 Top steps near the output rail
   With 15 ns steps throughout, the chain check read -10 dBm 2.1% low at
   typ, and -11 and -10 dBm 2.3% and 4.6% low at slow_hot. The stretch
   slope from -11 to -10 dBm then read 0.084 below the settled one at typ
   and 0.10 at slow_hot and slow_cold. OUT lies within about 0.1 V of
   ground there, and the output stage leaves the linear tail that the fit
   assumes. The two top steps of transfer_high are now held 45 ns. That
   mends typ and the fast corners, and leaves 0.036 at slow_hot and 0.032
   at slow_cold. Holding them longer costs about 4% of transfer_high for
   each 15 ns, and was not taken, because the stretch row keeps its verdict
   there (0.542 against its 0.3 at slow_hot).

6.11 Settled top steps refused
   With the top steps held 45 ns, the chain check at fast_cold printed no
   stretch figure. Its tail is 1.6 ns, so a 45 ns step has settled, and its
   fitted level lay 10 uV from the end of a window that moved 5 uV. The
   reach test allowed twice the window's own change and refused the step. A
   fitted level may now also lie within 1e-4 of the step's change from its
   end (commit 2d5e4a8).

6.12 Windows of 20 ns read high
   The shared -30 dBm window was first held 20 ns. Against bench
   ``reference_window`` at typ, the function and noise benches then read
   the -30 dBm change 1.16% high and the drift bench 1.07% and 1.21% high
   at -20 C and 85 C, outside the 1% of the check. Read by the same code
   over its first 20 ns, the 32-point record itself reads 0.80% high at typ
   and 1.81% high at slow_hot, so most of the error is the reading and not
   the carrier. The step holds a small part that settles more slowly than
   the fitted tail, which a single short window cannot separate from the
   level. Over 34 ns the same record reads 0.13% high at typ and 0.43% high
   at slow_hot, and the window is held 34 ns (commit 4b513c5).

6.13 Lower staircase of 15 ns steps read high
   With 15 ns steps, transfer_low at typ read the -30 dBm responsivity as
   11179 V/W, 1.89% above bench ``reference``, with every level from -41 to
   -28 dBm 1.6 to 1.9% high and its slopes within 0.011. The chain check of
   section 6.9 had read the same staircase within 0.001 in slope and 0.3% in
   level, with no carrier. The opening steps, which give the tail's shape,
   move OUT by only 0.2 to 0.5 mV, and over a 6 ns window beside the
   carrier's ripple that shape is poorly set. Read again with the shape
   taken from other steps, or from 6 or 10 ns after each edge, the same
   record gave 8934 to 11221 V/W. At slow_hot the 15 ns staircase left no
   step read at all. The lower staircase keeps its 25 ns steps,
   read from 8 ns after each edge. The upper staircase, whose opening steps
   move OUT by 10 mV and more, keeps its 15 ns steps.

6.14 Check against the 32-point reference
   Benches ``reference`` and ``reference_window`` hold the settled levels at
   32 points a cycle with reltol 1e-6 and a plain tone, at typ and slow_hot,
   on commit 91715a5 with tag ``amp-first`` merged. ``python3 -m
   measure.compare`` reads each bench record beside them at the same corner,
   over the levels that the bench's figures read. The coupling capacitor
   that tag ``amp-final`` changed holds no DC level, so the settled levels
   stand for both tags. The table gives the largest error of each bench.

   .. list-table::
      :header-rows: 1

      * - bench, run
        - typ
        - slow_hot
      * - transfer_low, 25 ns steps, commit 2249ec0 (amp-final)
        - levels +0.23 to +0.53%, slopes within 0.0114
        - levels -0.09 to +0.47%, slope from -41 to -40 dBm +0.0204
      * - transfer_high, 15 ns steps, commit 4b513c5 (amp-first)
        - levels +0.10 to +0.29%, slopes within 0.0010
        - levels +0.12 to +0.82%, slopes within 0.0020
      * - function and noise, 34 ns window, commits 4b513c5 (typ) and 5b20814
        - +0.52%
        - +0.83%
      * - drift at -20 C and 85 C, 34 ns windows, same commits
        - +0.50%, +0.58%
        - +0.70%, +0.83%
      * - model sweep at -40, -30 and -15 dBm, commit 14c4939 (amp-first)
        - +0.51 to +0.56%
        - +0.83 to +1.01%

   Every figure lies within 1% and 0.02 dB/dB but two. The model sweep's
   -15 dBm level at slow_hot reads 1.01% high (section 9.8). The slope of
   transfer_low from -41 to -40 dBm at slow_hot reads 0.0204 above the
   reference. The reference's -41 dBm step is its first after zero input,
   which carries the larger error of that step, so part of this is the
   reference's own reading. A reference with a lead-in step below -41 dBm
   was not run. On the
   earlier amplifier, at 8 points a cycle and before the shorter windows
   and steps, bench ``function`` read +0.31% and bench ``drift`` +0.13% and
   +0.00% at typ against ``reference_window`` of commit 11e2001, which then
   held its windows 80 ns. Its slow_hot reference was not run.

6.15 CPU time of the second stage
   Each bench ran once at typ and once at slow_hot, with ``signoff sim
   signoff/labsqd.toml BENCH --corner CORNER -j 1 --samples 0`` inside
   ``/usr/bin/time``, on the commits of section 6.14. The other corners are
   scaled from typ and slow_hot by the corner spread of section 6.4, and the
   20 drift samples at typ by the typ run. The amplifier's own benches ran
   at typ alone and bench ``rail`` at slow_cold alone. The machine was
   shared with other work throughout: bench ``startup`` at typ on a clone
   of commit fcb9fbb took 18.7, 17.5, 20.5 and 19.9 CPU-s at 17:46, 18:43,
   19:45 and 20:04, against 16.5 CPU-s on the same machine when idle and
   15 CPU-s on the slower host. The figures are scaled to the slower host by
   15 s over their mean of 19.1 s, a factor of 0.784. The table gives the
   result.

   .. list-table::
      :header-rows: 1

      * - bench
        - runs in CI
        - CPU-min here, typ / slow_hot a run
        - CPU-min on the slower host, all runs
        - the same in the run of commit c5bfcce
      * - transfer_high
        - 5
        - 9.80 / 10.88
        - 42.3
        - 108.4
      * - transfer_low
        - 5
        - 12.86 / 13.65
        - 53.3
        - 77.4
      * - drift
        - 25
        - 2.12 / 2.38
        - 43.7
        - 74.9
      * - model
        - 2
        - 10.49 / 11.64
        - 17.3
        - 27.8
      * - fits, and fits under fault ``gain_resistors_swapped``
        - 2 and 2
        - 3.23 at typ
        - 10.7
        - 26.2, the model under the same fault
      * - function, noise, startup, stability, supply, rail
        - 45
        - 0.91, 1.07, 0.31, 0.09, 0.13 at typ, rail 0.11 at slow_cold
        - 12.4
        - 19.0
      * - step
        - 5
        - 2.41 at typ
        - 9.5
        - none
      * - startup under fault ``startup_disabled``
        - 5
        - 0.31 at typ
        - 1.2
        - 1.3
      * - pytest
        - 1
        - 5.12 for the whole suite
        - 4.0
        - about 6

   The benches and pytest come to about 194 CPU-min on the slower host.
   With about 7 CPU-min for the packages, layouts, extraction, DRC and LVS,
   taken from the run of commit c5bfcce, the whole CI run is estimated at
   about 201 CPU-min, against 325.8 on commit fcb9fbb. It misses the budget
   of 150 by about 50 CPU-min. The CI run itself was not made for this
   estimate (section 6.16 gives the run). The
   drift bench, whose 20 samples each hold two 34 ns windows, and the two
   staircases hold 70% of the estimate. Bench ``step`` of the revised
   amplifier saves every node and holds 70 ns of carrier at each corner.

6.16 Whole CI run after the amplifier revision
   ``bash .ci/run`` on a clean clone of commit 230ae3f, with an empty HOME,
   passed in 42 min of wall time and 220.2 CPU-min (13114 s user, 95 s
   system, printed by ``.ci/run``) on an eight-core Xeon at 2.0 GHz of this
   machine kind. Both configurations ran. The models configuration ended
   SIGNOFF OPEN with the two own rows of section 2.10 on the pending list,
   and the layout configuration ended SIGNOFF PASS. Bench ``startup`` at
   typ on a clone of commit fcb9fbb took 16.5 CPU-s twice on the same
   machine, idle, just before the run. Scaled by 15 s over 16.5 s, the run
   takes about 200 CPU-min on the slower host, against the budget of 150
   and 325.8 CPU-min for commit fcb9fbb. The table gives the time of each
   bench, read from its run folders, whose single-thread runs each held one
   core.

   .. list-table::
      :header-rows: 1

      * - bench
        - runs
        - min here
        - the same in the run of commit c5bfcce, slower host
      * - transfer_low
        - 5
        - 58.0
        - 77.4
      * - transfer_high
        - 5
        - 47.8
        - 108.4
      * - drift
        - 25
        - 45.7
        - 74.9
      * - model
        - 2
        - 20.2
        - 27.8
      * - step
        - 5
        - 8.3
        - none
      * - fits, and fits under fault ``gain_resistors_swapped``
        - 2 and 2
        - 5.7 and 5.7
        - 26.2, the model under the same fault
      * - function, noise, startup, stability, supply, rail
        - 45
        - 11.9
        - 19.0
      * - startup under fault ``startup_disabled``
        - 5
        - 1.2
        - 1.3

   pytest took 5.2 min of the serial part, and the packages, layouts,
   extraction, DRC, LVS and the layout rows the rest. The two staircases
   and drift hold 152 of the 220 CPU-min. Levers were taken in sections
   6.4 and 6.7 to 6.14, and whole runs are recorded in sections 6.5, 6.6
   and here. ``ci_cpu_budget`` stays on the pending list with this figure.

   A second clean-clone run of commit f722b76, which changes only comments,
   the documents and the model's output in power-down, gave the same figure
   for every row of both configurations, in 38 min 37 s and 201.3 CPU-min
   (11993 s user, 83 s system). Bench ``startup`` at typ on the clone of
   commit fcb9fbb took 15.5 and 14.3 CPU-s just after it, on the idle
   machine, so this run too is about 200 CPU-min on the slower host. The
   levers left are a lower staircase of shorter steps, which needs a
   reading that holds beside the carrier ripple (section 6.13), and fewer
   drift windows, since each of the 25 runs holds two 34 ns windows.

6.17 Runs behind the levers
   Each bench below was run before its lever, on commit 877fc69, and after
   it, on the lever's own commit, with ``signoff sim signoff/labsqd.toml
   BENCH --corner CORNER -j 1 --samples 0`` inside ``/usr/bin/time``, at typ
   and slow_hot. Benches
   ``reference`` and ``reference_window`` ran on commit 877fc69 at the same
   corners, and ``python3 -m measure.compare`` read each record beside them
   (section 6.14). The bar of every lever is 1% in level and responsivity
   and 0.02 dB/dB in slope against the reference, at typ and at slow_hot.
   The table gives the CPU time of the reference runs on this machine.

   .. list-table::
      :header-rows: 1

      * - bench
        - typ (CPU-min)
        - slow_hot (CPU-min)
      * - reference
        - 22.9
        - 25.8
      * - reference_window
        - 14.6
        - 15.2

   The machine was shared with other work throughout, and the same run
   took up to 24% more CPU time from one run to the next. Bench
   ``startup`` at typ on a clone of commit fcb9fbb took 13.1, 14.2, 17.5 and
   14.4 CPU-s between the runs, with a mean of 14.8 s, against 15 CPU-s on
   the slower host. CPU times are scaled to the slower host by 15 s over
   14.8 s, a factor of 1.015. Where a bench ran twice before and twice after
   its lever, the means are given.

6.18 One carrier window a drift run
   Row ``drift`` divides the zero-input spread over -20, 27 and 85 C by the
   lesser of the -30 dBm responsivities at -20 C and 85 C. The bench held a
   34 ns window at each end, and each of its 25 runs in CI paid for both.
   The responsivity at -20 C is about twice that at 85 C at every corner and
   over mismatch, so the window at -20 C never set the figure. The table
   gives both ends from the bench with two windows on commit 877fc69, from
   bench ``reference_window`` on the same commit, and from the 20 samples at
   slow_cold and 1.32 V of ``doc/design_checks.rst`` section 3.2. slow_hot
   and slow_cold differ in nothing in this bench.

   .. list-table::
      :header-rows: 1

      * - run
        - -20 C (V/W)
        - 85 C (V/W)
        - ratio
      * - drift, typ
        - 15607
        - 7566
        - 2.063
      * - drift, 20 samples at typ
        - 14763 to 16023
        - 7238 to 7777
        - 2.040 to 2.096
      * - drift, slow_hot and slow_cold
        - 13033
        - 6491
        - 2.008
      * - drift, fast_cold
        - 17735
        - 8094
        - 2.191
      * - drift, fast_hot
        - 18215
        - 8255
        - 2.207
      * - reference_window, typ
        - 15535
        - 7529
        - 2.063
      * - reference_window, slow_hot
        - 12948
        - 6440
        - 2.011
      * - drift, 20 samples at slow_cold and 1.32 V, commit f453895
        - 12680 to 13800
        - 6340 to 6860
        - at least 1.85

   The bench now holds the window at 85 C alone (commit 24b70ba). The zero
   input at -20 C and at 27 C is read from 5 ns runs with no carrier, as
   27 C was read before, so the zero input stays at all three
   temperatures. The post script divides the spread by the responsivity at
   85 C and no longer prints ``resp_cold_v_per_w`` and ``tail_cold_ns``.
   Read by the new script, the 24 records of the first five rows give the
   same drift as before to 5e-7 uW, the rounding of the printed figures. The
   cold end would have to lose half of its responsivity against the hot
   one for the figure to read low, which no corner, no sample and neither
   reference shows. Bench ``reference_window`` still prints both ends, so a
   change of the core or the bias that moves the ratio shows there. The
   table gives the check.

   .. list-table::
      :header-rows: 1

      * - figure
        - typ, before / after
        - slow_hot, before / after
      * - zero input at -20 C (V)
        - 0.8950934 / 0.8950934
        - 0.8939503 / 0.8939503
      * - responsivity at 85 C (V/W)
        - 7566 / 7566
        - 6491 / 6491
      * - drift (uW)
        - 0.319056 / 0.319056
        - 0.357983 / 0.357983
      * - responsivity at 85 C against reference_window
        - +0.50% / +0.50%
        - +0.79% / +0.79%
      * - responsivity at -20 C against reference_window
        - +0.46% / not read
        - +0.66% / not read
      * - CPU a run (CPU-min)
        - 1.73 / 0.94
        - 1.76 / 0.92

   The zero input at -20 C moved by less than 0.1 nV. Every other figure is
   the same to the last digit. A run costs 45% less at typ and 48% less at
   slow_hot. Over the 25 runs of CI, the 20 samples and the nominal run at
   typ taken at the typ saving, the slow corners at the slow_hot saving and
   the fast corners at the mean of both, the lever saves 19.9 CPU-min here
   and 20.2 CPU-min on the slower host.

   The bench with one window was also run over the 20 samples at typ, with
   ``-j 2``, and at slow_cold, fast_cold and fast_hot. Row ``drift_mc`` read
   0.186 to 0.417 uW, worst 0.416686 uW at sample 11, and row ``drift``
   read 0.357983, 0.259823 and 0.325643 uW, each the same as with two
   windows. The 21 runs at typ took 18.5 CPU-min, against 33.5 CPU-min for
   the same runs with two windows and ``-j 1`` an hour earlier.

6.19 Lower staircase of 20 ns steps
   Bench ``transfer_low`` was first run with 20 ns steps, read from 8 ns
   after each edge as before (commit 67f77ba). Against bench ``reference``
   it read within the bar at typ and slow_hot, with the same slopes as
   25 ns steps. At slow_cold and fast_cold it read 12996 and 17754 V/W,
   against 13019 and 17740 V/W with 25 ns steps in the CI run on commit
   230ae3f. At fast_hot the fitted tail ran to its 60 ns bound and every
   level read about 9.6% above the end of its own step, so the
   responsivity read 9002 V/W against 8309 V/W with 25 ns steps on commit
   877fc69. The opening steps move OUT by about 0.2 mV, and over the 12 ns
   left after the skip their tail's real pole is not set beside the
   carrier's ripple, as with 15 ns steps (section 6.13). That attempt was
   undone (commit 91bebff).

   The 25 ns record at fast_hot is near the same edge. Its fitted tail is
   11.18 ns, and with the tail's shape taken from 6 or 8 opening steps
   instead of 4 the same record reads 8275 and 8267 V/W, 0.4% and 0.5%
   below the bench's figure. No reference was run at fast_hot.

   The lower staircase now steps every 20 ns and its steps are fitted from
   6 ns after each edge (commit 5ce05a3). The other staircases and windows
   keep 8 ns. The chain check, the comparison with the reference and the
   plot of the main job read the lower staircase with the same skip. Read
   so, the 20 ns records of commit 67f77ba, whose deck is the same, give
   tails of 4.3 to 8.8 ns at the five corners, and each figure moves by at
   most 0.1% when the tail's shape is taken from 6 or 8 opening steps
   instead of 4. The table gives the check against bench ``reference``,
   with the largest errors of the levels that both hold from -41 to -28 dBm
   and of the slopes from -41 to -40 dBm and from -29 to -28 dBm.

   .. list-table::
      :header-rows: 1

      * - steps and skip
        - typ
        - slow_hot
      * - 25 ns, 8 ns, commit 877fc69
        - levels +0.22 to +0.46%, slopes +0.0087 and +0.0001
        - levels -0.06 to +0.39%, slopes +0.0164 and -0.0002
      * - 20 ns, 8 ns, commit 67f77ba
        - levels +0.35 to +0.59%, slopes +0.0087 and +0.0002
        - levels -0.16 to +0.31%, slopes +0.0165 and 0.0000
      * - 20 ns, 6 ns, commit 5ce05a3
        - levels +0.05 to +0.29%, slopes +0.0087 and +0.0002
        - levels -0.34 to +0.13%, slopes +0.0164 and 0.0000

   Every figure lies within the bar. The table gives the bench's own
   figures at each corner, with 25 ns steps on commit 877fc69 (slow_cold
   and fast_cold from the CI run on commit 230ae3f) and with 20 ns steps
   read from 6 ns.

   .. list-table::
      :header-rows: 1

      * - corner
        - responsivity, 25 ns / 20 ns (V/W)
        - slopes -40 to -28 dBm, 20 ns
        - least step -40 to -28 dBm, 20 ns (uV)
        - tail, 20 ns (ns)
      * - typ
        - 11031 / 11012
        - 1.0007 to 1.0049
        - 284.3
        - 5.94
      * - slow_hot
        - 6471 / 6454
        - 1.0006 to 1.0036
        - 166.7
        - 8.79
      * - slow_cold
        - 13019 / 12984
        - 1.0009 to 1.0068
        - 335.0
        - 8.08
      * - fast_cold
        - 17740 / 17754
        - 1.0009 to 1.0067
        - 458.1
        - 4.30
      * - fast_hot
        - 8309 / 8280
        - 1.0001 to 1.0010
        - 214.5
        - 5.23

   Bench ``reference_chain`` on commit 5ce05a3, with no carrier, read the
   lower staircase's slopes within 0.0007 of the settled ones over -40 to
   -28 dBm and within 0.0015 over -45 to -28 dBm at all five corners, with
   tails of 3.0 to 8.6 ns (0.8 CPU-min a run). Bench ``transfer_low`` run
   on commit 5ce05a3 at typ, slow_hot and fast_hot gave the figures of the
   table to the printed digits, in 7.53, 8.55 and 8.20 CPU-min. The runs of
   commit 67f77ba, made side by side with those of commit 877fc69, cost 20%
   less at typ and 23% less at slow_hot, 7.63 against 9.53 and 8.67
   against 11.19 CPU-min here. Over the five runs of CI, the other
   corners at the mean of both, the lever saves 11.1 CPU-min here and
   11.2 CPU-min on the slower host.

6.20 Model sweep of 20 ns steps
   The model bench's transistor sweep, 2.5 dB steps from a lead-in at
   -42.5 dBm to -15 dBm, was run with 20 ns steps instead of 25 ns (commit
   de4a4e4). Against bench ``reference`` at typ it read -40, -30 and
   -15 dBm 1.04%, 1.06% and 1.36% high, outside the bar, against 0.47%,
   0.52% and 0.63% with 25 ns steps on commit 877fc69. Row ``model`` read
   0.0272 dB against 0.0234 dB. A 2.5 dB step settles less in 20 ns than a
   1 dB step, as with 15 ns steps (section 9.7). The run cost 8.90 CPU-min
   against 10.58, 16% less. The sweep keeps its 25 ns steps (commit
   b6cf851), and the 20 ns sweep was not run at slow_hot. With 25 ns steps
   at slow_hot on commit 877fc69 the sweep reads -40, -30 and -15 dBm
   0.74%, 0.81% and 1.04% high, so its -15 dBm level still lies just
   outside the 1% of the check (section 6.14).

6.21 Window of bench step kept
   Bench ``step`` holds -15 dBm for 69 ns after its edge at each corner.
   Row ``step_settle`` allows 60 ns. The reading takes the final level over
   the last 5 ns of the record and refuses a record whose OUT still moves
   over the 5 ns before them, so a settling time of 60 ns needs the record
   to reach 69 ns after the edge. A shorter window would fail a design that
   meets the row. The deck already saves only the vectors that the reading
   needs (commit 230ae3f). No lever was taken and none was run.

6.22 Saving of the levers
   The table gives the CPU time of the two benches that were changed, for
   all their runs in CI, on the slower host. The figures come from the typ
   and slow_hot runs of sections 6.18 and 6.19, with the other corners at
   the mean of both.

   .. list-table::
      :header-rows: 1

      * - bench
        - runs in CI
        - before (CPU-min)
        - after (CPU-min)
      * - drift
        - 25
        - 44.1
        - 23.9
      * - transfer_low
        - 5
        - 52.6
        - 41.3

   The two levers save about 31 CPU-min on the slower host, so the whole
   run of section 6.16 is estimated at about 169 CPU-min there. No whole
   run was made with them. The model sweep of 20 ns steps would have saved
   about 3 CPU-min more (section 6.20).

6.23 Whole CI runs with every leaf drawn
   Three clean-clone runs of ``bash .ci/run`` with an empty HOME were made
   with every leaf simulated from its merged extraction. Bench ``startup``
   at typ on the clone of commit fcb9fbb took 15.2 and 15.7 CPU-s before
   the first and 15.5 and 15.0 CPU-s before the second on the idle machine,
   so this host is taken as the slower host of 15 CPU-s. The table gives
   the runs.

   .. list-table::
      :header-rows: 1

      * - commit
        - wall time
        - CPU-min
        - verdict of the models configuration
        - what else ran
      * - 0e169ef
        - 33.5 min
        - 170.3
        - FAIL, ``step_overshoot`` at fast_cold and fast_hot (section 2.13)
        - short trials of section 2.13 near the end
      * - a39969f
        - 35.2 min
        - 175.8
        - FAIL, upper staircase unread at fast_cold (section 2.13)
        - nothing for most of the run
      * - 3f92966
        - 49.4 min
        - 225.8
        - OPEN, only the rows of ``signoff/pending``
        - two runs of bench ``reference`` and, in the first minutes, four
          staircase runs

   The configuration of the drawn leaves ended SIGNOFF PASS in all three.
   The benches of the runs on commits 0e169ef and a39969f are those of
   commit 3f92966, so about 173 CPU-min on the slower host stands for the
   drawn product, against the budget of 170 and the 214 of today's cost.
   The run on commit 3f92966 shared the machine with about 60 CPU-min of
   other work, which inflates the CPU time of every process, and is not
   taken as a figure of the run alone. ``ci_cpu_budget`` stays pending with
   the figure of commit a39969f.

   Bench ``reference`` ran at typ and slow_hot on commit 3f92966, and
   ``python3 -m measure.compare`` read the staircases of that CI run beside
   it. The lower staircase of 20 ns steps, fitted from 6 ns after each edge,
   reads its levels 0.10 to 0.28% high at typ and 0.35 to 0.53% high at
   slow_hot, and its slopes within 0.0044 dB/dB. The upper staircase of
   15 ns steps reads its levels 0.57 to 0.81% high at typ and 1.22 to 1.49%
   high at slow_hot, and its slopes within 0.005 dB/dB. The slow_hot levels
   are outside the 1% of the check, against 0.12 to 0.82% on the amplifier
   of commit 4b513c5. The 9 um lead capacitor of section 2.13 leaves a
   slower part in the tail that a 15 ns step does not separate from the
   level. No row of the upper staircase reads a level, and the miss stands
   in ``signoff/pending`` as ``transfer_high_reference``.

7 Compressing load
==================

7.1 The first load did not compress
   At the collector level of -15 dBm the 10 um by 1 um PMOS carried 0.15%
   of the load current at slow_cold, 0.95% at typ and 5.8% at fast_cold, so
   the slopes up to -15 dBm were those of a plain square law. Its
   conductance ratio g (PMOS conductance at the quiescent point over 1/RL)
   was 0.05 at fast_hot. At a fixed drop g scales with W/L, and drift over
   mismatch at fast_hot bounds it to 0.1. At the top of the range the
   inversion level is set by the drop less the threshold, not by W/L, so the
   PMOS is in moderate inversion there at any width.

7.2 Three attempts at the drift bound
   Three sizes were tried, each with g close to 0.1 at fast_hot, on the
   revised core of section 1 (RB 293 ohm, Cc 28 um, Rt 95 ohm, Ch 14 um,
   30 fF of planned base wiring). A0 is the first PMOS on the same core. g
   was taken from the operating point (bench ``load_op``). The PMOS share
   and the local slope at COLD came from carrier steps of -16, -15, -11
   and -10 dBm (bench ``load_step``, each step settled to 0.21 mV or better
   over its last 5 ns). The drift is an estimate: the worst zero-input
   spread over -20, 27 and 85 C of 20 samples at fast_hot (bench
   ``load_zero``, no carrier), divided by the nominal responsivity at 85 C
   (6.71 kV/W, bench ``drift``). The table gives g at each corner.

   .. list-table::
      :header-rows: 1

      * - attempt
        - PMOS W/L
        - typ
        - slow_hot
        - slow_cold
        - fast_cold
        - fast_hot
      * - A0
        - 10 um / 1 um
        - 0.0027
        - 0.0031
        - 0.00005
        - 0.0040
        - 0.051
      * - A1
        - 20 um / 1 um
        - 0.0053
        - 0.0063
        - 0.00010
        - 0.0080
        - 0.097
      * - A2
        - 12.5 um / 0.5 um
        - 0.0049
        - 0.0061
        - 0.00009
        - 0.0070
        - 0.097
      * - A3
        - 36 um / 2 um
        - 0.0057
        - 0.0065
        - 0.00011
        - 0.0090
        - 0.099

   The next table gives the PMOS share of the load current and the local
   slope of COLD in dB/dB, at -15 and -10 dBm.

   .. list-table::
      :header-rows: 1

      * - corner
        - A1 at -15
        - A2 at -15
        - A3 at -15
        - A1 at -10
        - A2 at -10
        - A3 at -10
      * - typ
        - 0.99%, 1.032
        - 0.92%, 1.036
        - 1.03%, 1.026
        - 15.9%, 0.824
        - 16.6%, 0.795
        - 15.5%, 0.839
      * - slow_hot
        - 0.39%, 1.033
        - 0.38%, 1.034
        - 0.40%, 1.030
        - 4.3%, 0.977
        - 4.4%, 0.971
        - 4.2%, 0.980
      * - slow_cold
        - 0.07%, 1.076
        - 0.06%, 1.078
        - 0.08%, 1.074
        - 16.0%, 0.760
        - 16.5%, 0.731
        - 15.5%, 0.775
      * - fast_cold
        - 5.27%, 0.928
        - 5.13%, 0.922
        - 5.34%, 0.927
        - 33.9%, 0.771
        - 35.2%, 0.735
        - 33.2%, 0.789
      * - fast_hot
        - 5.26%, 0.983
        - 5.38%, 0.977
        - 5.25%, 0.984
        - 18.1%, 0.903
        - 19.0%, 0.880
        - 17.6%, 0.914

   The last table gives the headroom, the drift estimate and the pole
   spacing of each attempt. The hold pole is closest to the loop crossover
   of the second op-amp at fast_cold.

   .. list-table::
      :header-rows: 1

      * - figure
        - A0
        - A1
        - A2
        - A3
      * - COLD at -10 dBm, fast_cold (V)
        - 0.404
        - 0.473
        - 0.483
        - 0.469
      * - worst zero-input spread of 20 samples, fast_hot (mV)
        - 2.61
        - 3.38
        - 3.56
        - 3.30
      * - worst drift of 20 samples, fast_hot, estimate (uW)
        - 0.39
        - 0.50
        - 0.53
        - 0.49
      * - hold pole over loop crossover, fast_cold (MHz)
        - 70.8 / 27.5
        - 68.9 / 27.5
        - 71.6 / 27.5
        - 60.3 / 27.5

   A2 was kept. It compresses most above -15 dBm at every corner, holds COLD
   highest at -10 dBm at fast_cold and has the highest hold pole. Its cost
   is the largest drift estimate of the three, 0.53 uW against 1 uW. The
   carrier runs of this section drove the plain carrier at 12 points a
   cycle, about 2.3% above 61.5 GHz. The pre-warped fixture gives 0.735 at
   -10 dBm at fast_cold for A2 and COLD 0.475 V there.

7.3 The cold stretch window is out of reach of a fixed-drop load
   At 1.08 V the collector reaches the 0.60 V floor of the input pair near
   -12.3 dBm at fast_cold and -11.5 dBm at slow_cold, so OUT falls to its
   lower rail before -10 dBm and the least slope from -28 to -10 dBm is
   unmet there. To hold COLD at 0.60 V at -10 dBm at fast_cold the drop is
   limited to 0.48 V. RL then carries 122 uA of the 239 uA rectified total,
   and the PMOS must carry about 117 uA. The kept PMOS carries 27 uA at that
   drop (DC sweep), so about 4.3 times its W/L would be needed, which puts
   g near 0.42 at fast_hot. Extrapolated from the measured spreads (2.6 mV
   at g of 0.05, 3.56 mV at 0.097), the worst drift of 20 samples would be
   near 1.5 uW against the 1 uW limit. A quiescent drop that tracks the
   PMOS threshold would hold g near 0.1 at every corner, but OUT would
   still sit near 0.14 V at -10 dBm at fast_cold, with no room for the
   75 mV 3-sigma offset, so the gain would also have to fall, which the
   responsivity at slow_hot (1.34 times its limit) cannot afford. That
   architecture was not built. The stretch row stays listed in
   ``signoff/pending`` with its best figures.

8 Layout
========

8.1 Drawn core and pair
   The core holds its 48 npn13G2 units from the kit's cell library at a
   pitch of 6.7 um by 7.11 um, in 8 rows of the columns M R D D R M. The
   detector and replica units are common-centroid by rows, and the mirror
   columns sit at the outer edges, away from the RF wiring. Each row's two
   detector bases join one 1 um Metal5 spine on the centre line, which runs
   into the top plate of Cc. The RF group (RB, Cc, Rt) is north of the array
   and the replica group, drawn as its mirror image, south of it. The RL
   halves are interleaved A B B A and the load PMOS pair is common-centroid
   with a dummy at each end. The input pair has ten fingers in the order
   D A B B A A B B A D. The core measures 120.2 um by 146.0 um and the pair
   30.4 um by 5.5 um (``signoff run signoff/labsqd_layout.toml``).

8.2 Coupling capacitor turned over
   With the RF port on the top plate of Cc, the bottom plate's 8 fF to the
   substrate loaded the base net. Cc now has the base on its top plate and
   RFIN on its bottom plate, which moves that capacitance onto the port. The
   extracted base net fell from 25.1 fF to 17.1 fF to VSS. In the extraction
   BASED carries 23.0 fF, of which 18.1 fF to VSS, against the 30 fF that the
   schematic had planned.

8.3 Odd finger count of the load PMOS
   The load PMOS has three fingers a side, which cannot be drawn
   common-centroid. Each finger is drawn as two of 2.08 um, six a side, with
   the same total width.

8.4 Extracted fingers slowed every bench
   Magic extracts each finger and each dummy as a device of its own. The
   core then had 14 PMOS instances against 2 in the schematic and each pair
   10 NMOS against 2, and the function bench at typ took 70.7 CPU-s against
   50.6 on the schematic. ``layout/merge.py`` merges fingers that share all
   four nets, model and length into one device of their summed width,
   junctions and finger count, and drops dummies whose terminals are all on
   one net. The models configuration simulates that netlist through its
   ``extracted`` key, which signoff requires to match the schematic. The function
   bench at typ then took 51.3 CPU-s against 45.6 on the schematic.

8.5 Drawn op-amp stages
   One script, ``layout/stage.tcl``, draws ``stage_a1`` and ``stage_a2`` with
   every size read from the cell's own schematic. Each transistor is drawn
   in rows of generator fingers, whose strips and gate pads come out on
   Metal3 buses that run east to one Metal4 trunk a net. The rows are, from the
   north, the two load-mirror rows, the two rows of the output PMOS with the
   power-down PMOS beside the first, the sink, its lower device, the tail
   and its lower device. The passives stand east of the trunks. RB is drawn
   as two series halves of 50 um, RZ lies between CB and CC, CB is south
   beside the sink gate's end of RB and CC north, and each plate meets its
   own net's trunk. The ports are labelled on their trunks on Metal4, in
   the schematic's order, as the table gives.

   .. list-table::
      :header-rows: 1

      * - port
        - devices on it
      * - D1
        - XMLOAD1 drain, XMOUT gate, XMOFF drain, CB top plate, RZ
      * - D2
        - XMLOAD2 drain, both load gates
      * - TAIL
        - XMTAIL drain
      * - OUT
        - XMOUT and XMSINK drains, CC bottom plate
      * - NBIAS
        - tail gates, RB
      * - PDB
        - XMOFF gate
      * - VDD
        - PMOS sources and guard rings
      * - VSS
        - NMOS sources, guard rings of the NMOS and the resistors

   The load mirror is drawn common-centroid. Each pair of fingers that share
   a drain belongs to one side, the pairs run A B B A on the first row and
   B A A B on the second, and a dummy with its gate at VDD closes each end
   of both rows. Both stages measure 98.3 um by 65.1 um, 6394.7 um2, because
   the load rows and the caps set the outline and the larger tail and sink
   of A2 fit within it.

   The table gives the extracted capacitance and the figures of the own
   rows, from ``signoff run signoff/labsqd_layout.toml`` on commit 4aeb6d8.
   The wiring capacitance on a net sums every extracted capacitor that
   touches it. The crossover is that of bench ``stage_loop``, where an ideal
   weak-inversion pair splits the stage's own tail current and drives it
   into 2 pF. It falls by 2.7 to 3.4% against the schematic stage at every
   corner.

   .. list-table::
      :header-rows: 1

      * - figure
        - stage_a1
        - stage_a2
      * - wiring capacitance, all nets (fF)
        - 467.5
        - 499.1
      * - on D1 / OUT / SG (fF)
        - 133.3 / 86.1 / 81.8
        - 133.4 / 88.7 / 89.5
      * - crossover at typ, schematic / extracted (MHz)
        - 60.8 / 58.9
        - 105.8 / 102.6
      * - crossover over the five corners, extracted (MHz)
        - 54.8 to 62.2
        - 95.5 to 109.5
      * - row bounds (MHz)
        - 49 to 77
        - 86 to 133

   The next table gives the rows of the models configuration with both
   stages drawn, from ``signoff sim signoff/labsqd.toml stability step
   startup supply --corner typ,slow_hot``. The schematic stages ran on
   commit 4aeb6d8 and the extracted ones on commit 6c3ecdc, with the
   extracted core and pair in both. Rows opamp_gain and supply_zero stay
   unmet as in sections 2.6 and 2.7, and the drawing moves neither.

   .. list-table::
      :header-rows: 1

      * - figure, typ / slow_hot
        - schematic stages
        - extracted stages
      * - phase margin, lesser loop (deg)
        - 68.87 / 75.25
        - 68.22 / 75.27
      * - A2 loop crossover (MHz)
        - 25.27 / 17.52
        - 26.36 / 18.19
      * - open-loop gain, lesser op-amp (dB)
        - 57.79 / 55.79
        - 57.80 / 55.79
      * - step settling to 1% (ns)
        - 32.25 / 45.75
        - 32.00 / 44.75
      * - step overshoot (%)
        - 0.0046 / 0.0334
        - 0.0044 / 0.0300
      * - start-up, slower sequence (us)
        - 1.608 / 1.496
        - 1.611 / 1.506
      * - supply current in power-down (uA)
        - 0.016 / 0.059
        - 0.016 / 0.059
      * - zero shift at the input (uW)
        - 0.2225 / 0.4545
        - 0.2225 / 0.4545
      * - VDD to OUT at 10 MHz (dB)
        - 2.84 / 3.71
        - 2.65 / 3.57

   Bench ``function`` at typ, run by ``signoff sim`` with one core inside
   ``/usr/bin/time`` on this machine while it was shared, took 46.0 and
   48.1 CPU-s with the schematic stages and 56.1 and 54.6 CPU-s with the
   extracted ones, about 18% more. Each extracted stage adds 62 wiring
   capacitors and RB's second half, and ``layout/merge.py`` joins its
   fingers back into the schematic's instances with no change.

   The first drawing failed DRC. The gate pads of the 0.7 um output PMOS
   are 0.48 um by 0.29 um, 0.139 um2 against the 0.144 um2 of M2.d, and
   those of the power-down PMOS and the lone Metal2 of each body cut were
   smaller still. The body cut left a 0.145 um Metal1 notch against the
   ring's south side (M1.b), and the 1 um strips of the power-down PMOS
   held two buses too close (M2.b, M3.b). Every gate pad is now lengthened
   outwards by 0.36 um, each body cut is joined to the ring on Metal1 and
   carries a Metal2 tab, and the power-down PMOS has its source tied to its
   own ring on Metal2, which leaves one bus on its strips.

8.6 Drawn bias and gain network
   The bias and the gain network are leaves of their own, drawn by
   ``layout/bias.tcl`` and ``layout/gain.tcl`` from sizes and nets read from
   their schematics. The bias is described in section 3.6. The gain network
   is one generator row of eight rppd units of 1 um by 114 um in a common
   guard ring, in the order D R1A R4A R2 R3 R4B R1B D. R1 and R4 share the
   row's centre, and R2 and R3 stand one pitch to either side of it. Both
   dummies have their ends on the guard ring and are dropped by LVS. Each
   net at the unit ends has its own Metal3 track outside the ring, so the
   series middles R1M and R4M stay within the row. C4 and C2 stand east of
   the row's south end, where FB1, FB2 and OUT arrive, and VO1 comes down on
   Metal4 from the north tracks. ``layout/extblock.py`` joins the EXTBlock
   of neighbouring units, whose 0.08 um gaps failed rule EXTB.b.

   The table gives the size and the extracted wiring capacitance of each
   cell (``signoff run signoff/labsqd_layout.toml`` on commit 0bf9a2e).

   .. list-table::
      :header-rows: 1

      * - cell
        - size (um)
        - area (um2)
        - wiring (fF)
        - largest nets (fF)
      * - bias
        - 164.6 by 82.8
        - 13620
        - 1344
        - VP 696, VDD 607, VSS 299, VN 241, IREF 138
      * - gain
        - 34.5 by 122.3
        - 4226
        - 180
        - VO1 13.5, FB1 9.2, FB2 6.3

   Row ``bias_iref`` reads IREF of the extracted bias alone into 0.85 V after
   a supply ramp. Row ``gain_match`` reads R2/R1 times R4/R3 less one over 20
   mismatch samples at typ. The bench ``gain_alone`` also reads both lead
   zeros from the admittance at 1 MHz. The table gives the extracted figures
   beside the schematic's (``signoff sim signoff/labsqd_layout.toml
   bias_alone gain_alone``, with and without ``--schematic``).

   .. list-table::
      :header-rows: 1

      * - figure
        - typ
        - slow_hot
        - slow_cold
        - fast_cold
        - fast_hot
      * - IREF, extracted (uA)
        - 49.06
        - 42.02
        - 41.67
        - 56.86
        - 58.35
      * - IREF, schematic (uA)
        - 49.70
        - 42.42
        - 42.07
        - 57.89
        - 59.39

   The match error is -1.03% to +0.81% at three sigma about its mean, against
   1.8%. Without mismatch the extracted network reads R2/R1 = 0.5000 and
   R4/R3 = 2.0000. Magic extracts no wiring resistance, so the ratios move
   only by the units' own mismatch. The phase-lead zeros read 13.97 MHz for R2 and
   C2 and 28.96 MHz for R4 and C4, against 14.03 and 29.07 MHz on the
   schematic. The planted fault ``gain_units_swapped`` swaps the north ends
   of XR1B and XR4B in the drawing, and LVS of gain catches it.

   With both cells extracted the models configuration reads the figures
   below at typ, beside those with both on their schematics (``signoff sim
   signoff/labsqd.toml startup supply stability function --corner typ``,
   netlists and layouts of commit 3948cb1). Core and pair were extracted in
   both.

   .. list-table::
      :header-rows: 1

      * - figure
        - schematic
        - extracted
      * - responsivity at -30 dBm (V/W)
        - 11024
        - 10930
      * - supply power at zero input (mW)
        - 0.634
        - 0.626
      * - start-up after the supply ramp (us)
        - 0.46
        - 0.82
      * - start-up after power-down release (us)
        - 1.61
        - 1.83
      * - supply current in power-down (uA)
        - 0.0163
        - 0.0160
      * - release error (uV)
        - 0.81
        - 1.93
      * - zero shift over the supply (uW)
        - 0.2225
        - 0.2255
      * - phase margin, lesser (deg)
        - 68.87
        - 68.84
      * - open-loop gain, lesser (dB)
        - 57.79
        - 57.87

   Start-up is slower because VP now carries 0.70 pF of gate bus and wiring,
   and it stays within the 5 us of row startup. The gain row stays unmet as
   before (section 2.6). The four benches took 116.9 CPU-s against 60.6 CPU-s
   on the schematics, mostly in the function bench (section 3.6).

   The two planted faults of the models configuration patched only the
   schematics. Once bias and gain are simulated from their extraction,
   signoff refused the extraction as not matching the patched schematic and
   the rows gave no value, which is no catch. Each fault now patches the
   drawing too and rebuilds the extraction (``build = "make extraction"``).
   ``layout/bias.tcl`` takes its nets from the schematic, so the start-up
   patch reaches the drawing unchanged. The gain patch also reorders the
   drawn row for R3 of two units and R4 of one.

   On a patched copy of commit 3948cb1, ``make extraction`` took 12.4 CPU-s
   and passed the match of every leaf. With the start-up fault the startup
   bench at typ read 12 us, never settled, against 5 us. With the gain fault
   the fits bench at slow_hot fitted a gain of 1.499 and
   read 3244 V/W against 4000 in 206.6 CPU-s. Before the build step was
   added, ``signoff run signoff/labsqd.toml --only faults`` refused both
   faulted runs within 8 s. Its clean reference run was then given no item
   and began to run every row of the configuration, and it was stopped after
   8.5 min, so the faults check of the models configuration was not run to
   its end.

8.7 Merged extraction of the drawn leaves
   With every leaf drawn, bench ``function`` at typ took 63.5 CPU-s
   against 51.5 on the schematic bias and amplifier when the two ran side
   by side, and the cost of each part was found by replacing it in the
   merged netlists (``signoff sim signoff/labsqd.toml function --corner
   typ -j 1``, and ngspice on copies of that run's deck). The bias's rsil,
   drawn as 20 straight legs joined on Metal2, cost a third of a run,
   because each leg is a compiled resistor model as dear as a MOS device.
   One bent device in its place took the run from 97.5 to 63.6 CPU-s. The
   floating metal that Magic extracts as nets held by 1e15 Ohm cost about a
   tenth. Its removal took a run from 74.5 to 65.3 CPU-s. ``layout/merge.py``
   now joins a chain of equal resistor legs whose joints touch nothing else
   into the one device that the schematic holds between the chain's ends,
   drops resistor dummies with all terminals on one net, and removes each
   floating net by node elimination, which keeps the capacitance that it
   couples between its neighbours exactly. The joints' contact heads are
   left out of the simulated resistance, which the bias's own row reads on
   signoff's unmerged extraction (IREF 0.9 to 1.8% below the schematic).
   The core's load resistors, drawn as two halves, are joined in the same
   way. The gain network keeps its floating nets, because its eight
   resistor heads that Magic leaves floating hold 148 of its 180 fF, and
   signoff refuses a netlist with less than half of Magic's capacitance.
   With these merges bench ``function`` at typ took 73.7 CPU-s against 67.2
   on the schematic bias and amplifier, side by side on a loaded host, and
   read 10976 V/W against 11024.

9 Model
=======

9.1 Model and its fits
   The real-number model ``model/labsqd.sv`` carries the transfer as the
   plan writes it. The junction drive is x = sqrt(2 eta rs P)/(nf VT), the
   rectified current is ic (I0(x) - 1), and the collector drop v solves
   u + g (e^u - 1) = i with u = v/(n VT) and i = ic (I0(x) - 1) rl/(n VT).
   OUT is vref + offset - gain v, held at or above out_low. The hold node
   integrates the rectified current against the load on the capacitance
   that gives the fitted hold pole, and OUT follows it through one pole of
   the amplifier. The output noise density is white with a 1/f corner,
   shaped by the same amplifier pole.

   The model bench (``signoff/labsqd.toml`` bench ``model``) fits these
   parameters at each corner from three block simulations in
   ``model/decks/``. Deck ``load.sp`` injects a DC current at COLD of the
   whole detector at zero input and sweeps it to 100 uA, takes the AC
   response of COLD and OUT to that current, runs ``.noise`` at OUT, and
   sweeps one npn13G2 unit for its ideality. Deck ``rectifier.sp`` steps the
   bias and core alone through seven carrier levels from -36 to -12 dBm.
   Only the levels whose collector drop lies inside the span of the fitted
   load enter the rectifier fit, six at typ and seven at slow_hot. The table
   gives the fitted parameters of the CI run on commit c5bfcce, on the
   extracted core and pair.

   .. list-table::
      :header-rows: 1

      * - parameter
        - taken from
        - typ
        - slow_hot
      * - nf
        - slope of ln Ic against Vbe between 1.5 and 6 uA
        - 1.027
        - 1.037
      * - rl, g, n
        - injected current to 60 uA against the collector difference
        - 4566 ohm, 0.0244, 2.31
        - 5060 ohm, 0.0244, 2.20
      * - ic, eta
        - rectified current of the seven levels, through the fitted load
        - 53.6 uA, 0.436
        - 47.9 uA, 0.377
      * - gain, offset, out_low
        - OUT against the collector difference, over the first 0.4 V of fall
        - 2.985, +2.0 mV, 62 mV
        - 2.989, -0.5 mV, 58 mV
      * - f_hold
        - 3 dB point of COLD's impedance
        - 58.5 MHz
        - 51.0 MHz
      * - f_amp
        - 3 dB point of OUT over COLD
        - 19.7 MHz
        - 10.5 MHz
      * - noise_white, noise_corner
        - ``.noise`` at OUT from 1 kHz to 1 MHz
        - 135.8 nV/rtHz, 44.9 kHz
        - 146.9 nV/rtHz, 53.7 kHz

   The load fit leaves 0.27% rms at typ and 0.23% at slow_hot, and the
   rectifier fit 0.15% and 0.18%. The fitted n of 2.2 to 2.3 is an
   effective slope factor, because the load PMOS moves from weak into
   moderate inversion over the fitted span. At the fast process and 85 C the
   PMOS is in moderate inversion at the quiescent point already. There
   ``make curves`` fitted n of 4.4 and g of 0.46 at fast_cold with 0.12% rms,
   so g is then a figure of the fit and not the conductance ratio of the
   load at its quiescent point. The search for n runs from 0.8 to 8.

9.2 Agreement with the transistors
   The bench runs the Verilator model from -40 to -15 dBm and compares its
   output change with a 25 ns staircase of the whole detector in 2.5 dB
   steps, read by ``measure.staircase``. In the same CI run the worst
   difference is 0.096 dB at typ, at -15 dBm, and 0.108 dB at slow_hot,
   against 0.5 dB. At typ the model is within 0.015 dB up to -17.5 dBm and
   reads 2.2% low at -15 dBm.
   At slow_hot it reads 1.9 to 2.5% low at every level. The core alone gives
   that much less collector change through the fitted gain than the whole
   detector. The cause was not isolated.

   The model's responsivity at -30 dBm is 11058 V/W at typ and 6526 V/W at
   slow_hot, and its NEP at 1 MHz 12.5 and 23.0 pW/rtHz. Its step from zero
   input to -30 dBm settles to 1% in 40.5 ns at typ and 73.6 ns at slow_hot.
   These figures come from the model and are labelled so in the datasheet.

9.3 Junction sweep short of the hot corner
   The unit sweep first ran from 0.70 to 0.80 V. At 85 C the unit passes
   1.5 to 6 uA below 0.70 V, so the fit found no point and the bench
   stopped. The sweep now runs from 0.50 to 0.90 V.

9.4 Load equation above -12 dBm
   Fitted up to 100 uA of injected current, the slope factor n ran onto its
   search bound, because the load PMOS leaves weak inversion there. The fit
   now stops at 60 uA, the rectified current of about -12 dBm at typ. The
   model's transfer above -12 dBm is an extrapolation of that fit, and OUT
   is held at out_low once it reaches it.

   At -20 C the -12 dBm level of the rectifier deck put the collector drop
   at 0.31 V, past the 0.23 V that the fitted load spans at typ. Inverted
   through the extrapolated load, it left the rectifier fit with 4.4 to
   6.1% rms at typ, fast_cold and fast_hot, and those runs of ``make
   curves`` stopped. Only the levels inside the fitted span now enter the
   rectifier fit. At 85 C and the fast process the best n lay above the
   first search bound of 4, and the bound was raised to 8.

9.5 Settled steps refused by the tail fit
   The core alone settles through its hold pole in a few nanoseconds. The
   tail fit of ``measure.staircase`` then finds almost no change over a
   step's end and refuses the step whose fit reaches past it. The rectifier
   deck therefore uses 20 ns steps read by the mean over their last 5 ns.
   In the whole-detector sweep, 20 ns steps left 10 of its 12 steps unread
   at typ, because OUT's slow tail is about 16 ns there. That sweep keeps the
   25 ns steps of the transfer benches.

9.6 Planted fault of the model
   A detector hold capacitor entered as 41 um instead of 14 um cannot be
   drawn. The kit's generator stops at 30 um, and ``signoff extract``
   refused the layout ("area=900 in the layout"). A 30 um capacitor gives
   about 21 MHz, which no row catches. An IREF mirror of 10 units instead of
   20 halves the detector current, but at slow_hot the load drop is then
   105.5 mV, below the 110 mV under which every bench refuses a dead
   detector, so the model bench printed no figure at all. The planted
   fault is therefore the swapped feedback resistors of the second op-amp
   (``tests/faults/gain_resistors_swapped.patch``), which halves the gain
   on COLD and leaves the core as it is. On a patched copy the model bench
   fitted a gain of 1.500 at typ and 1.501 at slow_hot, and the model's
   responsivity fell to 5559 V/W at typ and 3278 V/W at slow_hot, so own
   row ``model_responsivity`` catches it at slow_hot. The model still agreed
   with the transistors within 0.043 dB at typ. At slow_hot OUT rings after
   each step with the second op-amp's feedback factor doubled, and the tail
   fit could not read the sweep. The bench then prints no ``err_db``, which
   fails row ``model``, and still prints the model's own figures.

9.7 Sweep of 15 ns steps read high
   With the revised amplifier the model's transistor sweep was first run
   in 15 ns steps, as the transfer staircases. Its steps are 2.5 dB, so each
   step has reached only about three quarters of its level after 15 ns, and
   the tail fitted over the opening steps came out at 14.4 ns at slow_hot
   against the 9.0 ns that 1 dB steps give. The sweep then read the -30 dBm
   change 6.3% above bench ``reference`` at slow_hot and 2.7% above it at
   typ, and row ``model`` read 0.262 dB at slow_hot, nearly all of it the
   sweep's reading. The sweep keeps its 25 ns steps (commit 14c4939).

9.8 Model fitted on the revised amplifier
   The model bench ran at typ and slow_hot on the amplifier of tag
   ``amp-first`` (commit 14c4939, sweep in 25 ns steps), and bench ``fits``
   at typ on the amplifier of tag ``amp-final`` (commit 5b20814), whose only
   circuit change is the smaller coupling capacitor of the class-AB sink.
   No fit needed a change. The table gives the figures.

   .. list-table::
      :header-rows: 1

      * - figure
        - typ, model
        - slow_hot, model
        - typ, fits on amp-final
      * - err_db, worst from -40 to -15 dBm
        - 0.025
        - 0.024
        - not run by fits
      * - resp_v_per_w
        - 11088
        - 6528
        - 11088
      * - hold_pole_mhz
        - 62.1
        - 53.2
        - 61.9
      * - amp_pole_mhz
        - 27.3
        - 17.3
        - 27.5
      * - gain
        - 2.992
        - 2.990
        - 2.992
      * - settle_ns, model step to -30 dBm
        - 30.2
        - 46.0
        - 30.0
      * - nep_pw
        - 13.95
        - 25.63
        - 13.95

   The model now agrees with the transistors within 0.025 dB at both
   corners, against 0.096 and 0.108 dB on the earlier amplifier. The
   faster amplifier pole takes the model's 1% settling from 40.5 to 30.2 ns
   at typ. The model carries no slew limit. The revised output stage is
   class AB and its large step settles within the 60 ns of row
   ``step_settle``, so the one-pole follower of ``model/labsqd.sv`` was
   kept. Against bench ``reference`` the sweep reads -40, -30 and -15 dBm
   0.51 to 0.56% high at typ and 0.83 to 1.01% high at slow_hot, so the
   -15 dBm level at slow_hot lies just outside the 1% of the check.

10 Records and design checks
============================

10.1 Runs named by a tag
   The plots and records name their run with ``git describe --always``,
   which prefers a reachable annotated tag to the commit. Once the revised
   amplifier was merged with its tags, a plot would have named a tag and a
   count of commits instead of the commit that made it. The run name now
   leaves every tag out, and ``tests/test_make.py`` checks it in a scratch
   repository that holds an annotated tag.

10.2 Review table named missing targets
   Finding R3 of ``doc/design_review.rst`` named ``make drift-fast-hot``,
   which ``make drift-corners`` had replaced, and finding S5 named
   ``make supply-spread``, which did not exist yet. R3 now names
   ``make drift-corners``, and target ``supply-spread`` runs bench
   ``supply`` over 20 samples at typ. Every ``make`` name in the documents
   was then checked against the Makefile.

10.3 Design checks over mismatch cost more than an hour
   With two runs at a time on this machine, the 40 runs of the fast_cold
   half of ``make window`` took 46 min 26 s on commit a33ff2a, and the 21
   runs of ``make drift-high-supply`` 31 min 12 s and 61.3 CPU-min on
   commit f453895. The whole of ``make window`` therefore takes about
   95 min, and ``make drift-corners``, with 105 runs, about 2.5 h. The
   window target now runs fast_cold first, where both the collector and the
   zero-input output come closest to their limits, and drift at slow and
   cold at 1.32 V has its own target, ``make drift-high-supply``, so that
   the crossing of finding G3 can run alone.

10.4 Reference time of this machine
   CPU time on this machine depends on the load that other runs put on it.
   The host reference, ``signoff sim signoff/labsqd.toml startup --corner
   typ`` on a clone of commit fcb9fbb, took 16.9 to 22.7 CPU-s in six runs
   at loads of 4 to 12, above the 15 CPU-s of the slower host of the CI
   runs. The main job is therefore timed with
   reference runs made within minutes of it, and scaled to the slower host
   by their ratio (README section 3.2).

10.5 Supply bench refused at the crossed corners
   Bench ``supply`` refers the zero's shift to the input by the responsivity
   of one of the five locked corners, looked up by the corner's name. At the
   crossed corners, whose names differ, its post script stops with no
   figure, so the crossed configuration runs ``step`` but not ``supply``.
   The zero's shift at the crossed corners has no record.

10.6 Drift at slow and cold at 1.32 V rose with the revised amplifier
   Over 20 samples at slow_cold with VDD at 1.32 V the revised amplifier
   gives 0.356 to 0.535 uW, within the 1 uW limit, and 0.457 uW on the
   nominal design against 0.300 uW with the first amplifier. Its
   zero-input output moves 3.04 mV from -20 to 85 C there, against 1.98 mV
   before. No fix is needed for the limit, and the figure is recorded in
   ``doc/design_checks.rst`` section 3.2.

10.7 Duration of the main job
   CPU time on this machine varies with the load of other runs, so each
   timing of the main job is given with the host reference beside it, bench
   ``startup`` at typ on a clone of commit fcb9fbb, which takes 15 CPU-s on
   the slower host. The table gives wall time and user plus system time
   from ``/usr/bin/time`` around ``make JOBS=2``, with the Python environment
   already built, and the CPU time scaled to the slower host by the
   reference, which was run within minutes of each main job.

   .. list-table::
      :header-rows: 1

      * - commit
        - amplifier
        - host
        - wall time
        - CPU time
        - reference
        - CPU time on the slower host
      * - fcb9fbb
        - first
        - slower host
        - 20 min 21 s
        - 34 CPU-min
        - 15 CPU-s
        - 34 CPU-min
      * - 73b93f6
        - first
        - this machine
        - 21 min 50 s
        - 37.9 CPU-min
        - 20.2 to 21.4 CPU-s
        - 27 to 28 CPU-min
      * - 9e8aaa2
        - revised
        - this machine
        - 21 min 13 s
        - 37.0 CPU-min
        - 16.9 to 22.7 CPU-s
        - 24 to 33 CPU-min

   The main job prints a line at the start and the end of its staircase
   run, and the two staircases take most of its time.
