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
the command that made its figures. All figures come from the schematic, with
the estimated wire loads of the top cell.

2 RF port at 61.5 GHz
=====================

The port bench drives RFIN from a 50 ohm source of 1 V open circuit in an AC
analysis at 61.5 GHz (``make port``, and ``signoff sim signoff/labsqd.toml
port --corner CORNER`` for the other corners). The base drive is taken at the
shared base net of the detector array, because the kit's VBIC model has no
probe on its internal junction. It is the base voltage squared over the
matched port voltage squared.

.. list-table::
   :header-rows: 1

   * - corner
     - return loss (dB)
     - port voltage squared over matched
     - base drive
   * - typ
     - 3.04
     - 0.623
     - 0.496
   * - slow_hot
     - 2.75
     - 0.576
     - 0.457
   * - fast_cold
     - 3.48
     - 0.664
     - 0.530

The port is capacitive, so no termination value matches it without an
inductive line. Rt and Cc were chosen for the most base drive at slow_hot.

3 Drift over mismatch at fast_hot
=================================

The drift bench was run over 20 fixed-seed mismatch samples at fast_hot
(``make drift-fast-hot``, which is ``signoff sim signoff/labsqd.toml drift
--corner fast_hot --samples 20``). The zero-input output is taken at -20, 27
and 85 C with the fast process and 1.32 V, and its spread is divided by the
smaller responsivity of the two temperature ends.

.. list-table::
   :header-rows: 1

   * - figure
     - nominal
     - over 20 samples
   * - drift (uW)
     - 0.175
     - 0.030 to 0.310
   * - zero-input output at 27 C (V)
     - 0.895
     - 0.870 to 0.961, sigma 23 mV
   * - responsivity at -20 C (kV/W)
     - 18.1
     - 17.2 to 19.0
   * - responsivity at 85 C (kV/W)
     - 8.6
     - 8.3 to 9.0

The worst sample drifts 0.31 uW against the 1 uW limit. The plan expected
about 0.5 uW here, with g near 0.1. The simulated g at fast_hot is 0.045.

4 Output window over mismatch at the cold corners
=================================================

The window bench was run over 20 fixed-seed mismatch samples at slow_cold and
fast_cold, each at VREF 0.88 V and 0.90 V (``make window``, which is
``signoff sim signoff/labsqd.toml window --corner CORNER --samples 20 --at
vref=0.88,0.90``). Both corners run at 1.08 V. The bench holds zero input,
then steps to -15 dBm for 60 ns. The table gives the range over the 20
samples and the limit that each figure must keep.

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
     - 141.6 to 220.4
     - 122.1 to 200.9
     - 135.6 to 225.1
     - 116.1 to 205.6
   * - OUT at -15 dBm (V)
     - at least 0.1
     - 0.388 to 0.463
     - 0.413 to 0.484
     - 0.248 to 0.320
     - 0.267 to 0.342
   * - COLD at -15 dBm (V)
     - at least 0.60
     - 0.707 to 0.745
     - 0.707 to 0.745
     - 0.636 to 0.672
     - 0.636 to 0.672
   * - VDD minus the first op-amp output (mV)
     - at least 50
     - 181.6 to 224.3
     - 191.5 to 234.2
     - 220.6 to 268.8
     - 230.4 to 278.6

Every sample keeps every limit. The zero-input output has a sigma of 20 mV
at slow_cold and 23 mV at fast_cold. The closest approach is 116 mV below
VDD at fast_cold with VREF 0.90 V, which leaves 16 mV, under one sigma, to
the 100 mV limit. The lowest collector at -15 dBm is 0.636 V at fast_cold.

5 Overload at 0 dBm
===================

The function bench holds 0 dBm for 40 ns after the -15 dBm step, then
returns to zero input. Its records from the CI run on commit a5d1397 were
read again with the project's raw reader. OUT falls through the whole burst
at every corner, and the largest rise inside the burst is 0.32 mV (fast_cold),
so no phase reversal was seen. The collector array saturates and VBB sags,
which lifts the replica collector and moves OUT further down. OUT at the end
of the burst is the figure ``out_0dbm_v`` of the function bench.

.. list-table::
   :header-rows: 1

   * - corner
     - OUT at -15 dBm (V)
     - OUT at the end of the burst (V)
     - OUT 100 ns after the burst, from zero input (mV)
   * - typ
     - 0.521
     - 0.243
     - -1.8
   * - slow_hot
     - 0.687
     - 0.362
     - -13.0
   * - slow_cold
     - 0.438
     - 0.253
     - -6.2
   * - fast_cold
     - 0.284
     - 0.068
     - -0.2
   * - fast_hot
     - 0.617
     - 0.225
     - -0.4

Recovery after the burst is slower than the hold pole. At typ and the slow
corners OUT is still more than 10% of the -30 dBm change away from its zero
level 100 ns after the burst.
