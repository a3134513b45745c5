* reference_chain: square-law current into COLD with no carrier, through the bench staircases
* -----------------------------------------------------------------------------
* reference_chain.sp
* Staircase tail and reading at every corner, with no carrier
* -----------------------------------------------------------------------------

.include benches/fixture.spice

* 0.8 A/W at COLD is about the rectified current of the detector at typ
.param rf_on      = 0
.param chain_gain = 0.8
Bchain xdut.cold 0 I = chain_gain * (v(dbm) > -150 ? pow(10, (v(dbm) - 30) / 10) : 0)
Vpd    pdsource 0 0

* the staircases of transfer_low and transfer_high, then the same levels held
* 100 ns, where every step has settled
.param stair = 0
Vlow   low 0 PWL(
+ 0n -200 5n -200 6n -47 25n -47 26n -46 45n -46 46n -45 65n -45 66n -44 85n -44 86n -43 105n -43
+ 106n -42 125n -42 126n -41 145n -41 146n -40 165n -40 166n -39 185n -39 186n -38 205n -38 206n -37
+ 225n -37 226n -36 245n -36 246n -35 265n -35 266n -34 285n -34 286n -33 305n -33 306n -32 325n -32
+ 326n -31 345n -31 346n -30 365n -30 366n -29 385n -29 386n -28 405n -28 )
Vhigh  high 0 PWL(
+ 0n -200 5n -200 6n -30 20n -30 21n -29 35n -29 36n -28 50n -28 51n -27 65n -27 66n -26 80n -26
+ 81n -25 95n -25 96n -24 110n -24 111n -23 125n -23 126n -22 140n -22 141n -21 155n -21 156n -20
+ 170n -20 171n -19 185n -19 186n -18 200n -18 201n -17 215n -17 216n -16 230n -16 231n -15 245n -15
+ 246n -14 260n -14 261n -13 275n -13 276n -12 290n -12 291n -11 335n -11 336n -10 380n -10 )
Vslow  slow_low 0 PWL(
+ 0n -200 5n -200 6n -47 105n -47 106n -46 205n -46 206n -45 305n -45 306n -44 405n -44 406n -43
+ 505n -43 506n -42 605n -42 606n -41 705n -41 706n -40 805n -40 806n -39 905n -39 906n -38
+ 1005n -38 1006n -37 1105n -37 1106n -36 1205n -36 1206n -35 1305n -35 1306n -34 1405n -34
+ 1406n -33 1505n -33 1506n -32 1605n -32 1606n -31 1705n -31 1706n -30 1805n -30 1806n -29
+ 1905n -29 1906n -28 2005n -28 )
Vshigh slow_high 0 PWL(
+ 0n -200 5n -200 6n -30 105n -30 106n -29 205n -29 206n -28 305n -28 306n -27 405n -27 406n -26
+ 505n -26 506n -25 605n -25 606n -24 705n -24 706n -23 805n -23 806n -22 905n -22 906n -21
+ 1005n -21 1006n -20 1105n -20 1106n -19 1205n -19 1206n -18 1305n -18 1306n -17 1405n -17
+ 1406n -16 1505n -16 1506n -15 1605n -15 1606n -14 1705n -14 1706n -13 1805n -13 1806n -12
+ 1905n -12 1906n -11 2005n -11 2006n -10 2105n -10 )
Bdbm   dbm 0 V = stair < 0.5 ? v(low) : stair < 1.5 ? v(high) : stair < 2.5 ? v(slow_low) : v(slow_high)

.control
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr)
tran 0.1n 405n 0 0.1n
let colr = v(xdut.colr)
write chain_low.raw v(dbm) v(out) v(vdd) v(idd) colr

alterparam stair = 1
reset
tran 0.1n 380n 0 0.1n
let colr = v(xdut.colr)
write chain_high.raw v(dbm) v(out) v(vdd) v(idd) colr

* settled levels need no fine steps
alterparam stair = 2
reset
tran 0.5n 2005n 0 0.5n
let colr = v(xdut.colr)
write chain_low_settled.raw v(dbm) v(out) v(vdd) v(idd) colr

alterparam stair = 3
reset
tran 0.5n 2105n 0 0.5n
let colr = v(xdut.colr)
write chain_high_settled.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
