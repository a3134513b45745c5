* transfer_low: zero input, then -47 to -28 dBm in 1 dB steps
* -----------------------------------------------------------------------------
* transfer_low.sp
* Lower half of the transfer staircase
* -----------------------------------------------------------------------------

.include benches/fixture.spice

* staircase of 40 ns steps: two lead-in steps, -30 dBm held 150 ns
Vdbm   dbm 0 PWL(
+ 0n -200 5n -200 6n -47 45n -47 46n -46 85n -46 86n -45 125n -45 126n -44 165n -44 166n -43
+ 205n -43 206n -42 245n -42 246n -41 285n -41 286n -40 325n -40 326n -39 365n -39 366n -38 405n -38
+ 406n -37 445n -37 446n -36 485n -36 486n -35 525n -35 526n -34 565n -34 566n -33 605n -33 606n -32
+ 645n -32 646n -31 685n -31 686n -30 835n -30 836n -29 875n -29 876n -28 915n -28 )
Vpd    pdsource 0 0

.control
* 12 points a carrier cycle
let t_max = 1 / (12 * 61.5e9)
tran 1n 915n 0 $&t_max
let colr = v(xdut.colr)
write transfer_low.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
