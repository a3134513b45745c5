* bias_alone: IREF and NBIAS of the bias alone after a supply ramp
* -----------------------------------------------------------------------------
* bias_alone.sp
* Bias alone into a held IREF after a supply ramp
* -----------------------------------------------------------------------------

.param v_iref = 0.85
.param t_ramp = 1u

* supply ramp, power-down low; IREF held near the core mirror's base level
Vsup   vdd 0 DC 0 PWL(0 0 {t_ramp} {vdd})
Vpd    pd 0 DC 0
Viref  iref 0 DC {v_iref}

XDUT   pd pdb iref nbias vdd 0 bias

.control
tran 5n 20u
meas tran i_iref  avg i(Viref) from=18u to=20u
meas tran v_nbias avg v(nbias) from=18u to=20u
meas tran i_supply avg i(Vsup) from=18u to=20u
let bias_iref_ua = i_iref * 1e6
let bias_nbias_v = v_nbias
let bias_supply_ua = -i_supply * 1e6
echo "bias_iref_ua = $&bias_iref_ua"
echo "bias_nbias_v = $&bias_nbias_v"
echo "bias_supply_ua = $&bias_supply_ua"
.endc

.end
