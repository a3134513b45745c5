* load_step: carrier steps around -15 and -10 dBm for the load trade
* -----------------------------------------------------------------------------
* load_step.sp
* PMOS share and local slope at -15 and -10 dBm
* -----------------------------------------------------------------------------

.include benches/fixture.spice

* 12 carrier points a cycle; the fixture pre-warps the tone to match
.param carrier_points = 12

* Each step is held 25 to 30 ns and read over its last 5 ns. The 5 ns before
* are read too, to show how far COLD has settled.
Vdbm   dbm 0 PWL(0n -200 5n -200 5.5n -16 35n -16 35.5n -15 60n -15 60.5n -11 90n -11 90.5n -10 115n -10)
Vpd    pdsource 0 0

.control
option method=trap trtol=50
save v(dbm) v(out) v(xdut.cold) v(xdut.colr) v(vdd) @n.xdut.xcore.xmld.nsg13_lv_pmos[ids] @n.xdut.xcore.xrld.nr1[ibody]
tran 1n 115n 0 $&carrier_step
meas tran out_zero   avg v(out)       from=1n   to=5n
meas tran out_m16    avg v(out)       from=30n  to=35n
meas tran out_m15    avg v(out)       from=55n  to=60n
meas tran out_m11    avg v(out)       from=85n  to=90n
meas tran out_m10    avg v(out)       from=110n to=115n
meas tran cold_zero  avg v(xdut.cold) from=1n   to=5n
meas tran cold_m16   avg v(xdut.cold) from=30n  to=35n
meas tran cold_m15   avg v(xdut.cold) from=55n  to=60n
meas tran cold_m11   avg v(xdut.cold) from=85n  to=90n
meas tran cold_m10   avg v(xdut.cold) from=110n to=115n
meas tran cold_m15_early avg v(xdut.cold) from=50n  to=55n
meas tran cold_m10_early avg v(xdut.cold) from=105n to=110n
meas tran out_m15_early  avg v(out)   from=50n  to=55n
meas tran out_m10_early  avg v(out)   from=105n to=110n
meas tran ip_m15     avg @n.xdut.xcore.xmld.nsg13_lv_pmos[ids] from=55n  to=60n
meas tran ip_m10     avg @n.xdut.xcore.xmld.nsg13_lv_pmos[ids] from=110n to=115n
meas tran irl_m15    avg @n.xdut.xcore.xrld.nr1[ibody] from=55n  to=60n
meas tran irl_m10    avg @n.xdut.xcore.xrld.nr1[ibody] from=110n to=115n
let share_m15 = abs(ip_m15) / (abs(ip_m15) + abs(irl_m15))
let share_m10 = abs(ip_m10) / (abs(ip_m10) + abs(irl_m10))
let slope_out_m15  = 10 * log10((out_zero - out_m15) / (out_zero - out_m16))
let slope_out_m10  = 10 * log10((out_zero - out_m10) / (out_zero - out_m11))
let slope_cold_m15 = 10 * log10((cold_zero - cold_m15) / (cold_zero - cold_m16))
let slope_cold_m10 = 10 * log10((cold_zero - cold_m10) / (cold_zero - cold_m11))
let settle_cold_m15_uv = (cold_m15 - cold_m15_early) * 1e6
let settle_cold_m10_uv = (cold_m10 - cold_m10_early) * 1e6
let settle_out_m15_uv  = (out_m15 - out_m15_early) * 1e6
let settle_out_m10_uv  = (out_m10 - out_m10_early) * 1e6
print share_m15 share_m10 slope_out_m15 slope_out_m10 slope_cold_m15 slope_cold_m10 cold_m10 out_m10 settle_cold_m15_uv settle_cold_m10_uv settle_out_m15_uv settle_out_m10_uv
.endc
.end
