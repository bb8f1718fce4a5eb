kohl-sink start-up: code 63 high range after each power-up order
.include ../spice/dac_core.spice
.include fixture.spice
.param vddl=1.2
* 10 fF on every node stands for the wiring that the schematics lack. Without it, the
* power-up runs stopped with "timestep too small" at ss_cold, sf_cold and ff_cold while
* the supplies ramp; with it they finish there and at tt, and the late-reference run
* still stops at ss_hot (doc/notes/bench-led-junction.md).
.option cshunt=10f method=gear reltol=1e-3 klu
* KLU keeps the pivot order of its last full factorisation and re-pivots only on an exactly
* zero pivot. At ff_cold the AVDD-first run then stopped 1.534 us in (AVDD at 1.10 V, the
* booster and the power guard moving) with the solution nan at every retry. pivrel=0.1
* mends that, but the late-reference run at ss_cold then stopped 2.147 us in with the LED
* junction nan; the junction carries picoamperes while the sink is off, below the default
* abstol of 1 pA, and 0.1 pA lets both finish (doc/notes/bench-led-junction.md).
.option pivrel=0.1 abstol=1e-13

* POWER-UP TIMES
* Reference run: supplies and reference present from the start (the *_from parameters
* at 1), reset released at 0.5 us and code 63 high range clocked in at 1 us. The other
* runs start each supply or the reference from 0: AVDD first, DVDD first and a late
* reference, with 5 us ramps, the late one starting at 10 us, so the last is up at 15 us
* and the output is read 50 us later. Reset is released and the code clocked in once
* DVDD is valid.
.param avdd_from=1 dvdd_from=1 ref_from=1
.param avdd_on=1n dvdd_on=1n ref_on=1n ramp=1u release=0.5u load=1u

* SUPPLIES AND LOAD
vavdd avdd 0 pwl(0 {vdd * avdd_from} {avdd_on} {vdd * avdd_from} {avdd_on + ramp} {vdd})
vdvdd dvdd 0 pwl(0 {vddl * dvdd_from} {dvdd_on} {vddl * dvdd_from} {dvdd_on + ramp} {vddl})
xled iout led_load
vrefon refon 0 pwl(0 {ref_from} {ref_on} {ref_from} {ref_on + ramp} 1)
* The sink tapers off below 0.2 V, as a transistor sink does.
bsink iref 0 i = '10u * v(refon) * min(max(v(iref) / 0.2, 0), 1)'
rshunt iref 0 100meg

* SEQUENCE
vreset reset 0 pwl(0 1 {release} 1 {release + 0.1n} 0)
vcode code 0 pwl(0 0 {load - 10n} 0 {load - 9.9n} 63)
vrange range 0 pwl(0 0 {load - 10n} 0 {load - 9.9n} 1)
vclock clock 0 pwl(0 0 {load} 0 {load + 0.1n} 1 {load + 25n} 1 {load + 25.1n} 0)

xdut code range clock reset iout iref avdd dvdd gate gate driven_core

* RUNS
* The step is held to 10 ns in the reference run, as in the step bench, and to 20 ns in
* the power-up runs. With 50 ns the power-up runs stopped with "timestep too small"
* during the supply ramps at four of the five corners, and the reference run at ff_cold
* just after the code load.
.control
* alterparam takes one parameter a line.
tran 5n 6u 0 10n
meas tran settled find i(v.xled.vdiode) at=6u
set settled = "$&settled"

alterparam avdd_from=0
alterparam dvdd_from=0
alterparam ref_from=0
alterparam dvdd_on=10u
alterparam ramp=5u
alterparam release=16u
alterparam load=17u
reset
tran 10n 65u 0 20n
meas tran avdd_first find i(v.xled.vdiode) at=65u
meas tran unpowered max i(v.xled.vdiode) from=5u to=10u
set avdd_first = "$&avdd_first"
set unpowered = "$&unpowered"

alterparam avdd_on=10u
alterparam dvdd_on=1n
alterparam release=6u
alterparam load=7u
reset
tran 10n 65u 0 20n
meas tran dvdd_first find i(v.xled.vdiode) at=65u
set dvdd_first = "$&dvdd_first"

alterparam avdd_on=1n
alterparam ref_on=10u
reset
tran 10n 65u 0 20n
meas tran late_reference find i(v.xled.vdiode) at=65u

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
