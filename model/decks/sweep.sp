* sweep: whole detector, zero input, then -40 to -15 dBm in 2.5 dB steps
* -----------------------------------------------------------------------------
* sweep.sp
* Transistor staircase that the model is compared with
* -----------------------------------------------------------------------------

.include benches/fixture.spice

* 20 ns steps read by their fitted tails; -42.5 dBm is a lead-in step
Vdbm   dbm 0 PWL(
+ 0n -200 5n -200 6n -42.5 25n -42.5 26n -40 45n -40 46n -37.5 65n -37.5 66n -35 85n -35 86n -32.5
+ 105n -32.5 106n -30 125n -30 126n -27.5 145n -27.5 146n -25 165n -25 166n -22.5 185n -22.5
+ 186n -20 205n -20 206n -17.5 225n -17.5 226n -15 245n -15 )
Vpd    pdsource 0 0

.control
* no rejected carrier steps
option trtol = 50
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr)
tran 1n 245n 0 $&carrier_step
let colr = v(xdut.colr)
write sweep.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
