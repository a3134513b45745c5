* startup: supply ramp with power-down low, then power-down release
* -----------------------------------------------------------------------------
* startup.sp
* Bias start-up after a supply ramp and a power-down release
* -----------------------------------------------------------------------------

.include benches/fixture.spice

.param pd_on   = 0
.param release = 2u
Vpd    pdsource 0 DC 0 PWL(0 {vdd * pd_on} {release} {vdd * pd_on} {release + 1n} 0)
Vdbm   dbm 0 -200

.control
* nominal current of this corner
op
let idd = -i(vsup)
write startup_op.raw idd

* supply ramp over 1 us, power-down held low
alterparam supply_on = 0
reset
tran 5n 10u
write startup_ramp.raw v(vdd) v(pd) v(idd)

* supply up, power-down released at 2 us
alterparam supply_on = 1
alterparam pd_on = 1
reset
tran 5n 12u
write startup_release.raw v(vdd) v(pd) v(idd)
.endc

.end
