* overload: -30 and -15 dBm, a 0 dBm burst, then zero input
* -----------------------------------------------------------------------------
* overload.sp
* Output through a 0 dBm burst and its recovery
* -----------------------------------------------------------------------------

.include benches/fixture.spice

Vdbm   dbm 0 PWL(0n -200 5n -200 6n -30 85n -30 86n -15 145n -15 146n 0 185n 0 186n -200 325n -200)
Vpd    pdsource 0 0

.control
* no rejected carrier steps
option trtol = 50
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr)
tran 1n 325n 0 $&carrier_step
let colr = v(xdut.colr)
write overload.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
