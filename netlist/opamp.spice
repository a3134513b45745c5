* -----------------------------------------------------------------------------
* opamp.spice
* Two-stage Miller op-amp with class-AB output
* -----------------------------------------------------------------------------
* Junction areas: as = ad = w*0.29u, ps = pd = 2*w + ng*0.58u.
* The tail takes tail_units bias units of about 10 uA each, self-cascoded as
* 8 um over 2.5 um by 1 um. The sink takes sink_units fingers of 4 um over
* 1 um, an even count.

.subckt opamp INP INN OUT NBIAS PDB VDD VSS miller=24u tail_units=9 sink_units=30

* input stage
XPAIR   INP   INN   D1   D2   TAIL VSS pair
XMTAIL  TAIL  NBIAS TX   VSS  sg13_lv_nmos w={8u*tail_units} l=1u ng={2*tail_units}
+       as={2.32p*tail_units} ad={2.32p*tail_units} ps={17.16u*tail_units} pd={17.16u*tail_units}
XMTAILB TX    NBIAS VSS  VSS  sg13_lv_nmos w={2.5u*tail_units} l=1u ng={tail_units}
+       as={0.725p*tail_units} ad={0.725p*tail_units} ps={5.58u*tail_units} pd={5.58u*tail_units}
* wide for weak inversion, keeps the pair drains high at 1.08 V
XMLOAD1 D1    D2    VDD  VDD  sg13_lv_pmos w=140u  l=1u    ng=28 as=40.6p  ad=40.6p  ps=296.24u pd=296.24u
XMLOAD2 D2    D2    VDD  VDD  sg13_lv_pmos w=140u  l=1u    ng=28 as=40.6p  ad=40.6p  ps=296.24u pd=296.24u

* output stage
* W/L of 480 still sources the load within 50 mV of VDD. The 0.7 um length
* doubles its output resistance against 0.35 um at a modest gate area.
XMOUT   OUT   D1    VDD  VDD  sg13_lv_pmos w=336u  l=0.7u  ng=48 as=97.44p ad=97.44p ps=699.84u pd=699.84u
* Self-cascoded sink: the lower device runs in triode and raises the output
* resistance about fourfold, which a plain NMOS of any length does not reach.
XMSINK  OUT   SG    SX   VSS  sg13_lv_nmos w={4u*sink_units} l=1u ng={sink_units}
+       as={1.16p*sink_units} ad={1.16p*sink_units} ps={8.58u*sink_units} pd={8.58u*sink_units}
XMSINKB SX    SG    VSS  VSS  sg13_lv_nmos w={1u*sink_units} l=1u ng={sink_units/2}
+       as={0.29p*sink_units} ad={0.29p*sink_units} ps={2.29u*sink_units} pd={2.29u*sink_units}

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
XCC     CZ    OUT   cap_cmim     w={miller} l={miller}

* power-down
* The first-stage output is pulled to VDD and NBIAS to VSS by the bias cell,
* so both output devices are off and OUT is left to the gain network.
XMOFF   D1    PDB   VDD  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u   pd=2.58u

.ends opamp
