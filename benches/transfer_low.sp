* transfer_low: zero input, then -47 to -28 dBm in 1 dB steps
* -----------------------------------------------------------------------------
* transfer_low.sp
* Lower half of the transfer staircase
* -----------------------------------------------------------------------------

.include benches/fixture.spice

* uniform staircase of 20 ns steps, each step read by its fitted tail; the
* two lead-in steps carry the larger error of the first step after zero input
Vdbm   dbm 0 PWL(
+ 0n -200 5n -200 6n -47 25n -47 26n -46 45n -46 46n -45 65n -45 66n -44 85n -44 86n -43 105n -43
+ 106n -42 125n -42 126n -41 145n -41 146n -40 165n -40 166n -39 185n -39 186n -38 205n -38 206n -37
+ 225n -37 226n -36 245n -36 246n -35 265n -35 266n -34 285n -34 286n -33 305n -33 306n -32 325n -32
+ 326n -31 345n -31 346n -30 365n -30 366n -29 385n -29 386n -28 405n -28 )
Vpd    pdsource 0 0

.control
* no rejected carrier steps
option trtol = 50
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr)
tran 1n 405n 0 $&carrier_step
let colr = v(xdut.colr)
write transfer_low.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
