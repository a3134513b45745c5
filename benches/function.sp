* function: power-down release with no carrier, then -30 dBm from zero input
* -----------------------------------------------------------------------------
* function.sp
* Whole detector from power-down release to -30 dBm
* -----------------------------------------------------------------------------

.include benches/fixture.spice
.include benches/step_m30.spice

.param pd_on    = 1
.param pd_again = 3u
.param rf_on    = 0
Vpd    pdsource 0 DC 0 PWL(0 {vdd * pd_on} 10n {vdd * pd_on} 11n 0 {pd_again} 0 {pd_again + 1n} {vdd})

.control
* release from power-down and power-down again, with no carrier
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr) v(pd)
tran 5n 3.1u
let colr = v(xdut.colr)
write function_release.raw v(dbm) v(out) v(vdd) v(idd) colr v(pd)

* -30 dBm from the zero-input operating point, read by its fitted tail
alterparam pd_on = 0
alterparam pd_again = 1
alterparam rf_on = 1
reset
* no rejected carrier steps
option trtol = 50
tran 1n $&step_stop 0 $&carrier_step
let colr = v(xdut.colr)
write function.raw v(dbm) v(out) v(vdd) v(idd) colr v(pd)
.endc

.end
