* reference: settled levels at 32 carrier points a cycle and reltol 1e-6
* -----------------------------------------------------------------------------
* reference.sp
* Settled transfer levels for the solver and staircase checks
* -----------------------------------------------------------------------------

.include benches/fixture.spice

* plain tone at 32 points a cycle
.param carrier_points  = 32
.param carrier_prewarp = 0

* steps of 30 ns; the top levels are entered 1 dB at a time, because a jump
* to them slews the amplifier and settles more slowly
Vdbm   dbm 0 PWL(
+ 0n -200 5n -200 6n -41 35n -41 36n -40 65n -40 66n -31 95n -31 96n -30 125n -30 126n -29 155n -29
+ 156n -28 185n -28 186n -27 215n -27 216n -17 245n -17 246n -16 275n -16 276n -15 305n -15 )
Vpd    pdsource 0 0

.control
option reltol = 1e-6
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr)
tran 1n 305n 0 $&carrier_step
let colr = v(xdut.colr)
write reference.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
