* function: power-down release, then zero input, -30, -15 and 0 dBm, zero input, power-down
* -----------------------------------------------------------------------------
* function.sp
* Whole detector from power-down release through overload
* -----------------------------------------------------------------------------

.include benches/fixture.spice

.param pd_on    = 1
.param pd_again = 100u
.param rf_on    = 0
Vpd    pdsource 0 DC 0 PWL(0 {vdd * pd_on} 10n {vdd * pd_on} 11n 0 {pd_again} 0 {pd_again + 1n} {vdd})
Vdbm   dbm 0 PWL(0n -200 5n -200 6n -30 85n -30 86n -15 145n -15 146n 0 185n 0 186n -200 325n -200)

.control
* release from power-down with no carrier, so no carrier step limit
tran 5n 3u
let colr = v(xdut.colr)
write function_release.raw v(dbm) v(out) v(vdd) v(idd) colr v(pd)

* RF window from the zero-input operating point, power-down again at 285 ns
alterparam pd_on = 0
alterparam rf_on = 1
alterparam pd_again = 285n
reset
* 12 points a carrier cycle
let t_max = 1 / (12 * 61.5e9)
tran 1n 325n 0 $&t_max
let colr = v(xdut.colr)
write function.raw v(dbm) v(out) v(vdd) v(idd) colr v(pd)
.endc

.end
