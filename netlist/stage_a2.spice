* -----------------------------------------------------------------------------
* stage_a2.spice
* Op-amp stage of the second op-amp less its input pair
* -----------------------------------------------------------------------------
* Junction areas: as = ad = w*0.29u, ps = pd = 2*w + ng*0.58u.

.subckt stage_a2 D1 D2 TAIL OUT NBIAS PDB VDD VSS

* tail
* 9 bias units of about 10 uA, self-cascoded as 8 um over 2.5 um by 1 um
XMTAIL  TAIL  NBIAS TX   VSS  sg13_lv_nmos w=72u    l=1u    ng=18 as=20.88p ad=20.88p ps=154.44u pd=154.44u
XMTAILB TX    NBIAS VSS  VSS  sg13_lv_nmos w=22.5u  l=1u    ng=9  as=6.525p ad=6.525p ps=50.22u  pd=50.22u

* load mirror
* wide for weak inversion, keeps the pair drains high at 1.08 V
XMLOAD1 D1    D2    VDD  VDD  sg13_lv_pmos w=140u   l=1u    ng=28 as=40.6p  ad=40.6p  ps=296.24u pd=296.24u
XMLOAD2 D2    D2    VDD  VDD  sg13_lv_pmos w=140u   l=1u    ng=28 as=40.6p  ad=40.6p  ps=296.24u pd=296.24u

* output stage
* W/L of 480 still sources the load within 50 mV of VDD. The 0.7 um length
* doubles its output resistance against 0.35 um at a modest gate area.
XMOUT   OUT   D1    VDD  VDD  sg13_lv_pmos w=336u   l=0.7u  ng=48 as=97.44p ad=97.44p ps=699.84u pd=699.84u

* Self-cascoded sink of 30 fingers: the lower device runs in triode and raises
* the output resistance about fourfold, which a plain NMOS of any length does
* not reach.
XMSINK  OUT   SG    SX   VSS  sg13_lv_nmos w=120u   l=1u    ng=30 as=34.8p  ad=34.8p  ps=257.4u  pd=257.4u
XMSINKB SX    SG    VSS  VSS  sg13_lv_nmos w=30u    l=1u    ng=15 as=8.7p   ad=8.7p   ps=68.7u   pd=68.7u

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
XCC     CZ    OUT   cap_cmim     w=22u  l=22u

* power-down
* The first-stage output is pulled to VDD and NBIAS to VSS by the bias cell,
* so both output devices are off and OUT is left to the gain network.
XMOFF   D1    PDB   VDD  VDD  sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u   pd=2.58u

.ends stage_a2
