.. ----------------------------------------------------------------------------
.. design_notes.rst
.. Design failures met in labsqd, with cause and fix
.. ----------------------------------------------------------------------------

==================
labsqd design notes
==================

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
