* noise: output noise at zero input, responsivity at -30 dBm
* -----------------------------------------------------------------------------
* noise.sp
* Output noise density and the responsivity it is referred by
* -----------------------------------------------------------------------------

.include benches/fixture.spice

Vdbm   dbm 0 PWL(0n -200 5n -200 6n -30 85n -30)
Vpd    pdsource 0 0

.control
* the reference source is the noise analysis's nominal input
noise v(out) Vref dec 20 1k 10meg
setplot noise1
write noise.raw frequency onoise_spectrum

* 12 points a carrier cycle
let t_max = 1 / (12 * 61.5e9)
tran 1n 85n 0 $&t_max
let colr = v(xdut.colr)
write noise_tran.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
