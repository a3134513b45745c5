* transfer_high: zero input, then -30 to -10 dBm in 1 dB steps
* -----------------------------------------------------------------------------
* transfer_high.sp
* Upper half of the transfer staircase
* -----------------------------------------------------------------------------

.include benches/fixture.spice

* staircase of 40 ns steps: two lead-in steps before -28 dBm
Vdbm   dbm 0 PWL(
+ 0n -200 5n -200 6n -30 45n -30 46n -29 85n -29 86n -28 125n -28 126n -27 165n -27 166n -26
+ 205n -26 206n -25 245n -25 246n -24 285n -24 286n -23 325n -23 326n -22 365n -22 366n -21 405n -21
+ 406n -20 445n -20 446n -19 485n -19 486n -18 525n -18 526n -17 565n -17 566n -16 605n -16 606n -15
+ 645n -15 646n -14 685n -14 686n -13 725n -13 726n -12 765n -12 766n -11 805n -11 806n -10 845n -10 )
Vpd    pdsource 0 0

.control
* 12 points a carrier cycle
let t_max = 1 / (12 * 61.5e9)
tran 1n 845n 0 $&t_max
let colr = v(xdut.colr)
write transfer_high.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
