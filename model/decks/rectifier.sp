* rectifier: core alone under the carrier at a few levels
* -----------------------------------------------------------------------------
* rectifier.sp
* Rectified collector change of the core at seven levels
* -----------------------------------------------------------------------------

.include benches/rf_port.spice

Vsup   vdd 0 {vdd}
Vpd    pdsource 0 0
Rpd    pdsource pd 1k

XBIAS  pd pdb iref nbias vdd 0 bias
XCORE  rfin iref cold colr vdd 0 core

* Without the amplifier the collectors settle through the hold pole alone,
* so 20 ns steps are read by the mean over their ends
Vdbm   dbm 0 PWL(
+ 0n -200 5n -200 6n -36 25n -36 26n -30 45n -30 46n -25 65n -25 66n -21 85n -21
+ 86n -18 105n -18 106n -15 125n -15 126n -12 145n -12 )

.control
* no rejected carrier steps
option trtol = 50
save v(dbm) v(cold) v(colr) v(vdd)
tran 1n 145n 0 $&carrier_step
write rectifier.raw v(dbm) v(cold) v(colr) v(vdd)
.endc

.end
