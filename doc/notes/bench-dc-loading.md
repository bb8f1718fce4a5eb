# Codes loaded through the driver registers in a DC sweep

## What failed

The first linearity, full-scale and compliance testbenches loaded each code through the
real driver registers inside a `.dc` sweep: the data, then the clock high, then the clock
low, four sweep points a code, with the registers keeping their state between points.
ngspice's DC sweep starts each point from the previous solution, so the latches did hold.
But every code change made Newton fail at the new point, and ngspice fell back to
dynamic gmin stepping, about 2,000 iterations at 15 ms each with 63 drivers in the
circuit. Three points took 77 s, so a 128-code sweep would have run for hours. Gmin
stepping also pulls every node towards ground while it runs, which can flip a latch that
is holding.

## Cause

A code change in DC is a jump: a register output flips, its level shifter flips, and a
steering gate moves from 0 V to AVDD in one sweep step, while the booster loop around
the output cascode must find its new operating point in the same step. Newton does not
converge on that jump from the previous solution.

## Fix

The DC and small-signal testbenches (linearity, fullscale, compliance, stability) use
`static_core` in `bench/fixture.spice`: the analog core (`dac_analog`) with its 63
steering pairs, whose gates the testbench drives at the levels the drivers give in
steady state (AVDD on the SUM gate, VGOFF on the dump gate, each through 1 kohm). The
code is a continuous voltage, and bit i moves from dump to SUM as the code goes from i to
i + 1, so each step is small and Newton converges in a few iterations. The drivers and
the logic are exercised in the transient testbenches (supply, step, startup) and in the
whole-circuit runs (dac_sweep, dac_steps). The steering pair became its own leaf,
`steer_pair`, so that the static core and `switch_driver` share one definition.
