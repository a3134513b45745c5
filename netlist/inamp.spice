* -----------------------------------------------------------------------------
* inamp.spice
* Two-op-amp instrumentation amplifier with gain of three
* -----------------------------------------------------------------------------

.subckt inamp INP INN VREF OUT NBIAS PDB VDD VSS

* first op-amp, gain 1.5 on the replica
XP1     INN   FB1   D11   D12   T1    VSS                      pair
XS1     D11   D12   T1    VO1   NBIAS PDB   VDD   VSS        stage_a1

* second op-amp, gain 3 on the difference
XP2     INP   FB2   D21   D22   T2    VSS                      pair
XS2     D21   D22   T2    OUT   NBIAS PDB   VDD   VSS        stage_a2

* gain network
XGAIN   VREF  FB1   VO1   FB2   OUT   VSS                      gain

.ends inamp
