kohl-sink full scale: code 63 in each range at 2.0 V output
.include ../spice/dac_core.spice
.include fixture.spice
.param vddl=1.2

* SUPPLIES AND LOAD
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
vout iout 0 2.0
xref iref ref_sink

* CODE LOADING
* Code 63 low range is loaded at -0.75 to -0.25 and settled at 0, then the high range
* is loaded at 0.25 to 0.75 and settled at 1.
vstep step 0 0
bcode code 0 v = 'v(step) > -0.8 ? 63 : 0'
brange range 0 v = 'v(step) > 0.1 ? 1 : 0'
bclock clock 0 v = '(v(step) - floor(v(step)) > 0.4 && v(step) - floor(v(step)) < 0.6) ? 1 : 0'
breset reset 0 v = 'v(step) < -0.9 ? 1 : 0'

xdut code range clock reset iout iref avdd dvdd gate gate driven_core

.control
dc vstep -1 1 0.25
meas dc sink_low find i(vout) at=0
meas dc sink_high find i(vout) at=1
let fs_low_ma = -1e3 * sink_low
let fs_high_ma = -1e3 * sink_high
let range_ratio = sink_high / sink_low
let fs_error_low_pct = 100 * (fs_low_ma / 1.6002 - 1)
let fs_error_high_pct = 100 * (fs_high_ma / 6.4008 - 1)
print fs_low_ma
print fs_high_ma
print range_ratio
print fs_error_low_pct
print fs_error_high_pct
.endc
.end
