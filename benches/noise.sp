* noise: output noise at zero input, responsivity at -30 dBm
* -----------------------------------------------------------------------------
* noise.sp
* Output noise density and the responsivity it is referred by
* -----------------------------------------------------------------------------

.include benches/fixture.spice
.include benches/step_m30.spice

Vpd    pdsource 0 0

.control
* the reference source is the noise analysis's nominal input
noise v(out) Vref dec 20 1k 10meg
setplot noise1
write noise.raw frequency onoise_spectrum

* -30 dBm read by its fitted tail; no rejected carrier steps
option trtol = 50
save v(dbm) v(out) v(vdd) v(idd) v(xdut.colr)
tran 1n $&step_stop 0 $&carrier_step
let colr = v(xdut.colr)
write noise_tran.raw v(dbm) v(out) v(vdd) v(idd) colr
.endc

.end
