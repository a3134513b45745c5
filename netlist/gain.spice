* -----------------------------------------------------------------------------
* gain.spice
* Gain network of the instrumentation amplifier
* -----------------------------------------------------------------------------
* One rppd unit of 1 um by 114 um, about 30 kOhm. R1 and R4 are two units in
* series, R2 and R3 one unit each, so R2/R1 = 1/2 and R4/R3 = 2.

.subckt gain VREF FB1 VO1 FB2 OUT VSS

* first op-amp, gain 1.5 on the replica
XR1A    VREF  R1M   VSS   rppd      w=1u   l=114u
XR1B    R1M   FB1   VSS   rppd      w=1u   l=114u
XR2     FB1   VO1   VSS   rppd      w=1u   l=114u
* lead capacitor across R2
XC2     FB1   VO1         cap_cmim  w=16u  l=16u

* second op-amp, gain 3 on the difference
XR3     VO1   FB2   VSS   rppd      w=1u   l=114u
XR4A    FB2   R4M   VSS   rppd      w=1u   l=114u
XR4B    R4M   OUT   VSS   rppd      w=1u   l=114u
* lead capacitor across R4
* 9 um rather than 8 um holds the large step's overshoot near zero with the
* drawn stages, at 51 ns of settling at slow_hot.
XC4     FB2   OUT         cap_cmim  w=9u   l=9u

.ends gain
