kohl-sink static core: every code in both ranges into the bench LED, drivers as sources
.include $ROOT/spice/dac_analog.spice
.include $ROOT/bench/fixture.spice
* The same shunt as the linearity deck, for the operating point at code 0.
.option rshunt=1e12 klu
.param vddl=1.2 rangebit=0

* SUPPLIES AND LOAD
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
xled iout led_load
xref iref ref_sink

* CODE RAMP
vcode code 0 0
vrange range 0 {rangebit}
xdut code range iout iref avdd dvdd gate gate static_core

.control
dc vcode 63 0 -1
let led = i(v.xled.vdiode)
wrdata static_low.txt led
alterparam rangebit=1
reset
dc vcode 63 0 -1
let led = i(v.xled.vdiode)
wrdata static_high.txt led
.endc
.end
