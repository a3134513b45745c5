* rail: zero-input levels of the first op-amp and OUT against the supply
* -----------------------------------------------------------------------------
* rail.sp
* Zero-input amplifier levels against the supply rail
* -----------------------------------------------------------------------------

.include benches/fixture.spice

Vdbm   dbm 0 -200
Vpd    pdsource 0 0

.control
* zero input only, so no carrier step limit
tran 1n 20n
let colr = v(xdut.colr)
let cold = v(xdut.cold)
let vo1  = v(xdut.xamp.vo1)
write rail.raw v(dbm) v(out) v(vdd) v(idd) colr cold vo1
.endc

.end
