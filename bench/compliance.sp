kohl-sink compliance: code 63 high range, IOUT swept from 1.0 V to 3.0 V
.include ../spice/dac_analog.spice
.include fixture.spice
* A 1 Tohm shunt on every node lets the operating point converge at code 0, where SUM
* floats and the booster rails; it moves the output by less than 1e-7 LSB.
.option rshunt=1e12 klu
.param vddl=1.2

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
xref iref ref_sink

vcode code 0 63
vrange range 0 1
vout iout 0 2.0
xdut code range iout iref avdd dvdd gate gate static_core

.control
dc vout 0.95 3.05 0.05
let sink = -i(vout)
meas dc sink_max max sink from=1.0 to=3.0
meas dc sink_min min sink from=1.0 to=3.0
meas dc sink_mid find sink at=2.0
let fs_change_pct = 100 * (sink_max - sink_min) / sink_mid
meas dc sum_low find v(xdut.sum) at=1.0
meas dc sum_high find v(xdut.sum) at=3.0
let sum_shift_mv = 1e3 * (sum_high - sum_low)
print fs_change_pct
print sum_shift_mv
.endc
.end
