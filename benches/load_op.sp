* load_op: load conductance and hold pole at zero input
* -----------------------------------------------------------------------------
* load_op.sp
* Load PMOS conductance ratio and detector hold pole
* -----------------------------------------------------------------------------

.include benches/fixture.spice

Vdbm   dbm 0 -200
Vpd    pdsource 0 0

* Test current into the detector collector; it carries no DC
Itest  0 xdut.cold DC 0 AC 1u

.control
op

* ---------------------------------------------------------------- load conductance
* g is the PMOS conductance over 1/RL, taken as the PMOS share of the RL current
* times the drop over nVT, with nVT from the PMOS's own gm/Id
let i_pmos     = @n.xdut.xcore.xmld.nsg13_lv_pmos[ids]
let gm_pmos    = @n.xdut.xcore.xmld.nsg13_lv_pmos[gm]
let i_rl       = abs(@n.xdut.xcore.xrld.nr1[ibody])
let drop_v     = v(vdd) - v(xdut.cold)
let nvt_mv     = i_pmos / gm_pmos * 1e3
let g_load     = i_pmos / i_rl * drop_v / (nvt_mv * 1e-3)
let i_pmos_na  = i_pmos * 1e9
let i_rl_ua    = i_rl * 1e6
let cold_v     = v(xdut.cold)
let colr_v     = v(xdut.colr)
* A dead bias reads as a tiny g, so no figure is printed below half the nominal current
if i_rl < 25e-6
  echo "load_op: the detector current is below half its nominal, no figure"
else
  print g_load i_pmos_na i_rl_ua nvt_mv drop_v cold_v colr_v
end

* ---------------------------------------------------------------- hold pole
* The reference's AC drive is switched off, so only the test current moves COLD
alter Vref acmag = 0
ac dec 40 100k 1g
let z_cold = mag(v(xdut.cold))
let z_norm = z_cold / z_cold[0]
meas ac hold_pole_hz when z_norm=0.7071
let hold_pole_mhz = hold_pole_hz * 1e-6
let r_cold_kohm   = z_cold[0] * 1e3
print hold_pole_mhz r_cold_kohm
.endc

.end
