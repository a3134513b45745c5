* supply: zero-input OUT at both supply ends, and VDD to OUT against frequency
* -----------------------------------------------------------------------------
* supply.sp
* Supply sensitivity of the zero-input output
* -----------------------------------------------------------------------------

.include benches/fixture.spice

Vpd    pdsource 0 0
Vdbm   dbm 0 -200

.control
* VDD to OUT at the corner's supply, with the reference quiet
alter @vref[acmag] = 0
alter @vsup[acmag] = 1
op
let idd = -i(vsup)
let drop = v(vdd) - v(xdut.colr)
write supply_op.raw idd drop
ac dec 20 1k 10meg
let rejection = v(out) / v(vdd)
write supply_ac.raw rejection

* zero input at each end of the supply range, settled from a transient
alterparam vdd = 1.08
reset
tran 1n 20n
let colr = v(xdut.colr)
write supply_low.raw v(dbm) v(out) v(vdd) v(idd) colr

alterparam vdd = 1.32
reset
tran 1n 20n
let colr = v(xdut.colr)
write supply_high.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
