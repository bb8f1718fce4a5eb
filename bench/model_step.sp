kohl-sink model parameters: whole-circuit step and range change into the bench LED
.include $ROOT/spice/dac_core.spice
.include $ROOT/bench/fixture.spice
.param vddl=1.2
.option method=gear reltol=1e-3 klu

* SUPPLIES AND LOAD
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
xled iout led_load
xref iref ref_sink

* SEQUENCE
* The run starts in reset, which sets every register without an initial condition and
* gives an operating point in half the time that one with the registers' initial
* conditions takes. Reset is released at 10 ns and code 63 low is clocked in at 30 ns;
* the drivers switch on the falling edge at 55 ns. The range changes to high at code 63
* on the clock at 405 ns (falling edge 430 ns). After a range change at full scale the
* current comes back over microseconds, to within 0.07 LSB 2 us after the edge at every
* CI corner (make range-recovery), so the high range is read 3.5 us after it.
vreset reset 0 pwl(0 1 10n 1 10.1n 0)
vcode code 0 pwl(0 0 20n 0 20.1n 63)
vrange range 0 pwl(0 0 395n 0 395.1n 1)
vclock clock 0 pwl(0 0 30n 0 30.1n 1 55n 1 55.1n 0 405n 0 405.1n 1 430n 1 430.1n 0)

xdut code range clock reset iout iref avdd dvdd gate gate driven_core

* RUN
* The time constant is the charge that the LED misses after the falling edge, over its
* settled current: a first-order step with that constant delivers the same charge, which
* is what the LED's light in a pulse follows. The model takes the low range's. The step
* control holds the step where the LED current moves, so the limit is 20 ns; at tt every
* figure of the deck was the same to 0.01 % with 5 ns.
.control
tran 0.5n 4.0u 0 20n
let led = i(v.xled.vdiode)
meas tran fs_low_led avg led from=0.3u to=0.4u
meas tran fs_high_led avg led from=3.9u to=4.0u
let deficit = fs_low_led - led
meas tran missed integ deficit from=55n to=0.4u
let tau = missed / fs_low_led
meas tran iout_low_led avg v(iout) from=0.3u to=0.4u
meas tran iout_high_led avg v(iout) from=3.9u to=4.0u
echo "$&tau" > tau.txt
echo "$&fs_low_led" > fs_low_led.txt
echo "$&fs_high_led" > fs_high_led.txt
print tau
.endc
.end
