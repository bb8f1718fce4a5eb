# Level shifter too weak at ss_cold

## What failed

The first level shifter had cross-coupled hv PMOS pull-ups of 0.3/3 um and hv cascodes
of 2/0.45 um with their gates at DVDD. At ss_cold (DVDD 1.08 V, -20 C) a leg pulled its
node only down to 1.75 V against the PMOS, so the shifter stayed between states and the
SUM gate sat at 0.15 V instead of AVDD.

## Cause

With 1.08 V on its gate and the hv threshold near 0.9 V at -20 C, the cascode has little
overdrive and limits the leg to about 30 uA per um of width, while the pull-up it has
to beat is strongest at sf_cold (AVDD 3.6 V).

## Fix

The cascodes are 6/0.45 um and the thin inputs 3/0.13 um, and the pull-ups are the
minimum hv PMOS, 0.3/0.4 um. The short pull-up also keeps Newton overshoot small in DC
sweeps. The shifter now switches at every corner, with clock-to-gate delays of 0.4 to
1.5 ns.
