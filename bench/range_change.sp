kohl-sink range change: code 63 low to code 16 high into the bench LED
.include ../spice/dac_core.spice
.include fixture.spice
.param vddl=1.2 max_step=10n
.option method=gear reltol=1e-3 klu
* At code 63 every dump switch and every SUM dummy is off, and at the cold corners the
* operating point then failed with every node nan. KLU keeps the pivot order of its last
* full factorisation, and pivrel=0.1 lets it pivot afresh (doc/notes/bench-range-change-deck.md).
* The LED carries femtoamperes at code 63 low before the change reaches it; abstol is
* 0.1 pA, as in the sequence decks.
.option pivrel=0.1 abstol=1e-13

* SUPPLIES AND LOAD
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
xled iout led_load
xref iref ref_sink

* SEQUENCE
* The run starts from the operating point at code 63 of the low range. Every master latch
* gets an initial condition on both of its nodes, as in the step testbench: every driver
* steers and the range register holds the low range. Code 16 and the high range are
* applied at 20 ns, CLK rises at 30 ns and the drivers switch on its falling edge at
* 55 ns. The new level is read at 2.015 us, 1.96 us after that edge, where the slow VCAS
* tail of a range change has run out to a few hundredths of an LSB.
* The code steps at one instant, because a ramp crosses the fixture's thermometer
* thresholds one at a time and each crossing costs picosecond steps.
vreset reset 0 0
vloading loading 0 pwl(0 0 20n 0 20.1n 1)
bcode code 0 v = 'v(loading) > 0.5 ? 16 : 63'
vrange range 0 pwl(0 0 20n 0 20.1n 1)
vclock clock 0 pwl(0 0 30n 0 30.1n 1 55n 1 55.1n 0)
.ic v(xdut.xcore.xbank.xrng.m)=0 v(xdut.xcore.xbank.xrng.mo)={vddl}
.ic v(xdut.xcore.xbank.xdrv0.m)={vddl} v(xdut.xcore.xbank.xdrv0.mo)=0
+ v(xdut.xcore.xbank.xdrv1.m)={vddl} v(xdut.xcore.xbank.xdrv1.mo)=0
+ v(xdut.xcore.xbank.xdrv2.m)={vddl} v(xdut.xcore.xbank.xdrv2.mo)=0
+ v(xdut.xcore.xbank.xdrv3.m)={vddl} v(xdut.xcore.xbank.xdrv3.mo)=0
+ v(xdut.xcore.xbank.xdrv4.m)={vddl} v(xdut.xcore.xbank.xdrv4.mo)=0
+ v(xdut.xcore.xbank.xdrv5.m)={vddl} v(xdut.xcore.xbank.xdrv5.mo)=0
+ v(xdut.xcore.xbank.xdrv6.m)={vddl} v(xdut.xcore.xbank.xdrv6.mo)=0
+ v(xdut.xcore.xbank.xdrv7.m)={vddl} v(xdut.xcore.xbank.xdrv7.mo)=0
+ v(xdut.xcore.xbank.xdrv8.m)={vddl} v(xdut.xcore.xbank.xdrv8.mo)=0
+ v(xdut.xcore.xbank.xdrv9.m)={vddl} v(xdut.xcore.xbank.xdrv9.mo)=0
+ v(xdut.xcore.xbank.xdrv10.m)={vddl} v(xdut.xcore.xbank.xdrv10.mo)=0
+ v(xdut.xcore.xbank.xdrv11.m)={vddl} v(xdut.xcore.xbank.xdrv11.mo)=0
+ v(xdut.xcore.xbank.xdrv12.m)={vddl} v(xdut.xcore.xbank.xdrv12.mo)=0
+ v(xdut.xcore.xbank.xdrv13.m)={vddl} v(xdut.xcore.xbank.xdrv13.mo)=0
+ v(xdut.xcore.xbank.xdrv14.m)={vddl} v(xdut.xcore.xbank.xdrv14.mo)=0
+ v(xdut.xcore.xbank.xdrv15.m)={vddl} v(xdut.xcore.xbank.xdrv15.mo)=0
+ v(xdut.xcore.xbank.xdrv16.m)={vddl} v(xdut.xcore.xbank.xdrv16.mo)=0
+ v(xdut.xcore.xbank.xdrv17.m)={vddl} v(xdut.xcore.xbank.xdrv17.mo)=0
+ v(xdut.xcore.xbank.xdrv18.m)={vddl} v(xdut.xcore.xbank.xdrv18.mo)=0
+ v(xdut.xcore.xbank.xdrv19.m)={vddl} v(xdut.xcore.xbank.xdrv19.mo)=0
+ v(xdut.xcore.xbank.xdrv20.m)={vddl} v(xdut.xcore.xbank.xdrv20.mo)=0
+ v(xdut.xcore.xbank.xdrv21.m)={vddl} v(xdut.xcore.xbank.xdrv21.mo)=0
+ v(xdut.xcore.xbank.xdrv22.m)={vddl} v(xdut.xcore.xbank.xdrv22.mo)=0
+ v(xdut.xcore.xbank.xdrv23.m)={vddl} v(xdut.xcore.xbank.xdrv23.mo)=0
+ v(xdut.xcore.xbank.xdrv24.m)={vddl} v(xdut.xcore.xbank.xdrv24.mo)=0
+ v(xdut.xcore.xbank.xdrv25.m)={vddl} v(xdut.xcore.xbank.xdrv25.mo)=0
+ v(xdut.xcore.xbank.xdrv26.m)={vddl} v(xdut.xcore.xbank.xdrv26.mo)=0
+ v(xdut.xcore.xbank.xdrv27.m)={vddl} v(xdut.xcore.xbank.xdrv27.mo)=0
+ v(xdut.xcore.xbank.xdrv28.m)={vddl} v(xdut.xcore.xbank.xdrv28.mo)=0
+ v(xdut.xcore.xbank.xdrv29.m)={vddl} v(xdut.xcore.xbank.xdrv29.mo)=0
+ v(xdut.xcore.xbank.xdrv30.m)={vddl} v(xdut.xcore.xbank.xdrv30.mo)=0
+ v(xdut.xcore.xbank.xdrv31.m)={vddl} v(xdut.xcore.xbank.xdrv31.mo)=0
+ v(xdut.xcore.xbank.xdrv32.m)={vddl} v(xdut.xcore.xbank.xdrv32.mo)=0
+ v(xdut.xcore.xbank.xdrv33.m)={vddl} v(xdut.xcore.xbank.xdrv33.mo)=0
+ v(xdut.xcore.xbank.xdrv34.m)={vddl} v(xdut.xcore.xbank.xdrv34.mo)=0
+ v(xdut.xcore.xbank.xdrv35.m)={vddl} v(xdut.xcore.xbank.xdrv35.mo)=0
+ v(xdut.xcore.xbank.xdrv36.m)={vddl} v(xdut.xcore.xbank.xdrv36.mo)=0
+ v(xdut.xcore.xbank.xdrv37.m)={vddl} v(xdut.xcore.xbank.xdrv37.mo)=0
+ v(xdut.xcore.xbank.xdrv38.m)={vddl} v(xdut.xcore.xbank.xdrv38.mo)=0
+ v(xdut.xcore.xbank.xdrv39.m)={vddl} v(xdut.xcore.xbank.xdrv39.mo)=0
+ v(xdut.xcore.xbank.xdrv40.m)={vddl} v(xdut.xcore.xbank.xdrv40.mo)=0
+ v(xdut.xcore.xbank.xdrv41.m)={vddl} v(xdut.xcore.xbank.xdrv41.mo)=0
+ v(xdut.xcore.xbank.xdrv42.m)={vddl} v(xdut.xcore.xbank.xdrv42.mo)=0
+ v(xdut.xcore.xbank.xdrv43.m)={vddl} v(xdut.xcore.xbank.xdrv43.mo)=0
+ v(xdut.xcore.xbank.xdrv44.m)={vddl} v(xdut.xcore.xbank.xdrv44.mo)=0
+ v(xdut.xcore.xbank.xdrv45.m)={vddl} v(xdut.xcore.xbank.xdrv45.mo)=0
+ v(xdut.xcore.xbank.xdrv46.m)={vddl} v(xdut.xcore.xbank.xdrv46.mo)=0
+ v(xdut.xcore.xbank.xdrv47.m)={vddl} v(xdut.xcore.xbank.xdrv47.mo)=0
+ v(xdut.xcore.xbank.xdrv48.m)={vddl} v(xdut.xcore.xbank.xdrv48.mo)=0
+ v(xdut.xcore.xbank.xdrv49.m)={vddl} v(xdut.xcore.xbank.xdrv49.mo)=0
+ v(xdut.xcore.xbank.xdrv50.m)={vddl} v(xdut.xcore.xbank.xdrv50.mo)=0
+ v(xdut.xcore.xbank.xdrv51.m)={vddl} v(xdut.xcore.xbank.xdrv51.mo)=0
+ v(xdut.xcore.xbank.xdrv52.m)={vddl} v(xdut.xcore.xbank.xdrv52.mo)=0
+ v(xdut.xcore.xbank.xdrv53.m)={vddl} v(xdut.xcore.xbank.xdrv53.mo)=0
+ v(xdut.xcore.xbank.xdrv54.m)={vddl} v(xdut.xcore.xbank.xdrv54.mo)=0
+ v(xdut.xcore.xbank.xdrv55.m)={vddl} v(xdut.xcore.xbank.xdrv55.mo)=0
+ v(xdut.xcore.xbank.xdrv56.m)={vddl} v(xdut.xcore.xbank.xdrv56.mo)=0
+ v(xdut.xcore.xbank.xdrv57.m)={vddl} v(xdut.xcore.xbank.xdrv57.mo)=0
+ v(xdut.xcore.xbank.xdrv58.m)={vddl} v(xdut.xcore.xbank.xdrv58.mo)=0
+ v(xdut.xcore.xbank.xdrv59.m)={vddl} v(xdut.xcore.xbank.xdrv59.mo)=0
+ v(xdut.xcore.xbank.xdrv60.m)={vddl} v(xdut.xcore.xbank.xdrv60.mo)=0
+ v(xdut.xcore.xbank.xdrv61.m)={vddl} v(xdut.xcore.xbank.xdrv61.mo)=0
+ v(xdut.xcore.xbank.xdrv62.m)={vddl} v(xdut.xcore.xbank.xdrv62.mo)=0

xdut code range clock reset iout iref avdd dvdd gate gate driven_core

* STEP CONTROL
* The peak, the dip and the settling fall within 200 ns of the edge and need the 0.25 ns
* reference step; the wait for the new level does not. This capacitor carries a sine of
* 2 ns period from 20 ns to 320 ns and 0 elsewhere, whose truncation error holds the step
* to about a quarter of a nanosecond there, and the 10 ns limit applies outside. The
* window starts and ends on zeros of the sine, and its source draws nothing from the
* circuit. window=0 with max_step=0.25n is the reference (doc/notes/bench-range-change-deck.md).
.param window=1 window_end=320n period=2n
bwindow stepwin 0 v = 'window * (time > 20n && time < window_end ? sin(2 * pi * time / period) : 0)'
cwindow stepwin 0 1p

.tran 0.5n 2.02u 0 {max_step}
.control
run
let lsb = 101.6e-6
let led = i(v.xled.vdiode)
meas tran before find led at=19n
meas tran range_final find led at=2.015u
meas tran range_peak max led from=20n to=2.015u
meas tran range_dip min led from=55n to=2.015u
let band = abs(led - range_final) - lsb / 2
meas tran range_last when band=0 cross=last from=55n to=2.015u
meas tran at_1us find led at=1.055u
let range_change_peak_ma = 1e3 * range_peak
let range_settle_us = 1e6 * (range_last - 55n)
let range_dip_ma = 1e3 * range_dip
let range_start_ma = 1e3 * before
let range_final_ma = 1e3 * range_final
let range_error_1us_lsb = (at_1us - range_final) / lsb
let time_points = length(time)
print range_change_peak_ma
print range_settle_us
print range_dip_ma
print range_start_ma
print range_final_ma
print range_error_1us_lsb
print time_points
.endc
.end
