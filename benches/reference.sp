* reference: settled levels at 32 carrier points a cycle and reltol 1e-6
* -----------------------------------------------------------------------------
* reference.sp
* Settled transfer levels for the solver and staircase checks
* -----------------------------------------------------------------------------

.include benches/fixture.spice

* plain tone at 32 points a cycle
.param carrier_points  = 32
.param carrier_prewarp = 0

* steps of 60 ns; the top levels are entered 1 dB at a time, because a jump
* to them slews the amplifier and settles more slowly
Vdbm   dbm 0 PWL(
+ 0n -200 5n -200 6n -41 65n -41 66n -40 125n -40 126n -31 185n -31 186n -30 245n -30 246n -29
+ 305n -29 306n -28 365n -28 366n -27 425n -27 426n -18 485n -18 486n -17 545n -17 546n -16 605n -16
+ 606n -15 665n -15 )
Vpd    pdsource 0 0

.control
option reltol = 1e-6
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr)
tran 1n 665n 0 $&carrier_step
let colr = v(xdut.colr)
write reference.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
