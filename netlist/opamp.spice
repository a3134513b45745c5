* -----------------------------------------------------------------------------
* opamp.spice
* Two-stage Miller op-amp with NMOS input pair
* -----------------------------------------------------------------------------
* Junction areas: as = ad = w*0.29u, ps = pd = 2*w + ng*0.58u.

.subckt opamp INP INN OUT NBIAS PD VDD VSS

* input stage
XPAIR INP INN D1 D2 TAIL VSS pair
* 6 bias units for 60 uA
XMTAIL  TAIL NBIAS VSS VSS sg13_lv_nmos w=12u  l=1u   ng=6  as=3.48p  ad=3.48p  ps=27.48u  pd=27.48u
* wide for weak inversion, keeps the pair drains high at 1.08 V
XMLOAD1 D1   D2    VDD VDD sg13_lv_pmos w=60u  l=1u   ng=12 as=17.4p  ad=17.4p  ps=126.96u pd=126.96u
XMLOAD2 D2   D2    VDD VDD sg13_lv_pmos w=60u  l=1u   ng=12 as=17.4p  ad=17.4p  ps=126.96u pd=126.96u

* output stage
* eight times the load's W/L, so it still sources the load within 50 mV of VDD
XMOUT   OUT  D1    VDD VDD sg13_lv_pmos w=240u l=0.5u ng=48 as=69.6p  ad=69.6p  ps=507.84u pd=507.84u
* 6 bias units for 60 uA
XMSINK  OUT  NBIAS VSS VSS sg13_lv_nmos w=12u  l=1u   ng=6  as=3.48p  ad=3.48p  ps=27.48u  pd=27.48u

* compensation
* zero resistor about 6.3 kOhm, Miller cap about 1.1 pF
XRZ     D1   CZ    VSS rppd     w=1u  l=24u
XCC     CZ   OUT   cap_cmim     w=27u l=27u

* power-down
XMPDN   PDB  PD    VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMPDP   PDB  PD    VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
XMOFF   D1   PDB   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
XMPULL  OUT  PDB   VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.16p  ad=1.16p  ps=8.58u pd=8.58u

.ends opamp
