* load: detector load, amplifier gain and output noise at zero input
* -----------------------------------------------------------------------------
* load.sp
* Collector load, amplifier and noise about the quiescent point
* -----------------------------------------------------------------------------

.include benches/fixture.spice

Vdbm   dbm 0 -200
Vpd    pdsource 0 0

* extra detector current, as the rectified current adds it
Iinj   xdut.cold 0 DC 0 AC 1

* lone detector unit at the array's current per unit
Vbe    unit_base      0 0.75
Vce    unit_collector 0 0.9
XQU    unit_collector unit_base 0 0 npn13G2

.control
* load and amplifier over the rectified current of -40 to -10 dBm
dc Iinj 0 100u 1u
let cold = v(xdut.cold)
let colr = v(xdut.colr)
write load_dc.raw cold colr v(out) v(vref) v(vdd) v(idd)

* hold pole and amplifier bandwidth, with the reference quiet
alter @Vref[acmag] = 0
ac dec 40 100k 10g
let cold = v(xdut.cold)
write load_ac.raw cold v(out)

* the reference source is the noise analysis's nominal input
alter @Vref[acmag] = 1
noise v(out) Vref dec 20 1k 100meg
setplot noise1
write load_noise.raw frequency onoise_spectrum

* junction ideality about 3 uA a unit
dc Vbe 0.50 0.90 0.002
write junction.raw i(Vce)
.endc

.end
