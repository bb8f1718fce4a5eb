# Bench LED stopping whole-circuit runs

## What failed

With `reltol=1e-3`, a segment of the whole-circuit sweep stopped at 2.84 us, 1 ns after
the clock edge that loads code 60 after code 61 in the low range, with "timestep too
small ... trouble with bench_led-instance d.xled.dled". The step had been cut to
1e-20 s, so Newton did not converge at any step size. The same run with the Sparse
solver stopped at the same point; with reltol 1e-4 it ran through.

## Cause

Not found for certain. The bench LED was one ngspice diode with its own series
resistance (`rs=10`) and junction capacitance (`cjo=1p`). Without `cjo`, or with the
series resistance as a resistor of its own, the same run went through. ngspice names
the LED because it is the only device in the circuit that reports its own convergence
failures (the kit's PSP devices, loaded through OSDI, name none), so the failing
device may lie elsewhere. In the start-up runs the same message came, in two of the
cases traced, just as the power guard switched, and it went away with shorter steps,
not with a change of the LED (bench/startup.sp).

## Fix

`led_load` in `bench/fixture.spice` (typed out by `bench/fixture.tcl`) keeps the
1 pF of junction capacitance and puts the 10 ohm in a resistor between the current
probe and the diode. The LED's current-voltage curve is
unchanged.
