* step: zero input, then -15 dBm, with the 2 pF load
* -----------------------------------------------------------------------------
* step.sp
* Large-step settling of OUT from zero input
* -----------------------------------------------------------------------------

.include benches/fixture.spice

Vpd    pdsource 0 0
Vdbm   dbm 0 PWL(0 -200 5n -200 6n -15 75n -15)

.control
* -15 dBm from the zero-input operating point; no rejected carrier steps
option trtol = 50
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr)
tran 1n 75n 0 $&carrier_step
let colr = v(xdut.colr)
write step.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
