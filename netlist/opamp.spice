* -----------------------------------------------------------------------------
* opamp.spice
* Two-stage Miller op-amp with class-AB output
* -----------------------------------------------------------------------------
* Junction areas: as = ad = w*0.29u, ps = pd = 2*w + ng*0.58u.

.subckt opamp INP INN OUT NBIAS PDB VDD VSS miller=21u

* input stage
XPAIR   INP  INN   D1   D2   TAIL VSS pair
* 6 bias units for 60 uA
XMTAIL  TAIL NBIAS VSS  VSS  sg13_lv_nmos w=12u  l=1u   ng=6  as=3.48p  ad=3.48p  ps=27.48u  pd=27.48u
* wide for weak inversion, keeps the pair drains high at 1.08 V
XMLOAD1 D1   D2    VDD  VDD  sg13_lv_pmos w=40u  l=1u   ng=8  as=11.6p  ad=11.6p  ps=84.64u  pd=84.64u
XMLOAD2 D2   D2    VDD  VDD  sg13_lv_pmos w=40u  l=1u   ng=8  as=11.6p  ad=11.6p  ps=84.64u  pd=84.64u

* output stage
* twelve times the load's W/L, so it still sources the load within 50 mV of VDD
XMOUT   OUT  D1    VDD  VDD  sg13_lv_pmos w=240u l=0.5u ng=48 as=69.6p  ad=69.6p  ps=507.84u pd=507.84u
* Self-cascoded sink: the lower device runs in triode and raises the output
* resistance about fourfold, which a plain NMOS of any length does not reach.
XMSINK  OUT  SG    SX   VSS  sg13_lv_nmos w=80u  l=1u   ng=20 as=23.2p  ad=23.2p  ps=171.6u  pd=171.6u
XMSINKB SX   SG    VSS  VSS  sg13_lv_nmos w=20u  l=1u   ng=10 as=5.8p   ad=5.8p   ps=45.8u   pd=45.8u

* class-AB drive of the sink
* The sink gate follows the first-stage output through CB and rests at NBIAS
* through RB, so a falling step turns the sink hard on. RB and CB hold the
* drive for about 150 ns, longer than the largest step.
XCB     D1   SG    cap_cmim     w=40u  l=40u
XRB     NBIAS SG   VSS rppd     w=0.5u l=200u

* compensation
* zero resistor about 6.3 kOhm, Miller cap about 0.65 pF
XRZ     D1   CZ    VSS rppd     w=1u   l=24u
XCC     CZ   OUT   cap_cmim     w={miller} l={miller}

* power-down
* The first-stage output is pulled to VDD and NBIAS to VSS by the bias cell,
* so both output devices are off and OUT is left to the gain network.
XMOFF   D1   PDB   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u

.ends opamp
