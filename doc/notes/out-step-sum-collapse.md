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

While the code is 0 the booster's inverting input is switched from SUM to the source of
a replica of the output cascode (MR, 800 um / 63 at the same length), so the booster
holds the cascode gate at its full-scale level in its own loop and nothing switches on
the gate itself. Driver 0's two gates switch the booster's input, because their SUM gate
is low exactly at code 0, and driver 0 dumps unit 0 into MR's source, so the replica
carries one unit's current at code 0 and nothing at other codes. A replica unit of its
own would add one LSB to the supply current at code 0 (the note on the AVDD overhead at
code 0).

With MR's drain at AVDD the held gate sat 26 to 29 mV below its full-scale level at tt,
because MR saw about 1 V more drain voltage than the output cascode. A diode-connected
10 um / 1 um PMOS now sets MR's drain near 2.25 V (low range) and 1.83 V (high range),
which leaves the error at -1.5 mV and +8 mV.

At code 0 SUM still rises until the output cascode cuts off (to about 1.1 V low, 1.35 V
high). When the units are steered in, SUM falls and pulls the cascode gate down through
its gate-source capacitance, and the tails dip below their steered level for some tens
of nanoseconds. VCAS carries 48 pF of MIM capacitance to hold it through that dip. The
step testbench starts each range from the operating point at code 0, which is the
settled state.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vcas_kick_low | 3.6 mV | 3.2 mV | 4.5 mV |
| vcas_kick_high | 13.3 mV | 11.1 mV | 18.5 mV |
| vbn_kick_low | 1.4 mV | 1.4 mV | 1.5 mV |
| vbn_kick_high | 8.6 mV | 7.8 mV | 11.5 mV |
| LED peak on 0 to 63, low range | +0.39 % | +0.21 % | +0.80 % |
| LED peak on 0 to 63, high range | +0.77 % | +0.41 % | +1.72 % |

Figures from `signoff sim signoff/kohl_sink.toml step --corner CORNER` on the schematic.
