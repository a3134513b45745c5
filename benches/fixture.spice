* -----------------------------------------------------------------------------
* fixture.spice
* Sources and load around the whole detector
* -----------------------------------------------------------------------------

.include netlist/inamp.spice
.include netlist/labsqd.spice
.include benches/rf_port.spice

.param r_ref     = 100
.param r_pd      = 1k
.param c_load    = 2p
.param vref      = 0.89
.param supply_on = 1
.param ramp_time = 1u

* supply, sensed by its own current; it ramps from zero where supply_on is 0
Vsup   vdd 0 DC {vdd} PWL(0 {vdd * supply_on} {ramp_time} {vdd})
Bidd   idd 0 V = -i(Vsup)

* reference and power-down through their source impedances
Vref   refsource 0 DC {vref} AC 1
Rref   refsource vref {r_ref}
Rpd    pdsource pd {r_pd}

* next stage's sampling input
Cload  out 0 {c_load}

XDUT   rfin vref pd out vdd 0 labsqd
