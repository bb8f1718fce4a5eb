# Unit cascode at the edge of saturation

## What failed

At IOUT = 1.0 V, code 63 in the high range, the unit cascode had 3.8 mV of saturation
margin (VDS - VDSAT from the model) at ss_hot while the unit source had 82 mV. Any wire
drop or mismatch would have pushed the cascode into triode and lowered the output
impedance that the full-scale change row relies on.

## Cause

The wide-swing VCAS replica ran its diode-connected cascode (3.94 um / 0.5 um) at the
unit cascode's current density, so VCAS sat one full unit VGS above the source drain
level that the triode device sets. All of the spare headroom went to the source.

## Fix

The replica cascode is widened to 8.5 um (0.46 of the unit density), which lowers VCAS,
and the triode device is widened from 4.8 um to 5.5 um, so VSUM, which hangs from the
same node, stays where it was (0.653 V at ss_hot). The compliance testbench now prints
both margins and the smaller one has its own row.

| corner | cascode margin | source margin |
|---|---|---|
| tt | 58.9 mV | 52.0 mV |
| ss_hot | 45.5 mV | 42.6 mV |
| ss_cold | 91.1 mV | 47.2 mV |
| sf_cold | 77.9 mV | 51.1 mV |
| ff_cold | 60.3 mV | 62.9 mV |

Figures from `signoff sim signoff/kohl_sink.toml compliance --corner CORNER` on the
schematic. High-range full scale at tt moves from 6.403 mA to 6.365 mA (-0.56 %) because
the unit sources now sit closer to their knee.
