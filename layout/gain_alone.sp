* gain_alone: ratios and lead zeros of the gain network alone
* -----------------------------------------------------------------------------
* gain_alone.sp
* Ratios and lead zeros of the gain network alone
* -----------------------------------------------------------------------------

.param v_low  = 0.9
.param v_high = 1.0

* the feedback node of one op-amp a step above the nodes either side of it
Vref   vref 0 DC {v_low}
Vfb1   fb1  0 DC {v_high} AC 1
Vvo1   vo1  0 DC {v_low}
Vfb2   fb2  0 DC {v_low}  AC 0
Vout   out  0 DC {v_low}

XDUT   vref fb1 vo1 fb2 out 0 gain

.control
* R2/R1 from the currents into VREF and VO1 with FB1 high
op
let r2_over_r1 = i(Vref) / i(Vvo1)
echo "gain_r2_over_r1 = $&r2_over_r1"
set r2_over_r1 = "$&r2_over_r1"
ac lin 1 1meg 1meg
let zero2_mhz = real(i(Vvo1)) / imag(i(Vvo1))
echo "gain_zero2_mhz = $&zero2_mhz"

* R4/R3 from the currents into VO1 and OUT with FB2 high; the gain of three
* is 1 + R4/R3, and R2/R1 = R3/R4 cancels the common mode
alter Vfb1 dc = 0.9
alter Vfb1 ac = 0
alter Vfb2 dc = 1.0
alter Vfb2 ac = 1
op
let r4_over_r3 = i(Vvo1) / i(Vout)
echo "gain_r4_over_r3 = $&r4_over_r3"
let gain_error_pct = (r4_over_r3 - 2) / 3 * 100
let match_error_pct = ($r2_over_r1 * r4_over_r3 - 1) * 100
echo "gain_error_pct = $&gain_error_pct"
echo "gain_match_pct = $&match_error_pct"
ac lin 1 1meg 1meg
let zero4_mhz = real(i(Vout)) / imag(i(Vout))
echo "gain_zero4_mhz = $&zero4_mhz"
.endc

.end
