* load_zero: zero-input output at -20, 27 and 85 C, no carrier
* -----------------------------------------------------------------------------
* load_zero.sp
* Zero-input output over temperature without a carrier
* -----------------------------------------------------------------------------

.include benches/fixture.spice

Vdbm   dbm 0 -200
Vpd    pdsource 0 0

.control
* ---------------------------------------------------------------- temperatures
option temp = -20
tran 1n 20n
meas tran out_cold_v avg v(out) from=15n to=20n
let replica_drop = v(vdd) - v(xdut.colr)
meas tran drop_cold_v avg replica_drop from=15n to=20n
set cold = "$&out_cold_v"
set drop_cold = "$&drop_cold_v"

option temp = 27
tran 1n 20n
meas tran out_room_v avg v(out) from=15n to=20n
let replica_drop = v(vdd) - v(xdut.colr)
meas tran drop_room_v avg replica_drop from=15n to=20n
set room = "$&out_room_v"
set drop_room = "$&drop_room_v"

option temp = 85
tran 1n 20n
meas tran out_hot_v  avg v(out) from=15n to=20n
let replica_drop = v(vdd) - v(xdut.colr)
meas tran drop_hot_v avg replica_drop from=15n to=20n
set hot = "$&out_hot_v"
set drop_hot = "$&drop_hot_v"

* ---------------------------------------------------------------- spread
* Divided by the hot end's responsivity from the drift bench, this estimates drift_uw
compose levels values $cold $room $hot
let spread_mv = (vecmax(levels) - vecmin(levels)) * 1e3

* A dead core leaves OUT at VREF and reads as no drift, so it prints no figure
compose drops values $drop_cold $drop_room $drop_hot
if vecmin(drops) < 0.11
  echo "load_zero: the replica drop is below half its nominal, no figure"
else
  print spread_mv
end
.endc

.end
