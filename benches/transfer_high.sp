* transfer_high: zero input, then -30 to -10 dBm in 1 dB steps
* -----------------------------------------------------------------------------
* transfer_high.sp
* Upper half of the transfer staircase
* -----------------------------------------------------------------------------

.include benches/fixture.spice

* uniform staircase of 30 ns steps, each step read by its fitted tail; the
* two lead-in steps carry the larger error of the first step after zero input
Vdbm   dbm 0 PWL(
+ 0n -200 5n -200 6n -30 35n -30 36n -29 65n -29 66n -28 95n -28 96n -27 125n -27 126n -26 155n -26
+ 156n -25 185n -25 186n -24 215n -24 216n -23 245n -23 246n -22 275n -22 276n -21 305n -21 306n -20
+ 335n -20 336n -19 365n -19 366n -18 395n -18 396n -17 425n -17 426n -16 455n -16 456n -15 485n -15
+ 486n -14 515n -14 516n -13 545n -13 546n -12 575n -12 576n -11 605n -11 606n -10 635n -10 )
Vpd    pdsource 0 0

.control
* no rejected carrier steps
option trtol = 50
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr)
tran 1n 635n 0 $&carrier_step
let colr = v(xdut.colr)
write transfer_high.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
