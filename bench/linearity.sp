kohl-sink linearity: quasi-static code ramp in both ranges, IOUT held at 2.0 V
.include ../spice/dac_core.spice
.include fixture.spice
.param vddl=1.2 rangebit=0

* SUPPLIES AND LOAD
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
vout iout 0 2.0
xref iref ref_sink

* CODE LOADING
* Each code k takes four sweep points: data at k-0.75, clock high at k-0.5, clock low at
* k-0.25, settled at k. The first point holds reset, so every register starts cleared.
vstep step 0 0
bcode code 0 v = 'max(floor(v(step) + 0.751), 0)'
bclock clock 0 v = '(v(step) - floor(v(step)) > 0.4 && v(step) - floor(v(step)) < 0.6) ? 1 : 0'
breset reset 0 v = 'v(step) < -0.9 ? 1 : 0'
vrange range 0 {rangebit}

xdut code range clock reset iout iref avdd dvdd gate gate driven_core

.control
dc vstep -1 63 0.25
let sink = -i(vout)
wrdata sweep_low.txt sink
alterparam rangebit=1
reset
dc vstep -1 63 0.25
let sink = -i(vout)
wrdata sweep_high.txt sink
.endc
.end
