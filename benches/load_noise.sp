* load_noise: output noise contributions at 1 MHz, zero input
* -----------------------------------------------------------------------------
* load_noise.sp
* Output noise at 1 MHz by device group
* -----------------------------------------------------------------------------

.include benches/fixture.spice

Vdbm   dbm 0 -200
Vpd    pdsource 0 0

.control
noise v(out) Vref lin 1 1meg 1meg 1
setplot noise1

* ---------------------------------------------------------------- groups
* Power sums of each device's whole contribution at OUT
* base feeds
let p_rb = 0
let p_rb = p_rb + onoise_n.xdut.xcore.xrbd.nr1^2
let p_rb = p_rb + onoise_n.xdut.xcore.xrbr.nr1^2
* detector and replica HBTs
let p_hbt = 0
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqd1.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd1.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd1.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqd2.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd2.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd2.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqd3.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd3.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd3.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqd4.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd4.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd4.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqd5.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd5.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd5.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqd6.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd6.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd6.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqd7.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd7.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd7.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqd8.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd8.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd8.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqd9.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd9.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd9.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqd10.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd10.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd10.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqd11.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd11.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd11.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqd12.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd12.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd12.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqd13.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd13.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd13.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqd14.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd14.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd14.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqd15.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd15.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd15.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqd16.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd16.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqd16.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqr1.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr1.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr1.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqr2.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr2.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr2.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqr3.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr3.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr3.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqr4.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr4.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr4.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqr5.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr5.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr5.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqr6.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr6.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr6.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqr7.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr7.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr7.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqr8.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr8.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr8.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqr9.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr9.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr9.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqr10.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr10.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr10.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqr11.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr11.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr11.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqr12.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr12.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr12.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqr13.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr13.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr13.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqr14.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr14.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr14.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqr15.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr15.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr15.rt^2
let p_hbt = p_hbt + onoise_q.xdut.xcore.xqr16.qnpn13g2^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr16.rsub^2
let p_hbt = p_hbt + onoise_r.xdut.xcore.xqr16.rt^2
* mirror HBTs
let p_mirror = 0
let p_mirror = p_mirror + onoise_q.xdut.xcore.xqm1.qnpn13g2^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm1.rsub^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm1.rt^2
let p_mirror = p_mirror + onoise_q.xdut.xcore.xqm2.qnpn13g2^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm2.rsub^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm2.rt^2
let p_mirror = p_mirror + onoise_q.xdut.xcore.xqm3.qnpn13g2^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm3.rsub^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm3.rt^2
let p_mirror = p_mirror + onoise_q.xdut.xcore.xqm4.qnpn13g2^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm4.rsub^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm4.rt^2
let p_mirror = p_mirror + onoise_q.xdut.xcore.xqm5.qnpn13g2^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm5.rsub^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm5.rt^2
let p_mirror = p_mirror + onoise_q.xdut.xcore.xqm6.qnpn13g2^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm6.rsub^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm6.rt^2
let p_mirror = p_mirror + onoise_q.xdut.xcore.xqm7.qnpn13g2^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm7.rsub^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm7.rt^2
let p_mirror = p_mirror + onoise_q.xdut.xcore.xqm8.qnpn13g2^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm8.rsub^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm8.rt^2
let p_mirror = p_mirror + onoise_q.xdut.xcore.xqm9.qnpn13g2^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm9.rsub^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm9.rt^2
let p_mirror = p_mirror + onoise_q.xdut.xcore.xqm10.qnpn13g2^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm10.rsub^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm10.rt^2
let p_mirror = p_mirror + onoise_q.xdut.xcore.xqm11.qnpn13g2^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm11.rsub^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm11.rt^2
let p_mirror = p_mirror + onoise_q.xdut.xcore.xqm12.qnpn13g2^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm12.rsub^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm12.rt^2
let p_mirror = p_mirror + onoise_q.xdut.xcore.xqm13.qnpn13g2^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm13.rsub^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm13.rt^2
let p_mirror = p_mirror + onoise_q.xdut.xcore.xqm14.qnpn13g2^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm14.rsub^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm14.rt^2
let p_mirror = p_mirror + onoise_q.xdut.xcore.xqm15.qnpn13g2^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm15.rsub^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm15.rt^2
let p_mirror = p_mirror + onoise_q.xdut.xcore.xqm16.qnpn13g2^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm16.rsub^2
let p_mirror = p_mirror + onoise_r.xdut.xcore.xqm16.rt^2
* load resistors
let p_rl = 0
let p_rl = p_rl + onoise_n.xdut.xcore.xrld.nr1^2
let p_rl = p_rl + onoise_n.xdut.xcore.xrlr.nr1^2
* load PMOS
let p_pmos = 0
let p_pmos = p_pmos + onoise_n.xdut.xcore.xmld.nsg13_lv_pmos^2
let p_pmos = p_pmos + onoise_n.xdut.xcore.xmlr.nsg13_lv_pmos^2
* terminations
let p_rt = 0
let p_rt = p_rt + onoise_n.xdut.xcore.xrtd.nr1^2
let p_rt = p_rt + onoise_n.xdut.xcore.xrtr.nr1^2
* op-amp PMOS loads
let p_amp_load = 0
let p_amp_load = p_amp_load + onoise_n.xdut.xamp.xs1.xmload1.nsg13_lv_pmos^2
let p_amp_load = p_amp_load + onoise_n.xdut.xamp.xs1.xmload2.nsg13_lv_pmos^2
let p_amp_load = p_amp_load + onoise_n.xdut.xamp.xs2.xmload1.nsg13_lv_pmos^2
let p_amp_load = p_amp_load + onoise_n.xdut.xamp.xs2.xmload2.nsg13_lv_pmos^2
* op-amp input pairs
let p_amp_pair = 0
let p_amp_pair = p_amp_pair + onoise_n.xdut.xamp.xp1.xm1.nsg13_lv_nmos^2
let p_amp_pair = p_amp_pair + onoise_n.xdut.xamp.xp1.xm2.nsg13_lv_nmos^2
let p_amp_pair = p_amp_pair + onoise_n.xdut.xamp.xp2.xm1.nsg13_lv_nmos^2
let p_amp_pair = p_amp_pair + onoise_n.xdut.xamp.xp2.xm2.nsg13_lv_nmos^2
* gain resistors
let p_gain = 0
let p_gain = p_gain + onoise_n.xdut.xamp.xgain.xr1a.nr1^2
let p_gain = p_gain + onoise_n.xdut.xamp.xgain.xr1b.nr1^2
let p_gain = p_gain + onoise_n.xdut.xamp.xgain.xr2.nr1^2
let p_gain = p_gain + onoise_n.xdut.xamp.xgain.xr3.nr1^2
let p_gain = p_gain + onoise_n.xdut.xamp.xgain.xr4a.nr1^2
let p_gain = p_gain + onoise_n.xdut.xamp.xgain.xr4b.nr1^2

* ---------------------------------------------------------------- table
let onoise_nv    = onoise_spectrum * 1e9
let p_rest       = onoise_spectrum^2 - p_rb - p_hbt - p_mirror - p_rl - p_pmos - p_rt - p_amp_load - p_amp_pair - p_gain
let rb_nv        = sqrt(p_rb) * 1e9
let rb_pct       = 100 * p_rb / onoise_spectrum^2
let hbt_pct      = 100 * p_hbt / onoise_spectrum^2
let mirror_pct   = 100 * p_mirror / onoise_spectrum^2
let rl_pct       = 100 * p_rl / onoise_spectrum^2
let pmos_pct     = 100 * p_pmos / onoise_spectrum^2
let rt_pct       = 100 * p_rt / onoise_spectrum^2
let amp_load_pct = 100 * p_amp_load / onoise_spectrum^2
let amp_pair_pct = 100 * p_amp_pair / onoise_spectrum^2
let gain_pct     = 100 * p_gain / onoise_spectrum^2
let rest_pct     = 100 * p_rest / onoise_spectrum^2

* One rppd's own share, which shows that the kit's resistor model is noisy here
let rbd_nv       = onoise_n.xdut.xcore.xrbd.nr1 * 1e9

print onoise_nv rb_nv rbd_nv rb_pct hbt_pct mirror_pct rl_pct pmos_pct rt_pct amp_load_pct amp_pair_pct gain_pct rest_pct
.endc

.end
