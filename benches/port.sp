* port: input match and junction drive at 61.5 GHz
* -----------------------------------------------------------------------------
* port.sp
* Return loss and base drive of the RF port
* -----------------------------------------------------------------------------

.include benches/fixture.spice

Vdbm   dbm 0 -200
Vpd    pdsource 0 0

* Norton drive: with the fixture's source resistor this is 1 V open circuit
Iac    0 rfin DC 0 AC {1 / r_source}

.control
* operating point, so that a dead bias or detector gives no figure
op
let idd  = -i(vsup)
let drop = v(vdd) - v(xdut.colr)
write port_op.raw idd drop

ac lin 1 61.5e9 61.5e9
let port = v(rfin)
let base = v(xdut.xcore.based)
write port.raw port base
.endc

.end
