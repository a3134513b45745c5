.. ----------------------------------------------------------------------------
.. design_checks.rst
.. Records of the labsqd design-check runs
.. ----------------------------------------------------------------------------

=====================
labsqd design checks
=====================

1 Scope
=======

The runs below are make targets outside CI, because each takes longer than
CI can spend or checks a case that no locked row covers. Each section names
the command that made its figures and the netlist it ran on, the schematic
with the estimated wire loads of the top cell or the extracted core and
pair. Sections 3.2, 4.2 and 7.2 ran on the extracted core and pair with the
revised amplifier, whose op-amps have a class-AB output. The other sections
ran with the first amplifier.

2 RF port at 61.5 GHz
=====================

The port bench drives RFIN from a 50 ohm source of 1 V open circuit in an AC
analysis at 61.5 GHz (``make port``, and ``signoff sim signoff/labsqd.toml
port --corner CORNER`` for the other corners). The base drive is taken at the
shared base net of the detector array, because the kit's VBIC model has no
probe on its internal junction. It is the base voltage squared over the
matched port voltage squared. The table gives the figures of the schematic
core with RB of 293 ohm, Cc of 28 um, Rt of 95 ohm and the 30 fF of planned
base wiring, on commit 85d6400.

.. list-table::
   :header-rows: 1

   * - corner
     - return loss (dB)
     - port voltage squared over matched
     - base drive
   * - typ
     - 2.01
     - 0.461
     - 0.391
   * - slow_hot
     - 1.84
     - 0.426
     - 0.362
   * - fast_cold
     - 2.27
     - 0.495
     - 0.418

On the extracted core and pair of commit ec10148 the same bench gives the
figures below. The base drive is higher than the schematic's, because Cc
was turned over so that its bottom plate loads the port instead of the base
net, and the drawn base wiring came out below the 30 fF planned
(``doc/design_notes.rst`` section 8.2).

.. list-table::
   :header-rows: 1

   * - corner
     - return loss (dB)
     - port voltage squared over matched
     - base drive
   * - typ
     - 2.61
     - 0.559
     - 0.482
   * - slow_hot
     - 2.37
     - 0.514
     - 0.444
   * - fast_cold
     - 2.97
     - 0.599
     - 0.515

The port is capacitive, so no termination value matches it without an
inductive line. The base drive rises with both Cc and Rt over the whole range
tried. Rt was therefore held where the port conductance stays at the
0.81/50 ohm of the first core, and Cc was taken where a further 4 um adds
less than 0.06 dB. The first core, with RB of 3 kOhm, Cc of 20 um, Rt of
75 ohm and no base wiring, gave 0.496 at typ and 0.457 at slow_hot.

3 Drift over mismatch at every corner
=====================================

3.1 Corners of the locked configuration
---------------------------------------

CI runs the drift row over 20 fixed-seed mismatch samples at typ alone. The
drift bench was run over the same 20 samples at the other four corners
(``make drift-corners``, which is ``signoff sim signoff/labsqd.toml drift
--corner CORNER --samples 20``). The bench takes the zero-input output at
-20, 27 and 85 C and divides its spread by the smaller responsivity of the
two temperature ends. It sets its own temperatures, so slow_hot and
slow_cold differ in nothing and gave the same figures. The slow and
fast_cold runs used the schematic of commit 85d6400 with 30 fF of planned
base wiring. The fast_hot run came after the layout had landed and used the
extracted core and pair, with every finger extracted as a device of its
own. The table gives the nominal figure and the range over the samples.

.. list-table::
   :header-rows: 1

   * - corner
     - netlist
     - drift, nominal (uW)
     - drift over 20 samples (uW)
     - responsivity at 85 C over 20 samples (kV/W)
     - CPU for 21 runs (min)
   * - slow_hot
     - schematic
     - 0.039
     - 0.007 to 0.352
     - 5.16 to 5.61
     - 38.8
   * - slow_cold
     - schematic
     - 0.039
     - 0.007 to 0.352
     - 5.16 to 5.61
     - 34.1
   * - fast_cold
     - schematic
     - 0.051
     - 0.006 to 0.643
     - 6.44 to 6.86
     - 29.5
   * - fast_hot
     - extracted
     - 0.190
     - 0.095 to 0.733
     - 8.14 to 8.50
     - 41.6

Every sample keeps the 1 uW limit. The worst sample is 0.73 uW at fast_hot,
where the load conductance ratio g is highest (0.097). The estimate of the
load trade gave 0.53 uW there (``doc/design_notes.rst`` section 7.2). That
estimate used the schematic, whose 20 samples are other draws than those of
the extraction, which has a device for every finger. The zero-input output
has a sigma of 21 to 28 mV over the corners.

3.2 Slow and cold at the top of the supply
------------------------------------------

The drift bench was also run at slow_cold with VDD at 1.32 V, where the
first op-amp output sits highest, over the same 20 samples (``make
drift-high-supply``, which is ``signoff sim signoff/labsqd.toml drift
--corner slow_cold --at vdd=1.32 --samples 20``). It ran on commit f453895
with the extracted core and pair and the revised amplifier, 21 runs in
31 min 12 s of wall time and 61.3 CPU-min with two runs at a time. The
table gives the nominal figures and the range over the samples.

.. list-table::
   :header-rows: 1

   * - figure
     - nominal
     - 20 samples
   * - drift (uW)
     - 0.457
     - 0.356 to 0.535
   * - zero-input OUT at -20 C (V)
     - 0.896
     - 0.859 to 0.919
   * - responsivity at -20 C (kV/W)
     - 13.42
     - 12.68 to 13.80
   * - responsivity at 85 C (kV/W)
     - 6.66
     - 6.34 to 6.86

Every sample keeps the 1 uW limit, and the worst leaves 0.465 uW to spare.
The nominal drift is higher than with the first amplifier. A nominal run of
the same bench on commit d60f508, with the first amplifier, gave 0.300 uW,
because OUT moved 1.98 mV from -20 to 85 C there against 3.04 mV with the
revised amplifier.

The amplifier of commit f453895 had a sink coupling capacitor CB of 50 um,
which the final amplifier of commit f70c332 cuts to 30 um. CB sets no DC
level. A nominal run of the same bench on commit f70c332 gave 0.457 uW
again, with the same zero-input levels to 1 uV, so the samples above stand
for the final amplifier.

4 Output window over mismatch at the cold corners
=================================================

4.1 Schematic of the first amplifier
------------------------------------

The window bench was run over 20 fixed-seed mismatch samples at slow_cold and
fast_cold, each at VREF 0.88 V and 0.90 V (``make window``, which is
``signoff sim signoff/labsqd.toml window --corner CORNER --samples 20 --at
vref=0.88,0.90``), on the schematic of commit 85d6400 with the estimated
wire loads. Both corners run at 1.08 V. The bench holds zero input, then
steps to -15 dBm for 60 ns. The table gives the range over the 20 samples
and the limit that each figure must keep.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - slow_cold, VREF 0.88 V
     - slow_cold, VREF 0.90 V
     - fast_cold, VREF 0.88 V
     - fast_cold, VREF 0.90 V
   * - VDD minus OUT at zero input (mV)
     - at least 100
     - 140.7 to 220.9
     - 121.3 to 201.4
     - 135.5 to 225.2
     - 116.1 to 205.7
   * - OUT at -15 dBm (V)
     - at least 0.1
     - 0.469 to 0.553
     - 0.490 to 0.574
     - 0.400 to 0.475
     - 0.421 to 0.494
   * - COLD at -15 dBm (V)
     - at least 0.60
     - 0.733 to 0.771
     - 0.733 to 0.771
     - 0.682 to 0.713
     - 0.682 to 0.713
   * - VDD minus the first op-amp output (mV)
     - at least 50
     - 184.1 to 227.6
     - 193.9 to 237.4
     - 221.5 to 269.9
     - 231.3 to 279.7

Every sample keeps every limit. The zero-input output has a sigma of 21 mV
at slow_cold and 23 mV at fast_cold. The closest approach is 116 mV below
VDD at fast_cold with VREF 0.90 V, which leaves 16 mV, under one sigma, to
the 100 mV limit. The lowest collector at -15 dBm is 0.682 V at fast_cold,
against 0.636 V in the first core, whose base drive was about 1 dB higher.

4.2 Extracted core and pair with the revised amplifier
------------------------------------------------------

The same bench was run over the same 20 samples at fast_cold, at both VREF
ends, on commit a33ff2a with the extracted core and pair and the revised
amplifier with its class-AB output (``make window``, 40 runs in 46 min 26 s
of wall time with two runs at a time). The table gives the range over the
20 samples.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - fast_cold, VREF 0.88 V
     - fast_cold, VREF 0.90 V
   * - VDD minus OUT at zero input (mV)
     - at least 100
     - 172.3 to 235.7
     - 152.6 to 215.8
   * - OUT at -15 dBm (V)
     - at least 0.1
     - 0.306 to 0.367
     - 0.326 to 0.387
   * - COLD at -15 dBm (V)
     - at least 0.60
     - 0.655 to 0.681
     - 0.655 to 0.681
   * - VDD minus the first op-amp output (mV)
     - at least 50
     - 229.5 to 275.3
     - 239.4 to 285.2

Every sample keeps every limit. The zero-input output has a sigma of
18.7 mV, against 23 mV on the schematic with the first amplifier, and its
closest approach is 152.6 mV below VDD with VREF 0.90 V, 2.8 sigma above
the limit. The lowest collector at -15 dBm is 0.655 V, 27 mV below the
schematic's figure, because the drawn base net carries less capacitance
than the schematic had planned and the base drive is higher (section 2).
That leaves 55 mV to the 0.60 V floor of the input pair at fast_cold. OUT
at -15 dBm is lower than on the schematic for the same reason.

The amplifier of commit a33ff2a had a sink coupling capacitor CB of 50 um,
which the final amplifier of commit f70c332 cuts to 30 um. Samples 1 and 2
at VREF 0.90 V were run again on commit f70c332. The zero-input levels of
OUT, the first op-amp output and COLD came out the same to 1 uV, COLD at
-15 dBm 9 uV lower and OUT at -15 dBm 0.5 mV lower, so the table stands for
the final amplifier within 1 mV.

The slow_cold half ran on commit 346f19a, whose netlists are those of the
CI run on commit 230ae3f, with ``signoff sim signoff/labsqd.toml window
--corner slow_cold --samples 20 --at vref=0.88,0.90 -j 6``, the command of
``make window`` at six runs at a time. The table gives the range over the
same 20 samples.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - slow_cold, VREF 0.88 V
     - slow_cold, VREF 0.90 V
   * - VDD minus OUT at zero input (mV)
     - at least 100
     - 174.7 to 231.7
     - 155.0 to 211.8
   * - OUT at -15 dBm (V)
     - at least 0.1
     - 0.380 to 0.449
     - 0.399 to 0.468
   * - COLD at -15 dBm (V)
     - at least 0.60
     - 0.702 to 0.737
     - 0.702 to 0.737
   * - VDD minus the first op-amp output (mV)
     - at least 50
     - 190.5 to 232.1
     - 200.4 to 242.0

Every sample keeps every limit at slow_cold too. The zero-input output has
a sigma of 17.1 mV there, and its closest approach is 155.0 mV below VDD
with VREF 0.90 V. The first op-amp output comes no closer than 190.5 mV to
VDD at 1.08 V.

5 Overload at 0 dBm
===================

The overload bench holds zero input, -30 dBm for 80 ns, -15 dBm for 60 ns and
0 dBm for 40 ns, then returns to zero input for 139 ns (``make overload``,
which is ``signoff sim signoff/labsqd.toml overload`` at the five corners).
It ran on commit 4ecb825 with the extracted core and pair. The recovery time
runs from the end of the burst until OUT stays within 10% of the -30 dBm
change of its zero-input level. A time of 139 ns means that OUT had not
returned when the record ended. The table gives the figures at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - OUT at -15 dBm (V)
     - OUT at the end of the burst (V)
     - recovery (ns)
     - OUT at the end, from zero input (mV)
   * - typ
     - 0.521
     - 0.254
     - 99
     - -0.07
   * - slow_hot
     - 0.679
     - 0.369
     - 139, not returned
     - -1.21
   * - slow_cold
     - 0.403
     - 0.242
     - 116
     - -0.35
   * - fast_cold
     - 0.339
     - 0.084
     - 70
     - -0.005
   * - fast_hot
     - 0.643
     - 0.245
     - 87
     - -0.01

OUT falls through the whole burst at every corner, and the largest rise
inside it, read from the same records, is 0.39 mV at slow_hot, so the
output does not reverse in overload. The collector array saturates in the
burst, and the recovery is slower than the hold pole. At slow_hot OUT is
still 1.2 mV below its zero level 139 ns after the burst, against a band of
0.66 mV.

6 Noise contributions at 1 MHz
==============================

The ``.noise`` contribution summary at zero input was taken with bench
``load_noise`` (``make noise-table``, which is ``signoff sim
signoff/labsqd.toml load_noise --corner CORNER`` at typ and slow_hot). The
table gives each group's share of the output noise power before and after
RB was cut from 3 kOhm to 293 ohm and the port was resized. In the first
core the resistor XRBD alone gave 171.7 nV/rtHz at OUT at typ, of which its
body thermal noise was 169.7 nV/rtHz, so rppd does make thermal noise in
``.noise``.

.. list-table::
   :header-rows: 1

   * - group
     - typ, RB 3 kOhm
     - typ, RB 293 ohm
     - slow_hot, RB 3 kOhm
     - slow_hot, RB 293 ohm
   * - output noise at 1 MHz (nV/rtHz)
     - 267.7
     - 137.9
     - 257.6
     - 149.8
   * - base-feed resistors RB
     - 81.3%
     - 30.7%
     - 72.9%
     - 21.7%
   * - detector and replica HBTs
     - 8.2%
     - 29.7%
     - 9.8%
     - 27.3%
   * - op-amp PMOS loads
     - 4.0%
     - 15.1%
     - 7.3%
     - 21.6%
   * - gain resistors
     - 2.6%
     - 9.9%
     - 3.7%
     - 10.9%
   * - op-amp input pairs
     - 2.0%
     - 7.6%
     - 3.5%
     - 10.3%
   * - load resistors RL
     - 1.8%
     - 6.8%
     - 2.7%
     - 7.8%
   * - load PMOS, mirror, Rt and the rest
     - 0.1%
     - 0.3%
     - 0.1%
     - 0.5%

RB was chosen from the sweep below, made with the port bench's AC deck and
``load_noise`` on a copy of the first core (Cc 20 um, Rt 75 ohm, no base
wiring). The NEP there is an estimate that scales the first core's NEP by
the ratios of output noise and base drive. 293 ohm is the least RB whose
base-drive loss stays within 0.3 dB at typ.

.. list-table::
   :header-rows: 1

   * - RB (ohm)
     - base drive loss, typ (dB)
     - NEP, typ (pW/rtHz)
     - base drive loss, slow_hot (dB)
     - NEP, slow_hot (pW/rtHz)
   * - 2999
     - 0
     - 24.7
     - 0
     - 40.7
   * - 810
     - 0.09
     - 16.1
     - 0.08
     - 28.4
   * - 423
     - 0.19
     - 14.2
     - 0.16
     - 25.7
   * - 293
     - 0.29
     - 13.6
     - 0.25
     - 25.1
   * - 281
     - 0.31
     - 13.6
     - 0.26
     - 25.0
   * - 216
     - 0.42
     - 13.4
     - 0.36
     - 25.0

7 Crossed corners
=================

7.1 Schematic of the first amplifier
------------------------------------

Each block's shortest benches were run once at the crossings that the
specification's ranges allow, with the configuration
``signoff/crossed/labsqd_crossed.toml`` (``make crossed``). Its corners are
slow and cold at 1.32 V, fast and hot at 1.08 V, and each MOS corner against
the opposite passive and HBT corner at both temperature ends. The bias was
judged by bench ``startup``, the amplifier by ``stability`` and the core by
``rail`` and ``window`` (zero input, then -15 dBm for 60 ns, VREF 0.89 V).
The runs used the schematic on commit 85d6400 with the stability deck fed
from the bias cell. The table gives the figures that bound each block.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS, passives and HBT
     - VDD (V), temp (C)
     - start-up (us)
     - phase margin (deg)
     - VDD minus A1 (mV)
     - COLD at -15 dBm (V)
     - OUT at -15 dBm (V)
   * - slow_cold_high
     - ss, wcs
     - 1.32, -20
     - 1.55
     - 74.9
     - 95.8
     - 0.984
     - 0.471
   * - fast_hot_low
     - ff, bcs
     - 1.08, 85
     - 1.78
     - 86.0
     - 247.4
     - 0.778
     - 0.683
   * - ss_bcs_cold
     - ss, bcs
     - 1.08, -20
     - 1.27
     - 73.6
     - 240.5
     - 0.685
     - 0.368
   * - ss_bcs_hot
     - ss, bcs
     - 1.08, 85
     - 1.35
     - 86.6
     - 246.5
     - 0.769
     - 0.656
   * - ff_wcs_cold
     - ff, wcs
     - 1.08, -20
     - 1.51
     - 67.1
     - 213.6
     - 0.751
     - 0.531
   * - ff_wcs_hot
     - ff, wcs
     - 1.32, 85
     - 1.62
     - 90.7
     - 101.6
     - 1.052
     - 0.738

No block stopped working and no row limit was missed at any crossing. The
closest approach is the first op-amp output at slow and cold at 1.32 V,
95.8 mV below VDD at VREF 0.89 V, which row ``a1_rail`` covers over 20
samples at VREF 0.88 V. The lowest collector at -15 dBm is 0.685 V, at ss
with bcs and -20 C, against the 0.60 V floor of the input pair.

7.2 Extracted core and pair with the revised amplifier
------------------------------------------------------

``make crossed`` was run again on commit f70c332, with the extracted core
and pair and the final revised amplifier, and with bench ``step`` added
(zero input, then -15 dBm, with the 2 pF load). Its 30 runs took 19 min of
wall time and 35.0 CPU-min with two runs at a time. The first table gives the figures of the bias
and the amplifier at each crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - start-up (us)
     - power-down supply (uA)
     - phase margin (deg)
     - lesser op-amp gain (dB)
     - step settling (ns)
     - step overshoot (%)
   * - slow_cold_high
     - 1.75
     - 0.017
     - 73.5
     - 53.2
     - 40.5
     - 0.014
   * - fast_hot_low
     - 1.96
     - 0.592
     - 65.5
     - 54.1
     - 27.8
     - 1.547
   * - ss_bcs_cold
     - 1.39
     - 0.014
     - 64.4
     - 57.5
     - 22.8
     - 1.716
   * - ss_bcs_hot
     - 1.53
     - 0.059
     - 66.5
     - 53.6
     - 28.5
     - 1.327
   * - ff_wcs_cold
     - 1.68
     - 0.007
     - 73.4
     - 59.2
     - 39.5
     - 0.012
   * - ff_wcs_hot
     - 1.87
     - 0.613
     - 73.4
     - 45.5
     - 43.3
     - 0.024

The second table gives the headroom figures of the core and the first
op-amp at VREF 0.89 V.

.. list-table::
   :header-rows: 1

   * - crossing
     - VDD minus A1 (mV)
     - VDD minus OUT at zero input (mV)
     - COLD at -15 dBm (V)
     - OUT at -15 dBm (V)
   * - slow_cold_high
     - 102.5
     - 423.8
     - 0.949
     - 0.414
   * - fast_hot_low
     - 259.8
     - 183.9
     - 0.761
     - 0.645
   * - ss_bcs_cold
     - 249.8
     - 185.9
     - 0.642
     - 0.266
   * - ss_bcs_hot
     - 259.8
     - 183.8
     - 0.748
     - 0.605
   * - ff_wcs_cold
     - 221.6
     - 186.1
     - 0.725
     - 0.459
   * - ff_wcs_hot
     - 111.0
     - 421.0
     - 1.039
     - 0.701

Every block works at every crossing, and start-up, power-down supply, phase
margin, step settling and overshoot keep the limits of their rows. The
lesser op-amp gain is 45.5 to 59.2 dB, below the 70 dB of row
``opamp_gain`` at every crossing, as at the locked corners
(``doc/design_notes.rst`` section 2.6). The largest overshoot is 1.716% at
ss with bcs and -20 C, close to the 2% limit. The lowest collector at
-15 dBm is 0.642 V at the same crossing, 43 mV below the schematic's
0.685 V, which leaves 42 mV to the 0.60 V floor of the input pair and
confirms finding G4 on the revised amplifier.

8 Model curves
==============

``make curves`` on commit c5bfcce fitted the model at each of the five
corners at -20, 27 and 85 C, 15 runs of bench ``curves`` on the extracted
core and pair, in 57.4 CPU-min (about 23 min on eight cores). Each run ran
the model from -50 to 0 dBm in 0.25 dB steps and wrote its noise density.
``make datasheet`` plotted them and printed the corner table of
``doc/datasheet.rst`` section 4.5. Every run fitted within the bench's
limits, with 0.06 to 0.35% rms in the rectifier fit.

The model's responsivity at -30 dBm at the three corners that the model
bench does not run can be set against row ``responsivity`` of the CI run
on the same commit. The table gives both.

.. list-table::
   :header-rows: 1

   * - corner
     - model (V/W)
     - transistor staircase (V/W)
     - difference
   * - slow_cold
     - 13056
     - 13038
     - +0.14%
   * - fast_cold
     - 17851
     - 17737
     - +0.64%
   * - fast_hot
     - 8281
     - 8283
     - -0.02%

The model's zero-input drift, without mismatch, equals the drift bench's
nominal figure at every corner to the third decimal.
