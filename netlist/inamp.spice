* -----------------------------------------------------------------------------
* inamp.spice
* Two-op-amp instrumentation amplifier with gain of three
* -----------------------------------------------------------------------------
.include netlist/inamp_gain.param

.subckt inamp INP INN VREF OUT NBIAS PDB VDD VSS

* first op-amp, gain 1.5 on the replica
XA1   INN  FB1  VO1  NBIAS PDB VDD VSS opamp miller={miller_a1} tail_units={tail_a1} sink_units={sink_a1}
XR1A  VREF R1M  VSS  rppd w={gain_unit_w} l={gain_unit_l}
XR1B  R1M  FB1  VSS  rppd w={gain_unit_w} l={gain_unit_l}
XR2   FB1  VO1  VSS  rppd w={gain_unit_w} l={gain_unit_l}
XC2   FB1  VO1       cap_cmim w={lead_a1} l={lead_a1}

* second op-amp, gain 3 on the difference
XA2   INP  FB2  OUT  NBIAS PDB VDD VSS opamp miller={miller_a2} tail_units={tail_a2} sink_units={sink_a2}
XR3   VO1  FB2  VSS  rppd w={gain_unit_w} l={gain_unit_l}
XR4A  FB2  R4M  VSS  rppd w={gain_unit_w} l={gain_unit_l}
XR4B  R4M  OUT  VSS  rppd w={gain_unit_w} l={gain_unit_l}
XC4   FB2  OUT       cap_cmim w={lead_a2} l={lead_a2}

.ends inamp
