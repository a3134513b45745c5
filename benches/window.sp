* window: zero-input output and the -15 dBm output against the rails
* -----------------------------------------------------------------------------
* window.sp
* Output window and collector headroom at -15 dBm
* -----------------------------------------------------------------------------

.include benches/fixture.spice

Vdbm   dbm 0 PWL(0n -200 5n -200 6n -15 65n -15)
Vpd    pdsource 0 0

.control
* no rejected carrier steps
option trtol = 50
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr) v(xdut.cold) v(xdut.xamp.vo1)
tran 1n 65n 0 $&carrier_step
let colr = v(xdut.colr)
let cold = v(xdut.cold)
let vo1  = v(xdut.xamp.vo1)
write window.raw v(dbm) v(out) v(vdd) v(idd) colr cold vo1
.endc

.end
