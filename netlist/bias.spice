* -----------------------------------------------------------------------------
* bias.spice
* Beta-multiplier bias with start-up and power-down
* -----------------------------------------------------------------------------
* Junctions: as = ad = w*0.29u, ps = pd = 2*(w + ng*0.29u)

.subckt bias PD PDB IREF NBIAS VDD VSS

* -----------------------------------------------------------------------------
* Power-down inverter
* -----------------------------------------------------------------------------
XMINVP  PDB    PD     VDD    VDD   sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u
XMINVN  PDB    PD     VSS    VSS   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.145p   ad=0.145p   ps=1.58u   pd=1.58u

* -----------------------------------------------------------------------------
* Beta multiplier core
* -----------------------------------------------------------------------------
* Mirror units of 20u/4u (ng=4) at 2.5 uA, long for output resistance. Units
* of one device share an instance with their total finger count, which keeps
* area-scaled mismatch and saves transient time.
* 2 units for 5 uA
XMP1    VN     VP     VDD    VDD   sg13_lv_pmos  w=40u   l=4u     ng=8  as=11.6p    ad=11.6p    ps=84.64u  pd=84.64u
XMP2    VP     VP     VDD    VDD   sg13_lv_pmos  w=40u   l=4u     ng=8  as=11.6p    ad=11.6p    ps=84.64u  pd=84.64u

* K = 8 units in weak inversion at 5 uA
XMN1    VN     VN     VSS    VSS   sg13_lv_nmos  w=40u   l=1u     ng=8  as=11.6p    ad=11.6p    ps=84.64u  pd=84.64u
XMN2    VD2    VN     VR     VSS   sg13_lv_nmos  w=320u  l=1u     ng=64 as=92.8p    ad=92.8p    ps=677.12u pd=677.12u

* 12.7 kOhm, 1800 squares in 20 legs
XR1     VR     VSS    VSS          rsil          w=0.5u  l=45.6u  b=19

* The cascode holds the K devices near the drain voltage of XMN1. Without it their
* drain follows VDD and drain-induced barrier lowering moves the current 7% over the supply range.
* Its gate bias comes from the loop, so power-down and the zero state also open it.
XMC     VP     VC     VD2    VSS   sg13_lv_nmos  w=20u   l=1u     ng=4  as=5.8p     ad=5.8p     ps=42.32u  pd=42.32u
XMPC    VC     VP     VDD    VDD   sg13_lv_pmos  w=5u    l=2u     ng=1  as=1.45p    ad=1.45p    ps=10.58u  pd=10.58u
XMCD    VC     VC     VCB    VSS   sg13_lv_nmos  w=1.5u  l=1u     ng=1  as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u
XMCB    VCB    VCB    VSS    VSS   sg13_lv_nmos  w=10u   l=1u     ng=2  as=2.9p     ad=2.9p     ps=21.16u  pd=21.16u

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* XMSU pulls VP low until the sense device sinks the weak pull-up current.
* Subthreshold leakage alone can start the loop too, slowly and mostly when hot.
XMSUP   SU     PD     VDD    VDD   sg13_lv_pmos  w=0.15u l=20u    ng=1  as=0.0435p  ad=0.0435p  ps=0.88u   pd=0.88u
XMSUS   SU     VN     VSS    VSS   sg13_lv_nmos  w=10u   l=1u     ng=2  as=2.9p     ad=2.9p     ps=21.16u  pd=21.16u
XMSU    VP     SU     VSS    VSS   sg13_lv_nmos  w=0.5u  l=1u     ng=1  as=0.145p   ad=0.145p   ps=1.58u   pd=1.58u

* -----------------------------------------------------------------------------
* Power-down switches
* -----------------------------------------------------------------------------
XMPDP   VP     PDB    VDD    VDD   sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u
XMPDN   VN     PD     VSS    VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u
XMPDC   VC     PD     VSS    VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u
XMPDS   SU     PD     VSS    VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u
XMPDB   NBIAS  PD     VSS    VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u

* -----------------------------------------------------------------------------
* IREF mirror
* -----------------------------------------------------------------------------
* 20 units for 50 uA
XMPI    IREF   VP     VDD    VDD   sg13_lv_pmos  w=400u  l=4u     ng=80 as=116p     ad=116p     ps=846.4u  pd=846.4u

* -----------------------------------------------------------------------------
* NBIAS reference
* -----------------------------------------------------------------------------
* 4 units for 10 uA
XMPN    NBIAS  VP     VDD    VDD   sg13_lv_pmos  w=80u   l=4u     ng=16 as=23.2p    ad=23.2p    ps=169.28u pd=169.28u
XMNB    NBIAS  NBIAS  VSS    VSS   sg13_lv_nmos  w=2u    l=1u     ng=1  as=0.58p    ad=0.58p    ps=4.58u   pd=4.58u

.ends bias
