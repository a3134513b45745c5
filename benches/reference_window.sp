* reference_window: -30 dBm from zero input at 32 carrier points a cycle and reltol 1e-6
* -----------------------------------------------------------------------------
* reference_window.sp
* Settled -30 dBm windows at the corner and both drift ends
* -----------------------------------------------------------------------------

.include benches/fixture.spice

* plain tone at 32 points a cycle
.param carrier_points  = 32
.param carrier_prewarp = 0

Vdbm   dbm 0 PWL(0n -200 5n -200 6n -30 60n -30)
Vpd    pdsource 0 0

.control
option reltol = 1e-6
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr)

tran 1n 60n 0 $&carrier_step
let colr = v(xdut.colr)
write reference_window.raw v(dbm) v(out) v(vdd) v(idd) colr

option temp = -20
tran 1n 60n 0 $&carrier_step
let colr = v(xdut.colr)
write reference_cold.raw v(dbm) v(out) v(vdd) v(idd) colr

option temp = 85
tran 1n 60n 0 $&carrier_step
let colr = v(xdut.colr)
write reference_hot.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
