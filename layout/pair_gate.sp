* pair_gate: input capacitance of the op-amp input pair at 1 MHz
* -----------------------------------------------------------------------------
* pair_gate.sp
* Gate capacitance of the input pair at its bias
* -----------------------------------------------------------------------------

.param v_common = {vdd - 0.22}
.param v_drain  = {vdd - 0.4}
.param i_tail   = 60u

* inputs at the quiescent collector level, drains at the load's diode level
Vinp   inp common DC 0 AC 1
Vcm    common 0 DC {v_common}
Vinn   inn 0 DC {v_common}
Vd1    d1 0 DC {v_drain}
Vd2    d2 0 DC {v_drain}
Itail  tail 0 DC {i_tail}

XDUT   inp inn d1 d2 tail 0 pair

.control
op
let pair_tail_v = v(tail)
echo "pair_tail_v = $&pair_tail_v"
ac lin 1 1meg 1meg
let pair_cin_ff = imag(-i(Vinp)) / (2 * 3.14159265358979 * 1e6) * 1e15
echo "pair_cin_ff = $&pair_cin_ff"
.endc

.end
