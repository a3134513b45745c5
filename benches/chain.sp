* chain: square-law current into COLD with no carrier, through both staircases
* -----------------------------------------------------------------------------
* chain.sp
* Staircase reading through the real amplifier
* -----------------------------------------------------------------------------

.include benches/fixture.spice

* 0.8 A/W at COLD is about the rectified current of the detector at typ
.param rf_on      = 0
.param chain_gain = 0.8
Bchain xdut.cold 0 I = chain_gain * (v(dbm) > -150 ? pow(10, (v(dbm) - 30) / 10) : 0)
Vpd    pdsource 0 0

* the staircases of transfer_low and transfer_high, then the same levels held
* 200 ns, where every step has settled
.param stair = 0
Vlow   low 0 PWL(
+ 0n -200 5n -200 6n -47 30n -47 31n -46 55n -46 56n -45 80n -45 81n -44 105n -44 106n -43 130n -43
+ 131n -42 155n -42 156n -41 180n -41 181n -40 205n -40 206n -39 230n -39 231n -38 255n -38 256n -37
+ 280n -37 281n -36 305n -36 306n -35 330n -35 331n -34 355n -34 356n -33 380n -33 381n -32 405n -32
+ 406n -31 430n -31 431n -30 455n -30 456n -29 480n -29 481n -28 505n -28 )
Vhigh  high 0 PWL(
+ 0n -200 5n -200 6n -30 35n -30 36n -29 65n -29 66n -28 95n -28 96n -27 125n -27 126n -26 155n -26
+ 156n -25 185n -25 186n -24 215n -24 216n -23 245n -23 246n -22 275n -22 276n -21 305n -21 306n -20
+ 335n -20 336n -19 365n -19 366n -18 395n -18 396n -17 425n -17 426n -16 455n -16 456n -15 485n -15
+ 486n -14 515n -14 516n -13 545n -13 546n -12 575n -12 576n -11 605n -11 606n -10 635n -10 )
Vslow  slow_low 0 PWL(
+ 0n -200 5n -200 6n -47 205n -47 206n -46 405n -46 406n -45 605n -45 606n -44 805n -44 806n -43
+ 1005n -43 1006n -42 1205n -42 1206n -41 1405n -41 1406n -40 1605n -40 1606n -39 1805n -39
+ 1806n -38 2005n -38 2006n -37 2205n -37 2206n -36 2405n -36 2406n -35 2605n -35 2606n -34
+ 2805n -34 2806n -33 3005n -33 3006n -32 3205n -32 3206n -31 3405n -31 3406n -30 3605n -30
+ 3606n -29 3805n -29 3806n -28 4005n -28 )
Vshigh slow_high 0 PWL(
+ 0n -200 5n -200 6n -30 205n -30 206n -29 405n -29 406n -28 605n -28 606n -27 805n -27 806n -26
+ 1005n -26 1006n -25 1205n -25 1206n -24 1405n -24 1406n -23 1605n -23 1606n -22 1805n -22
+ 1806n -21 2005n -21 2006n -20 2205n -20 2206n -19 2405n -19 2406n -18 2605n -18 2606n -17
+ 2805n -17 2806n -16 3005n -16 3006n -15 3205n -15 3206n -14 3405n -14 3406n -13 3605n -13
+ 3606n -12 3805n -12 3806n -11 4005n -11 4006n -10 4205n -10 )
Bdbm   dbm 0 V = stair < 0.5 ? v(low) : stair < 1.5 ? v(high) : stair < 2.5 ? v(slow_low) : v(slow_high)

.control
tran 0.1n 505n 0 0.1n
let colr = v(xdut.colr)
write chain_low.raw v(dbm) v(out) v(vdd) v(idd) colr

alterparam stair = 1
reset
tran 0.1n 635n 0 0.1n
let colr = v(xdut.colr)
write chain_high.raw v(dbm) v(out) v(vdd) v(idd) colr

alterparam stair = 2
reset
tran 0.1n 4005n 0 0.1n
let colr = v(xdut.colr)
write chain_low_settled.raw v(dbm) v(out) v(vdd) v(idd) colr

alterparam stair = 3
reset
tran 0.1n 4205n 0 0.1n
let colr = v(xdut.colr)
write chain_high_settled.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
