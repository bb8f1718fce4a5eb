kohl-sink step: zero to full scale and back into the bench LED, both ranges
.include ../spice/dac_core.spice
.include fixture.spice
.param vddl=1.2 rangebit=0
.option method=gear reltol=1e-3 klu

* SUPPLIES AND LOAD
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
xled iout led_load
xref iref ref_sink

* SEQUENCE
* Reset, code 0 from 0.2 us, code 63 clocked in at 1 us (drivers switch on the falling
* edge at 1.035 us), code 0 again at 3 us (falling edge 3.035 us), end at 5 us.
vreset reset 0 pwl(0 1 100n 1 100.1n 0)
vcode code 0 pwl(0 0 1u 0 1.0001u 63 3u 63 3.0001u 0)
vrange range 0 {rangebit}
vclock clock 0 pwl(0 0 210n 0 210.1n 1 235n 1 235.1n 0 1.01u 0 1.0101u 1 1.035u 1 1.0351u 0
+ 3.01u 0 3.0101u 1 3.035u 1 3.0351u 0)

xdut code range clock reset iout iref avdd dvdd gate gate driven_core

* The step is held to 10 ns; with 50 ns the bench LED stopped the run with
* "timestep too small" after the step down.
.tran 0.5n 5u 0 10n
.control
run
let halflsb = 12.7e-6
let led = i(v.xled.vdiode)
meas tran final find led at=2.95u
let band = abs(led - final) - halflsb
meas tran last_out when band=0 cross=last from=1.035u to=2.95u
let settle_low_us = 1e6 * (last_out - 1.035e-6)
meas tran tail_dump find v(xdut.xcore.tail0) at=0.95u
meas tran tail_steer find v(xdut.xcore.tail0) at=2.95u
meas tran tail_min_up min v(xdut.xcore.tail0) from=1.03u to=1.2u
meas tran tail_min_down min v(xdut.xcore.tail0) from=3.03u to=3.2u
meas tran vcas_rest find v(xdut.xcore.xanalog.vcas) at=0.95u
meas tran vcas_top max v(xdut.xcore.xanalog.vcas) from=1.03u to=2.9u
meas tran vcas_bottom min v(xdut.xcore.xanalog.vcas) from=1.03u to=2.9u
meas tran vbn_rest find v(xdut.xcore.xanalog.vbn) at=0.95u
meas tran vbn_top max v(xdut.xcore.xanalog.vbn) from=1.03u to=2.9u
meas tran vbn_bottom min v(xdut.xcore.xanalog.vbn) from=1.03u to=2.9u
let tail_swing_low_v = abs(tail_steer - tail_dump)
let tail_min_low_v = min(tail_min_up, tail_min_down)
let vcas_kick_low_mv = 1e3 * max(vcas_top - vcas_rest, vcas_rest - vcas_bottom)
let vbn_kick_low_mv = 1e3 * max(vbn_top - vbn_rest, vbn_rest - vbn_bottom)
print settle_low_us
print tail_swing_low_v
print tail_min_low_v
print vcas_kick_low_mv
print vbn_kick_low_mv

alterparam rangebit=1
reset
run
let halflsb = 50.8e-6
let led = i(v.xled.vdiode)
meas tran final find led at=2.95u
let band = abs(led - final) - halflsb
meas tran last_out when band=0 cross=last from=1.035u to=2.95u
let settle_high_us = 1e6 * (last_out - 1.035e-6)
meas tran tail_dump find v(xdut.xcore.tail0) at=0.95u
meas tran tail_steer find v(xdut.xcore.tail0) at=2.95u
meas tran tail_min_up min v(xdut.xcore.tail0) from=1.03u to=1.2u
meas tran tail_min_down min v(xdut.xcore.tail0) from=3.03u to=3.2u
meas tran vcas_rest find v(xdut.xcore.xanalog.vcas) at=0.95u
meas tran vcas_top max v(xdut.xcore.xanalog.vcas) from=1.03u to=2.9u
meas tran vcas_bottom min v(xdut.xcore.xanalog.vcas) from=1.03u to=2.9u
meas tran vbn_rest find v(xdut.xcore.xanalog.vbn) at=0.95u
meas tran vbn_top max v(xdut.xcore.xanalog.vbn) from=1.03u to=2.9u
meas tran vbn_bottom min v(xdut.xcore.xanalog.vbn) from=1.03u to=2.9u
let tail_swing_high_v = abs(tail_steer - tail_dump)
let tail_min_high_v = min(tail_min_up, tail_min_down)
let vcas_kick_high_mv = 1e3 * max(vcas_top - vcas_rest, vcas_rest - vcas_bottom)
let vbn_kick_high_mv = 1e3 * max(vbn_top - vbn_rest, vbn_rest - vbn_bottom)
print settle_high_us
print tail_swing_high_v
print tail_min_high_v
print vcas_kick_high_mv
print vbn_kick_high_mv
.endc
.end
