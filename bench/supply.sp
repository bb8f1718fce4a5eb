kohl-sink supply: AVDD current at code 63, high range, from a transient
.include ../spice/dac_core.spice
.include fixture.spice
.param vddl=1.2
.option method=gear reltol=1e-3 klu

* SUPPLIES AND LOAD
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
xled iout led_load
xref iref ref_sink

* SEQUENCE
* Reset until 100 ns, then code 63 high range is clocked in once.
vreset reset 0 pwl(0 1 100n 1 100.1n 0)
vcode code 0 pwl(0 0 200n 0 200.1n 63)
vrange range 0 pwl(0 0 200n 0 200.1n 1)
vclock clock 0 pwl(0 0 210n 0 210.1n 1 235n 1 235.1n 0)

xdut code range clock reset iout iref avdd dvdd gate gate driven_core

.tran 1n 3u 0 50n
.control
run
meas tran iavdd avg i(vavdd) from=2u to=3u
meas tran iled avg i(v.xled.vdiode) from=2u to=3u
let iavdd_ua = -1e6 * iavdd
let iout_ma = 1e3 * iled
print iavdd_ua
print iout_ma
.endc
.end
