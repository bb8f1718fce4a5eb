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
* and the output is read 50 us later. DVDD counts as valid once it has reached its level:
* reset is released 1 us after that and the code clocked in 1 us later. The LED current
* before DVDD is valid (unpowered) is read from the start of each power-up run to its
* reset release. The reading starts at 10 ns, with every supply still under 10 mV,
* because the first time step after the operating point puts up to 55 nA through vdiode
* for some picoseconds (the 10 fF shunt on the LED's inner node taking up the operating
* point's residual).
.param avdd_from=1 dvdd_from=1 ref_from=1
.param avdd_on=1n dvdd_on=1n ref_on=1n ramp=1u release=0.5u load=1u

* SUPPLIES AND LOAD
vavdd avdd 0 pwl(0 {vdd * avdd_from} {avdd_on} {vdd * avdd_from} {avdd_on + ramp} {vdd})
vdvdd dvdd 0 pwl(0 {vddl * dvdd_from} {dvdd_on} {vddl * dvdd_from} {dvdd_on + ramp} {vddl})
* The LED's own step control is off, because every row reads a settled level or a dark LED.
xled iout led_load control=0
vrefon refon 0 pwl(0 {ref_from} {ref_on} {ref_from} {ref_on + ramp} 1)
* The sink tapers off below 0.2 V, as a transistor sink does.
bsink iref 0 i = '10u * v(refon) * min(max(v(iref) / 0.2, 0), 1)'
rshunt iref 0 100meg

* SEQUENCE
* Each thermometer line of the fixture compares the code with a threshold of its own. A code
* ramp crosses them one at a time, and ngspice resolved every crossing with steps of a
* picosecond or less, about 370 time points a load. The code therefore steps from 0 to 63
* at one instant, 9.95 ns before the clock edge.
vreset reset 0 pwl(0 1 {release} 1 {release + 0.1n} 0)
vloading loading 0 pwl(0 0 {load - 10n} 0 {load - 9.9n} 1)
bcode code 0 v = '63 * (v(loading) > 0.5 ? 1 : 0)'
vrange range 0 pwl(0 0 {load - 10n} 0 {load - 9.9n} 1)
vclock clock 0 pwl(0 0 {load} 0 {load + 0.1n} 1 {load + 25n} 1 {load + 25.1n} 0)

xdut code range clock reset iout iref avdd dvdd gate gate driven_core

* STEP CONTROL
* The power-up runs stopped with "timestep too small" when the step could grow past about
* 20 ns while the supplies or the reference ramp and as the LED turns on after them
* (doc/notes/bench-led-junction.md), but the wait before the output is read needs no such
* step. This capacitor carries a sine with a period of 83 ns from 0 to 6 us and from 10 us
* to 20 us, and 0 elsewhere. Its truncation error holds the step to 7 to 12 ns in both
* windows, and the power-up runs' 500 ns limit applies outside them. With a period of
* 167 ns, the AVDD-first run stopped at 1.65 us (fs, 3.6 V, -20 C) and 1.95 us (ss_cold)
* in the first window, and the DVDD-first run at 11.40 us (ff_cold) in the second, once
* unit 0 dumped through the output stage's replica (doc/notes/bench-startup-crossings.md).
* Each window starts and ends on a zero of the sine, and the source draws nothing from the
* circuit. The reference run keeps the window at 0.
bstep stepctl 0 v = 'window * (time < first_end || (time > second_from && time < quiet_from) ? sin(2 * pi * time / period) : 0)'
cstep stepctl 0 1p
.param window=0 first_end=6u second_from=10u quiet_from=20u period={1u / 12}

* RUNS
* The step is held to 10 ns in the reference run, as in the step bench. With a plain
* limit of 50 ns the power-up runs stopped with "timestep too small" during the supply
* ramps at four of the five corners, and the reference run at ff_cold just after the code
* load.
.control
* alterparam takes one parameter a line.
tran 5n 6u 0 10n
meas tran settled find i(v.xled.vdiode) at=6u
set settled = "$&settled"

alterparam window=1
alterparam avdd_from=0
alterparam dvdd_from=0
alterparam ref_from=0
alterparam dvdd_on=10u
alterparam ramp=5u
alterparam release=16u
alterparam load=17u
reset
tran 10n 65u 0 500n
meas tran avdd_first find i(v.xled.vdiode) at=65u
meas tran unpowered max i(v.xled.vdiode) from=10n to=16u
set avdd_first = "$&avdd_first"
set unpowered_avdd_first = "$&unpowered"

alterparam avdd_on=10u
alterparam dvdd_on=1n
alterparam release=6u
alterparam load=7u
reset
tran 10n 65u 0 500n
meas tran dvdd_first find i(v.xled.vdiode) at=65u
meas tran unpowered max i(v.xled.vdiode) from=10n to=6u
set dvdd_first = "$&dvdd_first"
set unpowered_dvdd_first = "$&unpowered"

alterparam avdd_on=1n
alterparam ref_on=10u
reset
tran 10n 65u 0 500n
meas tran late_reference find i(v.xled.vdiode) at=65u
meas tran unpowered max i(v.xled.vdiode) from=10n to=6u

* Runs keep their figures in variables, because each run opens a plot of its own.
let lsb = 6.4008e-3 / 63
let error_lsb = max(abs(($avdd_first) - ($settled)), max(abs(($dvdd_first) - ($settled)), abs(late_reference - ($settled)))) / lsb
let reference_error_pct = 100 * ($settled / 6.4008e-3 - 1)
let led_unpowered_ua = 1e6 * max(($unpowered_avdd_first), max(($unpowered_dvdd_first), unpowered))
print error_lsb
print reference_error_pct
print led_unpowered_ua
.endc
.end
