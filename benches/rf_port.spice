* -----------------------------------------------------------------------------
* rf_port.spice
* Pre-warped 61.5 GHz tone behind the 50 Ohm port
* -----------------------------------------------------------------------------

.param f_lo            = 61.5e9
.param r_source        = 50
.param rf_on           = 1
.param carrier_points  = 8
.param carrier_prewarp = 1

* RF tone: open-circuit amplitude for the available power in v(dbm)
* The tone is driven at f_lo*(N/pi)*atan(pi/N), which trapezoidal steps of
* 1/(N*f_lo) warp back onto f_lo. Every carrier run holds its step at
* carrier_step. The reference decks set carrier_prewarp to 0 for a plain tone.
.param carrier_turn = {carrier_prewarp ? carrier_points / 3.141592653589793 * atan(3.141592653589793 / carrier_points) : 1}
.csparam carrier_step = {1 / (carrier_points * f_lo)}
Brf    rfsource 0 V = rf_on * sqrt(8 * r_source * pow(10, (v(dbm) - 30) / 10))
+                     * sin(2 * pi * f_lo * carrier_turn * time)
Rrf    rfsource rfin {r_source}
