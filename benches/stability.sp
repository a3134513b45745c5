* stability: loop gain of both op-amps in the instrumentation amplifier
* -----------------------------------------------------------------------------
* stability.sp
* Loop gain of both inamp op-amps in place
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Inamp rebuilt with both op-amp outputs brought out
* -----------------------------------------------------------------------------
* Each output is split into the op-amp side (A) and the network side (B), so
* the bench can break either loop. The gain leaf and the 2 pF sampling load
* sit on side B.
.subckt loops COLD COLR VREF VDD VSS O1A O1B O2A O2B

* Each copy has its own bias cell, so the injected signal cannot reach
* the other copies through a shared NBIAS. IREF drives no mirror here and is
* tied to VDD.
XBIAS   VSS   PDB   VDD   NBIAS VDD   VSS                    bias

XP1     COLR  FB1   D11   D12   T1    VSS                    pair
XS1     D11   D12   T1    O1A   NBIAS PDB   VDD   VSS        stage_a1
XP2     COLD  FB2   D21   D22   T2    VSS                    pair
XS2     D21   D22   T2    O2A   NBIAS PDB   VDD   VSS        stage_a2
XGAIN   VREF  FB1   O1B   FB2   O2B   VSS                    gain
CLOAD   O2B   VSS   2p
.ends loops

* -----------------------------------------------------------------------------
* Supplies and inputs
* -----------------------------------------------------------------------------
.param vcm = {vdd - 0.22}

VDD   vdd   0  {vdd}
VREF  vref  0  0.89
VCOLD cold  0  {vcm}
VCOLR colr  0  {vcm}

* -----------------------------------------------------------------------------
* Middlebrook double injection
* -----------------------------------------------------------------------------
* Each loop is measured twice, with a series voltage and a shunt current,
* and the two ratios are combined so that loading at the break cancels.

* A1 voltage injection
XV1   cold colr vref vdd 0 v1a v1b v1x v1x loops
VINV1 v1b  v1a  dc 0 ac 1

* A1 current injection
XI1   cold colr vref vdd 0 i1a i1b i1x i1x loops
VPA1  i1j  i1a  0
VPB1  i1j  i1b  0
IINI1 0    i1j  dc 0 ac 1

* A2 voltage injection
XV2   cold colr vref vdd 0 v2x v2x v2a v2b loops
VINV2 v2b  v2a  dc 0 ac 1

* A2 current injection
XI2   cold colr vref vdd 0 i2x i2x i2a i2b loops
VPA2  i2j  i2a  0
VPB2  i2j  i2b  0
IINI2 0    i2j  dc 0 ac 1

.control
op
* supply current of one rebuilt amplifier, for the dead-bias check
let idd = -i(vdd) / 4
write stability_op.raw idd

ac dec 40 1k 1g
let tv1 = -v(v1a) / v(v1b)
let ti1 = i(vpa1) / i(vpb1)
let loop_a1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let tv2 = -v(v2a) / v(v2b)
let ti2 = i(vpa2) / i(vpb2)
let loop_a2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)

* open-loop gain of each op-amp with its own loads, output over input difference
let gain_a1 = -v(v1a) / v(xv1.fb1)
let gain_a2 = -v(v2a) / v(xv2.fb2)
write stability.raw loop_a1 loop_a2 gain_a1 gain_a2
.endc

.end
