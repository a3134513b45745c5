* -----------------------------------------------------------------------------
* fixture.spice
* Sources and load around the whole detector
* -----------------------------------------------------------------------------

.include netlist/opamp.spice
.include netlist/inamp.spice
.include netlist/labsqd.spice

.param f_lo      = 61.5e9
.param r_source  = 50
.param r_ref     = 100
.param r_pd      = 1k
.param c_load    = 2p
.param vref      = 0.89
.param supply_on = 1
.param ramp_time = 1u
.param rf_on     = 1
.param carrier_points = 10

* supply, sensed by its own current; it ramps from zero where supply_on is 0
Vsup   vdd 0 DC {vdd} PWL(0 {vdd * supply_on} {ramp_time} {vdd})
Bidd   idd 0 V = -i(Vsup)

* RF tone: open-circuit amplitude for the available power in v(dbm)
* The tone is driven at f_lo*(N/pi)*atan(pi/N), which trapezoidal steps of
* 1/(N*f_lo) warp back onto f_lo. Every carrier run holds its step at carrier_step.
.csparam carrier_step = {1 / (carrier_points * f_lo)}
Brf    rfsource 0 V = rf_on * sqrt(8 * r_source * pow(10, (v(dbm) - 30) / 10))
+                     * sin(2 * f_lo * carrier_points * atan(pi / carrier_points) * time)
Rrf    rfsource rfin {r_source}

* reference and power-down through their source impedances
Vref   refsource 0 DC {vref} AC 1
Rref   refsource vref {r_ref}
Rpd    pdsource pd {r_pd}

* next stage's sampling input
Cload  out 0 {c_load}

XDUT   rfin vref pd out vdd 0 labsqd
