* transfer_low: zero input, then -47 to -28 dBm in 1 dB steps
* -----------------------------------------------------------------------------
* transfer_low.sp
* Lower half of the transfer staircase
* -----------------------------------------------------------------------------

.include benches/fixture.spice

* uniform staircase of 15 ns steps, each step read by its fitted tail; the
* two lead-in steps carry the larger error of the first step after zero input
Vdbm   dbm 0 PWL(
+ 0n -200 5n -200 6n -47 20n -47 21n -46 35n -46 36n -45 50n -45 51n -44 65n -44 66n -43 80n -43
+ 81n -42 95n -42 96n -41 110n -41 111n -40 125n -40 126n -39 140n -39 141n -38 155n -38 156n -37
+ 170n -37 171n -36 185n -36 186n -35 200n -35 201n -34 215n -34 216n -33 230n -33 231n -32 245n -32
+ 246n -31 260n -31 261n -30 275n -30 276n -29 290n -29 291n -28 305n -28 )
Vpd    pdsource 0 0

.control
* no rejected carrier steps
option trtol = 50
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr)
tran 1n 305n 0 $&carrier_step
let colr = v(xdut.colr)
write transfer_low.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
