* drift: zero-input output at -20, 27 and 85 C
* -----------------------------------------------------------------------------
* drift.sp
* Zero-input output over temperature, with responsivity at 85 C
* -----------------------------------------------------------------------------

.include benches/fixture.spice
.include benches/step_m30.spice

Vpd    pdsource 0 0

.control
* no rejected carrier steps
option trtol = 50
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr)

* The responsivity at 85 C is about half that at -20 C at every corner and
* over mismatch, so the hot end alone holds the -30 dBm window.
option temp = 85
tran 1n $&step_stop 0 $&carrier_step
let colr = v(xdut.colr)
write drift_hot.raw v(dbm) v(out) v(vdd) v(idd) colr

* zero input alone, so no carrier step limit
option temp = -20
tran 1n 5n
let colr = v(xdut.colr)
write drift_cold.raw v(dbm) v(out) v(vdd) v(idd) colr

option temp = 27
tran 1n 5n
let colr = v(xdut.colr)
write drift_room.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
