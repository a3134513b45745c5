* transfer_high: zero input, then -30 to -10 dBm in 1 dB steps
* -----------------------------------------------------------------------------
* transfer_high.sp
* Upper half of the transfer staircase
* -----------------------------------------------------------------------------

.include benches/fixture.spice

* staircase of 15 ns steps, each step read by its fitted tail; the two
* lead-in steps carry the larger error of the first step after zero input
* -11 and -10 dBm are held 45 ns: OUT nears its lower rail there and leaves
* the linear tail that the fit assumes
Vdbm   dbm 0 PWL(
+ 0n -200 5n -200 6n -30 20n -30 21n -29 35n -29 36n -28 50n -28 51n -27 65n -27 66n -26 80n -26
+ 81n -25 95n -25 96n -24 110n -24 111n -23 125n -23 126n -22 140n -22 141n -21 155n -21 156n -20
+ 170n -20 171n -19 185n -19 186n -18 200n -18 201n -17 215n -17 216n -16 230n -16 231n -15 245n -15
+ 246n -14 260n -14 261n -13 275n -13 276n -12 290n -12 291n -11 335n -11 336n -10 380n -10 )
Vpd    pdsource 0 0

.control
* no rejected carrier steps
option trtol = 50
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr)
tran 1n 380n 0 $&carrier_step
let colr = v(xdut.colr)
write transfer_high.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
