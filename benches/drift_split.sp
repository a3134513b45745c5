* drift_split: zero-input output over temperature, core and op-amps apart
* -----------------------------------------------------------------------------
* drift_split.sp
* Core and op-amp shares of the zero-input drift
* -----------------------------------------------------------------------------

.include benches/fixture.spice

Vpd    pdsource 0 0
Vdbm   dbm 0 -200

* With the gain network at its nominal ratios OUT - VREF = 3 (COLD - COLR)
* + 3 (E1 - E2), where E1 and E2 are the voltages that A1 and A2 hold
* between their inputs. The first term is the core's share, the second the
* op-amps'.
.control
let zero  = vector(3)
let core  = vector(3)
let amp   = vector(3)
let e1    = vector(3)
let e2    = vector(3)
let drain1 = vector(3)
let drain2 = vector(3)

let index = 0
foreach temperature -20 27 85
    option temp = $temperature
    op
    let zero[index]   = v(out) - v(vref)
    let core[index]   = 3 * (v(xdut.cold) - v(xdut.colr))
    let e1[index]     = v(xdut.colr) - v(xdut.xamp.fb1)
    let e2[index]     = v(xdut.cold) - v(xdut.xamp.fb2)
    let amp[index]    = 3 * (e1[index] - e2[index])
    let drain1[index] = v(xdut.xamp.d11) - v(xdut.xamp.d12)
    let drain2[index] = v(xdut.xamp.d21) - v(xdut.xamp.d22)
    let index = index + 1
end

* spreads over the three temperatures at OUT
let zero_spread_mv = 1e3 * (vecmax(zero) - vecmin(zero))
let core_spread_mv = 1e3 * (vecmax(core) - vecmin(core))
let amp_spread_mv  = 1e3 * (vecmax(amp) - vecmin(amp))
let e1_spread_uv   = 1e6 * (vecmax(e1) - vecmin(e1))
let e2_spread_uv   = 1e6 * (vecmax(e2) - vecmin(e2))
echo "zero_spread_mv = $&zero_spread_mv"
echo "core_spread_mv = $&core_spread_mv"
echo "amp_spread_mv = $&amp_spread_mv"
echo "e1_spread_uv = $&e1_spread_uv"
echo "e2_spread_uv = $&e2_spread_uv"

* each temperature, for the record
let e1_uv     = e1 * 1e6
let e2_uv     = e2 * 1e6
let zero_mv   = zero * 1e3
let core_mv   = core * 1e3
let amp_mv    = amp * 1e3
let drain1_mv = drain1 * 1e3
let drain2_mv = drain2 * 1e3
print zero_mv core_mv amp_mv e1_uv e2_uv drain1_mv drain2_mv
.endc

.end
