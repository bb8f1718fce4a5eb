kohl-sink linearity: code ramp in both ranges, IOUT held at 2.0 V
.include ../spice/dac_analog.spice
.include fixture.spice
* A 1 Tohm shunt on every node lets the operating point converge at code 0, where SUM
* floats and the booster rails; it moves the output by less than 1e-7 LSB.
.option rshunt=1e12 klu
.param vddl=1.2 rangebit=0

* SUPPLIES AND LOAD
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
vout iout 0 2.0
xref iref ref_sink

* CODE RAMP
* The ramp runs down from code 63, whose operating point is well defined, one whole code
* a point; a unit's gates move over one code step, so each point starts from the last.
vcode code 0 0
vrange range 0 {rangebit}
xdut code range iout iref avdd dvdd gate gate static_core

.control
dc vcode 63 0 -1
let sink = -i(vout)
wrdata sweep_low.txt sink
alterparam rangebit=1
reset
dc vcode 63 0 -1
let sink = -i(vout)
wrdata sweep_high.txt sink
.endc
.end
