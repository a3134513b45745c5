* transfer_low: zero input, then -47 to -28 dBm in 1 dB steps
* -----------------------------------------------------------------------------
* transfer_low.sp
* Lower half of the transfer staircase
* -----------------------------------------------------------------------------

.include benches/fixture.spice

* uniform staircase of 25 ns steps, each step read by its fitted tail; the
* two lead-in steps carry the larger error of the first step after zero input
Vdbm   dbm 0 PWL(
+ 0n -200 5n -200 6n -47 30n -47 31n -46 55n -46 56n -45 80n -45 81n -44 105n -44 106n -43 130n -43
+ 131n -42 155n -42 156n -41 180n -41 181n -40 205n -40 206n -39 230n -39 231n -38 255n -38 256n -37
+ 280n -37 281n -36 305n -36 306n -35 330n -35 331n -34 355n -34 356n -33 380n -33 381n -32 405n -32
+ 406n -31 430n -31 431n -30 455n -30 456n -29 480n -29 481n -28 505n -28 )
Vpd    pdsource 0 0

.control
* no rejected carrier steps
option trtol = 50
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr)
tran 1n 505n 0 $&carrier_step
let colr = v(xdut.colr)
write transfer_low.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
