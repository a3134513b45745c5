* drift: zero-input output at -20, 27 and 85 C
* -----------------------------------------------------------------------------
* drift.sp
* Zero-input output over temperature, with responsivity at both ends
* -----------------------------------------------------------------------------

.include benches/fixture.spice
.include benches/step_m30.spice

Vpd    pdsource 0 0

.control
* no rejected carrier steps
option trtol = 50
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr)

option temp = -20
tran 1n $&step_stop 0 $&carrier_step
let colr = v(xdut.colr)
write drift_cold.raw v(dbm) v(out) v(vdd) v(idd) colr

option temp = 85
tran 1n $&step_stop 0 $&carrier_step
let colr = v(xdut.colr)
write drift_hot.raw v(dbm) v(out) v(vdd) v(idd) colr

* zero input alone at room temperature, so no carrier step limit
option temp = 27
tran 1n 5n
let colr = v(xdut.colr)
write drift_room.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
