# SUM collapse on a zero to full-scale step

## What failed

On the step testbench at tt, a code 0 to code 63 step moved VCAS by 280 mV (low range)
and 354 mV (high range), and VBN by 51 mV and 71 mV, against the 20 mV the plan allows.
The unit tails fell to about 0 V for part of the step.

## Cause

At code 0 no current flows through the output cascode, so the booster drives its gate
to the low rail. When 63 units are steered to SUM at once, SUM is pulled down while the
booster slews the cascode gate up with its 10 uA into the compensation capacitor, about
150 ns. The steered tails follow SUM towards ground, the unit cascodes leave saturation,
and their gate-drain capacitance pulls VCAS (and, through the unit sources, VBN).

## Fix

Not mended yet; the four kick rows stand in `signoff/pending` with these figures. The
step still settles to 0.5 LSB within about 0.45 us. The candidates are a keep-alive
current through the output cascode at code 0, or a clamp that holds the cascode gate
near its working level while the DAC is off, and a low-impedance VCAS.
