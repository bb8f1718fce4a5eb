kohl-sink range recovery: code 63 low to code 63 high into the bench LED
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
* From reset, code 63 low is clocked in at 30 ns (falling edge 55 ns) and the range
* changes to high at code 63 on the clock at 405 ns (falling edge 430 ns). The level at
* 5 us stands for the settled high range.
vreset reset 0 pwl(0 1 10n 1 10.1n 0)
vcode code 0 pwl(0 0 20n 0 20.1n 63)
vrange range 0 pwl(0 0 395n 0 395.1n 1)
vclock clock 0 pwl(0 0 30n 0 30.1n 1 55n 1 55.1n 0 405n 0 405.1n 1 430n 1 430.1n 0)

xdut code range clock reset iout iref avdd dvdd gate gate driven_core

* RUN
.control
tran 0.5n 5u 0 5n
let lsb = 101.6e-6
let led = i(v.xled.vdiode)
meas tran final find led at=5u
meas tran at_1us find led at=1.43u
meas tran at_2us find led at=2.43u
meas tran lowest min led from=0.5u to=5u
let band = abs(led - final) - lsb / 2
meas tran last_out when band=0 cross=last from=430n to=5u
let recovery_settle_us = 1e6 * (last_out - 430n)
let recovery_error_1us_lsb = (at_1us - final) / lsb
let recovery_error_2us_lsb = (at_2us - final) / lsb
let recovery_lowest_lsb = (lowest - final) / lsb
let recovery_final_ma = 1e3 * final
print recovery_settle_us recovery_error_1us_lsb recovery_error_2us_lsb recovery_lowest_lsb recovery_final_ma
.endc
.end
