* -----------------------------------------------------------------------------
* core.spice
* Detector and replica rectifiers with compressing loads
* -----------------------------------------------------------------------------

.subckt core RFIN IREF COLD COLR VDD VSS

* -----------------------------------------------------------------------------
* RF termination and coupling
* -----------------------------------------------------------------------------
* Rt of 75 Ohm sits above the 54 Ohm conductance match. The port stays
* capacitive without a matching line, so the match costs little, and the
* higher port voltage raises the responsivity by 20%.
XRTD   RFIN     VSS      VSS  rppd      w=10u   l=2.6u
XCCD   RFIN     BASED         cap_cmim  w=20u   l=20u

* Dummy port gives the replica the detector's base impedance
XRTR   DUMMY    VSS      VSS  rppd      w=10u   l=2.6u
XCCR   DUMMY    BASER         cap_cmim  w=20u   l=20u

* -----------------------------------------------------------------------------
* Base bias
* -----------------------------------------------------------------------------
* One RB per group of 16 drives a shared base net. It has the noise of 16
* separate 48 kOhm resistors in 1/16 of their area, and at 61.5 GHz it is
* about 100 times the base impedance.
XRBD   IREF     BASED    VSS  rppd      w=1u    l=11.4u
XRBR   IREF     BASER    VSS  rppd      w=1u    l=11.4u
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

* W/L of 10 keeps g below 0.1 at fast_hot
* Junction areas as=ad=w*0.29u, ps=pd=2*(w+0.29u)
XMLD   COLD     COLD     VDD  VDD  sg13_lv_pmos  w=10u  l=1u  ng=2  as=2.9p  ad=2.9p  ps=20.58u  pd=20.58u
XMLR   COLR     COLR     VDD  VDD  sg13_lv_pmos  w=10u  l=1u  ng=2  as=2.9p  ad=2.9p  ps=20.58u  pd=20.58u

* -----------------------------------------------------------------------------
* Hold capacitors
* -----------------------------------------------------------------------------
* 1.1 pF puts the hold pole at 20 MHz with 0.3 pF of input gates
XCHD   COLD     VSS           cap_cmim  w=27u   l=27u
XCHR   COLR     VSS           cap_cmim  w=27u   l=27u

.ends core
