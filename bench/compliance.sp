kohl-sink compliance: code 63 high range, IOUT swept from 1.0 V to 3.0 V
.include ../spice/dac_core.spice
.include fixture.spice
.param vddl=1.2

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
xref iref ref_sink

* CODE LOADING, THEN THE OUTPUT SWEEP
* Code 63 high range is loaded at -0.75 to -0.25 with IOUT at 2.0 V, then IOUT moves
* from 1.0 V at 0 to 3.0 V at 1.
vstep step 0 0
bcode code 0 v = 'v(step) > -0.8 ? 63 : 0'
vrange range 0 1
bclock clock 0 v = '(v(step) > -0.6 && v(step) < -0.4) ? 1 : 0'
breset reset 0 v = 'v(step) < -0.9 ? 1 : 0'
bout iout 0 v = 'v(step) < -0.01 ? 2.0 : 1.0 + 2.0 * v(step)'

xdut code range clock reset iout iref avdd dvdd gate gate driven_core

.control
dc vstep -1 1 0.05
let sink = -i(bout)
meas dc sink_max max sink from=0 to=1
meas dc sink_min min sink from=0 to=1
meas dc sink_mid find sink at=0.5
let fs_change_pct = 100 * (sink_max - sink_min) / sink_mid
meas dc sum_low find v(xdut.xcore.sum) at=0
meas dc sum_high find v(xdut.xcore.sum) at=1
let sum_shift_mv = 1e3 * (sum_high - sum_low)
print fs_change_pct
print sum_shift_mv
.endc
.end
