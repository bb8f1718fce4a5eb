kohl-sink full scale: code 63 in each range at 2.0 V output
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

vcode code 0 63
vrange range 0 {rangebit}
xdut code range iout iref avdd dvdd gate gate static_core

.control
op
let fs_low_ma = -1e3 * i(vout)
print fs_low_ma
set fs_low = "$&fs_low_ma"
alterparam rangebit=1
reset
op
let fs_high_ma = -1e3 * i(vout)
print fs_high_ma
* Each analysis opens a plot of its own, so the low range is carried in a variable.
let range_ratio = fs_high_ma / $fs_low
let fs_error_low_pct = 100 * ($fs_low / 1.6002 - 1)
let fs_error_high_pct = 100 * (fs_high_ma / 6.4008 - 1)
print range_ratio
print fs_error_low_pct
print fs_error_high_pct
.endc
.end
