# Bench LED stopping whole-circuit runs

## What failed

With `reltol=1e-3`, a segment of the whole-circuit sweep stopped at 2.84 us, 1 ns after
the clock edge that loads code 60 after code 61 in the low range, with "timestep too
small ... trouble with bench_led-instance d.xled.dled". The step had been cut to
1e-20 s, so Newton did not converge at any step size. The same run with the Sparse
solver stopped at the same point; with reltol 1e-4 it ran through.

## Cause

The bench LED was one ngspice diode with its own series resistance (`rs=10`) and
junction capacitance (`cjo=1p`). Without `cjo`, or with the series resistance as a
resistor of its own, the same run went through, so the fault lies in how the diode
model solves its internal series node together with its capacitance; the circuit
around it is the same in all three runs.

## Fix

`led_load` in `bench/fixture.spice` (typed out by `bench/fixture.tcl`) keeps the
1 pF of junction capacitance, which the start-up runs need, and puts the 10 ohm in a
resistor between the current probe and the diode. The LED's current-voltage curve is
unchanged.
