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
