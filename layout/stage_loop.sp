* stage_loop: open-loop gain and unity-gain frequency of both op-amp stages
* -----------------------------------------------------------------------------
* stage_loop.sp
* Each stage driven by an ideal pair into 2 pF
* -----------------------------------------------------------------------------

.param v_tail  = {vdd - 0.82}
.param v_out   = {vdd / 2}
.param n_ut    = 35m
.param i_ref   = 10u
.param c_load  = 2p

Vsup   vdd 0 DC {vdd}

* NBIAS from one bias unit's diode, as the bias cell sets it
Iref   vdd nbias DC {i_ref}
XMNB   nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* Ideal pair: the tail node is held where the drawn pair holds it, and the
* tail current is split between D1 and D2 as a pair in weak inversion
* splits it. The loop is closed at DC alone, so OUT rests at v_out.
.subckt ideal_pair inp inn d1 d2 tail
Vt     tail 0 DC {v_tail}
B1     d1 0 I = -i(Vt) / 2 * (1 + tanh((v(inp) - v(inn)) / (2 * n_ut)))
B2     d2 0 I = -i(Vt) / 2 * (1 - tanh((v(inp) - v(inn)) / (2 * n_ut)))
.ends ideal_pair

VinA   inpa 0 DC {v_out} AC 1
XPA    inpa inna d1a d2a tla ideal_pair
XDUTA  d1a d2a tla outa nbias vdd vdd 0 stage_a1
Rfa    outa inna 1G
Cfa    inna 0 1
CLa    outa 0 {c_load}

VinB   inpb 0 DC {v_out} AC 1
XPB    inpb innb d1b d2b tlb ideal_pair
XDUTB  d1b d2b tlb outb nbias vdd vdd 0 stage_a2
Rfb    outb innb 1G
Cfb    innb 0 1
CLb    outb 0 {c_load}

.control
op
let a1_tail_ua = -i(v.xpa.vt) * 1e6
let a2_tail_ua = -i(v.xpb.vt) * 1e6
echo "a1_tail_ua = $&a1_tail_ua"
echo "a2_tail_ua = $&a2_tail_ua"
ac dec 40 1 1g
let gain_a = db(v(outa) / (v(inpa) - v(inna)))
let gain_b = db(v(outb) / (v(inpb) - v(innb)))
meas ac a1_gain_db find gain_a at=1
meas ac a2_gain_db find gain_b at=1
meas ac a1_ugf when gain_a=0
meas ac a2_ugf when gain_b=0
let a1_ugf_mhz = a1_ugf / 1e6
let a2_ugf_mhz = a2_ugf / 1e6
echo "a1_ugf_mhz = $&a1_ugf_mhz"
echo "a2_ugf_mhz = $&a2_ugf_mhz"
.endc

.end
