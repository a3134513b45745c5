* core_alone: collector responsivity of the core alone at -30 dBm
* -----------------------------------------------------------------------------
* core_alone.sp
* Core alone at -30 dBm from a 50 Ohm source
* -----------------------------------------------------------------------------

.param pi_value = 3.14159265358979
.param f_lo     = 61.5e9
.param points   = 10
.param f_source = {f_lo * (points / pi_value) * atan(pi_value / points)}
.param r_source = 50
.param p_dbm    = -30
.param v_open   = {sqrt(8 * r_source * pow(10, (p_dbm - 30) / 10))}
.param t_on     = 2n
.param i_ref    = 50u

* supply; the mirror current has its own source, so i(Vsup) is the load current
Vsup   vdd 0 DC {vdd}
Vbias  vbias 0 DC {vdd}
Iref   vbias iref DC {i_ref}

* carrier at the pre-warped frequency, which trapezoidal steps of 1/(10 f) land on f
Vrf    rfsource 0 DC 0 SIN(0 {v_open} {f_source} {t_on})
Rrf    rfsource rfin {r_source}

* one op-amp input gate on each collector, about 0.12 pF as pair_gate reads it
XGATED cold 0 cap_cmim w=9u l=9u
XGATER colr 0 cap_cmim w=9u l=9u

XDUT   rfin iref cold colr vdd 0 core

.options method=trap trtol=50

.control
let t_step = 1 / (10 * 61.5e9)
tran $&t_step 100n 0 $&t_step
let difference = v(cold) - v(colr)
meas tran zero   avg difference from=0.5n to=1.5n
meas tran level  avg difference from=90n  to=100n
meas tran late   avg difference from=80n  to=90n
meas tran i_load avg i(Vsup)       from=0.5n to=1.5n
let core_resp_v_per_w = (zero - level) / 1e-6
let core_load_ua = -i_load * 1e6
echo "core_resp_v_per_w = $&core_resp_v_per_w"
let core_settle_uv = (late - level) * 1e6
echo "core_load_ua = $&core_load_ua"
echo "core_settle_uv = $&core_settle_uv"
.endc

.end
