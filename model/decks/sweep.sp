* sweep: whole detector, zero input, then -40 to -15 dBm in 2.5 dB steps
* -----------------------------------------------------------------------------
* sweep.sp
* Transistor staircase that the model is compared with
* -----------------------------------------------------------------------------

.include benches/fixture.spice

* 25 ns steps read by their fitted tails; -42.5 dBm is a lead-in step
Vdbm   dbm 0 PWL(
+ 0n -200 5n -200 6n -42.5 30n -42.5 31n -40 55n -40 56n -37.5 80n -37.5 81n -35 105n -35 106n -32.5
+ 130n -32.5 131n -30 155n -30 156n -27.5 180n -27.5 181n -25 205n -25 206n -22.5 230n -22.5
+ 231n -20 255n -20 256n -17.5 280n -17.5 281n -15 305n -15 )
Vpd    pdsource 0 0

.control
* no rejected carrier steps
option trtol = 50
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr)
tran 1n 305n 0 $&carrier_step
let colr = v(xdut.colr)
write sweep.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
