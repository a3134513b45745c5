* sweep: whole detector, zero input, then -40 to -15 dBm in 2.5 dB steps
* -----------------------------------------------------------------------------
* sweep.sp
* Transistor staircase that the model is compared with
* -----------------------------------------------------------------------------

.include benches/fixture.spice

* 15 ns steps read by their fitted tails; -42.5 dBm is a lead-in step
Vdbm   dbm 0 PWL(
+ 0n -200 5n -200 6n -42.5 20n -42.5 21n -40 35n -40 36n -37.5 50n -37.5 51n -35 65n -35 66n -32.5
+ 80n -32.5 81n -30 95n -30 96n -27.5 110n -27.5 111n -25 125n -25 126n -22.5 140n -22.5 141n -20
+ 155n -20 156n -17.5 170n -17.5 171n -15 185n -15 )
Vpd    pdsource 0 0

.control
* no rejected carrier steps
option trtol = 50
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr)
tran 1n 185n 0 $&carrier_step
let colr = v(xdut.colr)
write sweep.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
