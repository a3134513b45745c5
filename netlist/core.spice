* -----------------------------------------------------------------------------
* core.spice
* Detector and replica rectifiers with compressing loads
* -----------------------------------------------------------------------------

.subckt core RFIN IREF COLD COLR VDD VSS

* -----------------------------------------------------------------------------
* RF termination and coupling
* -----------------------------------------------------------------------------
* The port stays capacitive without a matching line, so base drive rises with
* both Rt and Cc. Rt of 95 Ohm keeps the port conductance at 0.81/50 Ohm, as
* 75 Ohm did with the smaller Cc, so the tap sees no more resistive mismatch.
* With the planned base wiring, Cc of 28 um and Rt of 95 Ohm give 0.47 dB more
* base drive at slow_hot than 20 um and 75 Ohm; a further 4 um of Cc adds
* about 0.06 dB.
* Each Cc lists its base net first, which puts that net on the top plate. The
* bottom plate's 8 fF to the substrate then loads the port instead of the base.
XRTD   RFIN     VSS      VSS  rppd      w=10u   l=3.4u
XCCD   BASED    RFIN          cap_cmim  w=28u   l=28u

* Dummy port gives the replica the detector's base impedance
XRTR   DUMMY    VSS      VSS  rppd      w=10u   l=3.4u
XCCR   BASER    DUMMY         cap_cmim  w=28u   l=28u

* -----------------------------------------------------------------------------
* Base bias
* -----------------------------------------------------------------------------
* One RB per group of 16 drives a shared base net. Its thermal noise reaches
* the collector through gm, so 290 Ohm instead of 3 kOhm halves the output
* noise, for 0.29 dB less base drive at typ; 280 Ohm would pass 0.3 dB.
XRBD   IREF     BASED    VSS  rppd      w=2u    l=2u
XRBR   IREF     BASER    VSS  rppd      w=2u    l=2u
XCBB   IREF     VSS           cap_cmim  w=26u   l=26u

* 16 units for a 1:1 mirror to each group of 16. Four units left 5% sigma of
* common current error, which put the first op-amp within 47 mV of VDD at
* slow_cold and 1.32 V.
XQM1   IREF     IREF     VSS  VSS  npn13G2
XQM2   IREF     IREF     VSS  VSS  npn13G2
XQM3   IREF     IREF     VSS  VSS  npn13G2
XQM4   IREF     IREF     VSS  VSS  npn13G2
XQM5   IREF     IREF     VSS  VSS  npn13G2
XQM6   IREF     IREF     VSS  VSS  npn13G2
XQM7   IREF     IREF     VSS  VSS  npn13G2
XQM8   IREF     IREF     VSS  VSS  npn13G2
XQM9   IREF     IREF     VSS  VSS  npn13G2
XQM10  IREF     IREF     VSS  VSS  npn13G2
XQM11  IREF     IREF     VSS  VSS  npn13G2
XQM12  IREF     IREF     VSS  VSS  npn13G2
XQM13  IREF     IREF     VSS  VSS  npn13G2
XQM14  IREF     IREF     VSS  VSS  npn13G2
XQM15  IREF     IREF     VSS  VSS  npn13G2
XQM16  IREF     IREF     VSS  VSS  npn13G2

* -----------------------------------------------------------------------------
* Detector array
* -----------------------------------------------------------------------------
XQD1   COLD     BASED    VSS  VSS  npn13G2
XQD2   COLD     BASED    VSS  VSS  npn13G2
XQD3   COLD     BASED    VSS  VSS  npn13G2
XQD4   COLD     BASED    VSS  VSS  npn13G2
XQD5   COLD     BASED    VSS  VSS  npn13G2
XQD6   COLD     BASED    VSS  VSS  npn13G2
XQD7   COLD     BASED    VSS  VSS  npn13G2
XQD8   COLD     BASED    VSS  VSS  npn13G2
XQD9   COLD     BASED    VSS  VSS  npn13G2
XQD10  COLD     BASED    VSS  VSS  npn13G2
XQD11  COLD     BASED    VSS  VSS  npn13G2
XQD12  COLD     BASED    VSS  VSS  npn13G2
XQD13  COLD     BASED    VSS  VSS  npn13G2
XQD14  COLD     BASED    VSS  VSS  npn13G2
XQD15  COLD     BASED    VSS  VSS  npn13G2
XQD16  COLD     BASED    VSS  VSS  npn13G2

* -----------------------------------------------------------------------------
* Replica array
* -----------------------------------------------------------------------------
XQR1   COLR     BASER    VSS  VSS  npn13G2
XQR2   COLR     BASER    VSS  VSS  npn13G2
XQR3   COLR     BASER    VSS  VSS  npn13G2
XQR4   COLR     BASER    VSS  VSS  npn13G2
XQR5   COLR     BASER    VSS  VSS  npn13G2
XQR6   COLR     BASER    VSS  VSS  npn13G2
XQR7   COLR     BASER    VSS  VSS  npn13G2
XQR8   COLR     BASER    VSS  VSS  npn13G2
XQR9   COLR     BASER    VSS  VSS  npn13G2
XQR10  COLR     BASER    VSS  VSS  npn13G2
XQR11  COLR     BASER    VSS  VSS  npn13G2
XQR12  COLR     BASER    VSS  VSS  npn13G2
XQR13  COLR     BASER    VSS  VSS  npn13G2
XQR14  COLR     BASER    VSS  VSS  npn13G2
XQR15  COLR     BASER    VSS  VSS  npn13G2
XQR16  COLR     BASER    VSS  VSS  npn13G2

* -----------------------------------------------------------------------------
* Compressing loads
* -----------------------------------------------------------------------------
* 4.4 kOhm for a 0.22 V drop at 50 uA
XRLD   VDD      COLD     VSS  rppd      w=2u    l=34u
XRLR   VDD      COLR     VSS  rppd      w=2u    l=34u

* W/L of 25 puts g at 0.097 at fast_hot, against 0.1 for drift over mismatch.
* At that g the shortest of the lengths tried compresses hardest above -15 dBm:
* 35% of the load current at -10 dBm at fast_cold, 34% at L=1u, 33% at L=2u.
* Junction areas as=ad=w*0.29u, ps=pd=2*(w+ng*0.29u)
XMLD   COLD     COLD     VDD  VDD  sg13_lv_pmos  w=12.5u  l=0.5u  ng=3  as=3.625p  ad=3.625p  ps=26.74u  pd=26.74u
XMLR   COLR     COLR     VDD  VDD  sg13_lv_pmos  w=12.5u  l=0.5u  ng=3  as=3.625p  ad=3.625p  ps=26.74u  pd=26.74u

* -----------------------------------------------------------------------------
* Hold capacitors
* -----------------------------------------------------------------------------
* 14 um keeps the hold pole above twice the closed-loop pole of the second
* op-amp at every corner; fast_cold is the closest, 72 MHz against 27.5 MHz
XCHD   COLD     VSS           cap_cmim  w=14u   l=14u
XCHR   COLR     VSS           cap_cmim  w=14u   l=14u

.ends core
