# VGOFF droop on a step to code 0

## What failed

On the step testbench at sf_cold the run stopped with "timestep too small" 160 ns after
the step from code 63 to code 0. Up to that point every unit tail had sat at 0 V for
more than 100 ns after the step, where a dumping tail belongs near VSUM (about 0.65 V).

## Cause

VGOFF comes from a diode-connected 0.79 um / 0.5 um replica in range_bias, fed with 5 to
20 uA, with only the estimated 100 fF of wire on it. When 63 dump gates rise to VGOFF
at once they take about 1.3 pC from it, far more than the node holds, so VGOFF fell
towards ground and the dump switches could not carry the unit currents until the replica
recharged the gates. The tails fell with it, and the unit cascodes left saturation.

## Fix

A 10 pF MIM capacitor (82 um x 82 um) on VGOFF in range_bias, so 63 gates move it by
about 0.13 V. At tt the high-range step now settles in 0.23 us instead of 0.40 us, and
the step testbench at sf_cold runs through. The VCAS and VBN kicks on the step up are
unchanged; they come from the SUM collapse (doc/notes/out-step-sum-collapse.md).
