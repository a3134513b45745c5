* -----------------------------------------------------------------------------
* step_m30.spice
* One -30 dBm step from zero input
* -----------------------------------------------------------------------------

* The function, noise and drift benches read this one window by its fitted
* tail. A deck runs it with tran 1n $&step_stop 0 $&carrier_step.
.param     step_hold = 34n
.csparam   step_stop = {6n + step_hold}
Vdbm   dbm 0 PWL(0n -200 5n -200 6n -30 {6n + step_hold} -30)
