* -----------------------------------------------------------------------------
* stage_a1.spice
* Op-amp stage of the first op-amp less its input pair
* -----------------------------------------------------------------------------
* Junction areas: as = ad = w*0.29u, ps = pd = 2*w + ng*0.58u.

.subckt stage_a1 D1 D2 TAIL OUT NBIAS PDB VDD VSS

* tail
* 4 bias units of about 10 uA, self-cascoded as 8 um over 2.5 um by 1 um
XMTAIL  TAIL  NBIAS TX   VSS  sg13_lv_nmos w=32u    l=1u    ng=8  as=9.28p  ad=9.28p  ps=68.64u  pd=68.64u
XMTAILB TX    NBIAS VSS  VSS  sg13_lv_nmos w=10u    l=1u    ng=4  as=2.9p   ad=2.9p   ps=22.32u  pd=22.32u

* load mirror
* wide for weak inversion, keeps the pair drains high at 1.08 V
XMLOAD1 D1    D2    VDD  VDD  sg13_lv_pmos w=140u   l=1u    ng=28 as=40.6p  ad=40.6p  ps=296.24u pd=296.24u
XMLOAD2 D2    D2    VDD  VDD  sg13_lv_pmos w=140u   l=1u    ng=28 as=40.6p  ad=40.6p  ps=296.24u pd=296.24u

* output stage
* W/L of 480 still sources the load within 50 mV of VDD. The 0.7 um length
* doubles its output resistance against 0.35 um at a modest gate area.
XMOUT   OUT   D1    VDD  VDD  sg13_lv_pmos w=336u   l=0.7u  ng=48 as=97.44p ad=97.44p ps=699.84u pd=699.84u

* Self-cascoded sink of 26 fingers: the lower device runs in triode and raises
* the output resistance about fourfold, which a plain NMOS of any length does
* not reach.
XMSINK  OUT   SG    SX   VSS  sg13_lv_nmos w=104u   l=1u    ng=26 as=30.16p ad=30.16p ps=223.08u pd=223.08u
XMSINKB SX    SG    VSS  VSS  sg13_lv_nmos w=26u    l=1u    ng=13 as=7.54p  ad=7.54p  ps=59.54u  pd=59.54u

* class-AB drive of the sink
* The sink gate follows the first-stage output through CB and rests at NBIAS
* through RB, so a falling step turns the sink hard on. CB is kept small
* because it must recharge through RB after a power-down release, and the
* closed loop slows that recharge about twofold.
XCB     D1    SG    cap_cmim     w=30u  l=30u
XRB     NBIAS SG    VSS rppd     w=0.5u l=100u

* compensation
* zero resistor about 3.3 kOhm
XRZ     D1    CZ    VSS rppd     w=1u   l=12u
XCC     CZ    OUT   cap_cmim     w=20u  l=20u

* power-down
* The first-stage output is pulled to VDD and NBIAS to VSS by the bias cell,
* so both output devices are off and OUT is left to the gain network.
XMOFF   D1    PDB   VDD  VDD  sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u   pd=2.58u

.ends stage_a1
