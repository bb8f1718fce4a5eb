kohl-sink start-up: code 63 high range after each power-up order
.include ../spice/dac_core.spice
.include fixture.spice
.param vddl=1.2
.option method=gear reltol=1e-4

* POWER-UP TIMES
* Reference run: supplies and reference up within the first microsecond. The other runs
* are AVDD first, DVDD first and a late reference, with 10 us ramps, the late one starting
* at 20 us. Reset is released and code 63 high range clocked in once DVDD is valid.
.param avdd_on=1n dvdd_on=1n ref_on=1n ramp=1u release=12u load=13u

* SUPPLIES AND LOAD
vavdd avdd 0 pwl(0 0 {avdd_on} 0 {avdd_on + ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {dvdd_on} 0 {dvdd_on + ramp} {vddl})
xled iout led_load
vrefon refon 0 pwl(0 0 {ref_on} 0 {ref_on + ramp} 1)
* The sink tapers off below 0.2 V, as a transistor sink does.
bsink iref 0 i = '10u * v(refon) * min(max(v(iref) / 0.2, 0), 1)'
rshunt iref 0 100meg

* SEQUENCE
vreset reset 0 pwl(0 1 {release} 1 {release + 0.1n} 0)
vcode code 0 pwl(0 0 {load - 10n} 0 {load - 9.9n} 63)
vrange range 0 pwl(0 0 {load - 10n} 0 {load - 9.9n} 1)
vclock clock 0 pwl(0 0 {load} 0 {load + 0.1n} 1 {load + 25n} 1 {load + 25.1n} 0)

xdut code range clock reset iout iref avdd dvdd gate gate driven_core

.control
* alterparam takes one parameter a line.
tran 10n 80u 0 200n
meas tran settled find i(v.xled.vdiode) at=80u
set settled = "$&settled"

alterparam avdd_on=1n
alterparam dvdd_on=20u
alterparam ref_on=1n
alterparam ramp=10u
alterparam release=32u
alterparam load=33u
reset
tran 10n 80u 0 200n
meas tran avdd_first find i(v.xled.vdiode) at=80u
meas tran unpowered max i(v.xled.vdiode) from=10u to=20u
set avdd_first = "$&avdd_first"
set unpowered = "$&unpowered"

alterparam avdd_on=20u
alterparam dvdd_on=1n
alterparam ref_on=1n
alterparam ramp=10u
alterparam release=12u
alterparam load=13u
reset
tran 10n 80u 0 200n
meas tran dvdd_first find i(v.xled.vdiode) at=80u
set dvdd_first = "$&dvdd_first"

alterparam avdd_on=1n
alterparam dvdd_on=1n
alterparam ref_on=20u
alterparam ramp=10u
alterparam release=12u
alterparam load=13u
reset
tran 10n 80u 0 200n
meas tran late_reference find i(v.xled.vdiode) at=80u

* Runs keep their figures in variables, because each run opens a plot of its own.
let lsb = 6.4008e-3 / 63
let error_lsb = max(abs(($avdd_first) - ($settled)), max(abs(($dvdd_first) - ($settled)), abs(late_reference - ($settled)))) / lsb
let reference_error_pct = 100 * ($settled / 6.4008e-3 - 1)
let led_unpowered_ua = 1e6 * ($unpowered)
print error_lsb
print reference_error_pct
print led_unpowered_ua
.endc
.end
