kohl-sink supply: AVDD current less the dump current at codes 0 and 63, high range, from a transient
.include ../spice/dac_core.spice
.include fixture.spice
.param vddl=1.2
.option method=gear reltol=1e-3 klu pivrel=0.1

* SUPPLIES AND LOAD
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
xled iout led_load
xref iref ref_sink

* SEQUENCE
* Reset until 100 ns, then code 0 of the high range, then code 63. The units draw from
* AVDD only through the dump line (vdump in the core), and the LED current comes from its
* own supply, so AVDD less the dump current is what the bias, the booster and the
* drivers draw.
vreset reset 0 pwl(0 1 100n 1 100.1n 0)
vcode code 0 pwl(0 0 3u 0 3.0001u 63)
vrange range 0 pwl(0 0 200n 0 200.1n 1)
vclock clock 0 pwl(0 0 210n 0 210.1n 1 235n 1 235.1n 0 3.01u 0 3.0101u 1 3.035u 1 3.0351u 0)

xdut code range clock reset iout iref avdd dvdd gate gate driven_core_metered

* The LED turns on from dark at the code-63 load. With a 50 ns limit the run stopped
* there with "timestep too small" at sf_cold and at fs, 3.6 V, -20 C.
.tran 1n 5u 0 10n
.control
save vavdd#branch v.xdut.vdump#branch v.xled.vdiode#branch
run

* CODE 0
meas tran iavdd0 avg i(vavdd) from=2u to=3u
meas tran idump0 avg i(v.xdut.vdump) from=2u to=3u
meas tran iled0 avg i(v.xled.vdiode) from=2u to=3u

* CODE 63
meas tran iavdd63 avg i(vavdd) from=4u to=5u
meas tran idump63 avg i(v.xdut.vdump) from=4u to=5u
meas tran iled63 avg i(v.xled.vdiode) from=4u to=5u

let iavdd_code0_ua = -1e6 * iavdd0 - 1e6 * idump0
let iavdd_code63_ua = -1e6 * iavdd63 - 1e6 * idump63
let iavdd_ua = max(iavdd_code0_ua, iavdd_code63_ua)
let idump_code0_ma = 1e3 * idump0
let idump_code63_ma = 1e3 * idump63
let iout_code0_ma = 1e3 * iled0
let iout_ma = 1e3 * iled63
print iavdd_code0_ua
print iavdd_code63_ua
print iavdd_ua
print idump_code0_ma
print idump_code63_ma
print iout_code0_ma
print iout_ma
.endc
.end
