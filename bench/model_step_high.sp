kohl-sink model parameters: whole-circuit step of the high range into the bench LED
.include $ROOT/spice/dac_core.spice
.include $ROOT/bench/fixture.spice
.param vddl=1.2
.option method=gear reltol=1e-3 klu

* SUPPLIES AND LOAD
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
xled iout led_load
xref iref ref_sink

* STEP CONTROL
* As in the step testbench: the capacitor's truncation error holds the step where the
* LED current changes fast, and its source draws nothing from the circuit.
bstep stepctl 0 v = pwr(1k * i(v.xled.vdiode), 7)
cstep stepctl 0 1u

* SEQUENCE
* Reset clears the range latch to the low range, so this run starts from the operating
* point at code 0 in the high range with every register set by an initial condition, as
* in the step testbench. Code 63 is clocked in at 30 ns (falling edge 55 ns). A range
* change in the low-range run would not do, because after it the full scale recovers
* over microseconds (doc/notes/bias-vcas-range-recovery.md).
vreset reset 0 0
vcode code 0 pwl(0 0 20n 0 20.1n 63)
vrange range 0 1
vclock clock 0 pwl(0 0 30n 0 30.1n 1 55n 1 55.1n 0)
.ic v(xdut.xcore.xbank.xrng.m)={vddl} v(xdut.xcore.xbank.xrng.mo)=0
.ic v(xdut.xcore.xbank.xdrv0.m)=0 v(xdut.xcore.xbank.xdrv0.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv1.m)=0 v(xdut.xcore.xbank.xdrv1.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv2.m)=0 v(xdut.xcore.xbank.xdrv2.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv3.m)=0 v(xdut.xcore.xbank.xdrv3.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv4.m)=0 v(xdut.xcore.xbank.xdrv4.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv5.m)=0 v(xdut.xcore.xbank.xdrv5.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv6.m)=0 v(xdut.xcore.xbank.xdrv6.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv7.m)=0 v(xdut.xcore.xbank.xdrv7.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv8.m)=0 v(xdut.xcore.xbank.xdrv8.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv9.m)=0 v(xdut.xcore.xbank.xdrv9.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv10.m)=0 v(xdut.xcore.xbank.xdrv10.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv11.m)=0 v(xdut.xcore.xbank.xdrv11.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv12.m)=0 v(xdut.xcore.xbank.xdrv12.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv13.m)=0 v(xdut.xcore.xbank.xdrv13.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv14.m)=0 v(xdut.xcore.xbank.xdrv14.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv15.m)=0 v(xdut.xcore.xbank.xdrv15.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv16.m)=0 v(xdut.xcore.xbank.xdrv16.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv17.m)=0 v(xdut.xcore.xbank.xdrv17.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv18.m)=0 v(xdut.xcore.xbank.xdrv18.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv19.m)=0 v(xdut.xcore.xbank.xdrv19.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv20.m)=0 v(xdut.xcore.xbank.xdrv20.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv21.m)=0 v(xdut.xcore.xbank.xdrv21.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv22.m)=0 v(xdut.xcore.xbank.xdrv22.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv23.m)=0 v(xdut.xcore.xbank.xdrv23.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv24.m)=0 v(xdut.xcore.xbank.xdrv24.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv25.m)=0 v(xdut.xcore.xbank.xdrv25.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv26.m)=0 v(xdut.xcore.xbank.xdrv26.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv27.m)=0 v(xdut.xcore.xbank.xdrv27.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv28.m)=0 v(xdut.xcore.xbank.xdrv28.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv29.m)=0 v(xdut.xcore.xbank.xdrv29.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv30.m)=0 v(xdut.xcore.xbank.xdrv30.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv31.m)=0 v(xdut.xcore.xbank.xdrv31.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv32.m)=0 v(xdut.xcore.xbank.xdrv32.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv33.m)=0 v(xdut.xcore.xbank.xdrv33.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv34.m)=0 v(xdut.xcore.xbank.xdrv34.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv35.m)=0 v(xdut.xcore.xbank.xdrv35.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv36.m)=0 v(xdut.xcore.xbank.xdrv36.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv37.m)=0 v(xdut.xcore.xbank.xdrv37.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv38.m)=0 v(xdut.xcore.xbank.xdrv38.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv39.m)=0 v(xdut.xcore.xbank.xdrv39.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv40.m)=0 v(xdut.xcore.xbank.xdrv40.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv41.m)=0 v(xdut.xcore.xbank.xdrv41.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv42.m)=0 v(xdut.xcore.xbank.xdrv42.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv43.m)=0 v(xdut.xcore.xbank.xdrv43.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv44.m)=0 v(xdut.xcore.xbank.xdrv44.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv45.m)=0 v(xdut.xcore.xbank.xdrv45.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv46.m)=0 v(xdut.xcore.xbank.xdrv46.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv47.m)=0 v(xdut.xcore.xbank.xdrv47.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv48.m)=0 v(xdut.xcore.xbank.xdrv48.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv49.m)=0 v(xdut.xcore.xbank.xdrv49.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv50.m)=0 v(xdut.xcore.xbank.xdrv50.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv51.m)=0 v(xdut.xcore.xbank.xdrv51.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv52.m)=0 v(xdut.xcore.xbank.xdrv52.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv53.m)=0 v(xdut.xcore.xbank.xdrv53.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv54.m)=0 v(xdut.xcore.xbank.xdrv54.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv55.m)=0 v(xdut.xcore.xbank.xdrv55.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv56.m)=0 v(xdut.xcore.xbank.xdrv56.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv57.m)=0 v(xdut.xcore.xbank.xdrv57.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv58.m)=0 v(xdut.xcore.xbank.xdrv58.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv59.m)=0 v(xdut.xcore.xbank.xdrv59.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv60.m)=0 v(xdut.xcore.xbank.xdrv60.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv61.m)=0 v(xdut.xcore.xbank.xdrv61.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv62.m)=0 v(xdut.xcore.xbank.xdrv62.mo)={vddl}

xdut code range clock reset iout iref avdd dvdd gate gate driven_core

* RUN
* The step settles to 0.5 LSB within 0.13 us at every corner of the step testbench, so
* the level is read from 0.2 to 0.3 us.
.control
tran 0.5n 0.3u 0 5n
let led = i(v.xled.vdiode)
meas tran fs_high_led avg led from=0.2u to=0.3u
meas tran iout_high_led avg v(iout) from=0.2u to=0.3u
echo "$&fs_high_led" > fs_high_led.txt
print fs_high_led
.endc
.end
