# VCAS kick at the ff, 3.0 V, 85 C crossing

## What failed

With 44 pF holding VCAS, the high-range kick of the full-scale step read 21.3 mV at the crossing ff, 3.0 V, 85 C (`make corners` on bac9096, doc/corners.md), against our 20 mV row. The worst CI corner, ff_cold, read 18.9 mV. The kick is the charge that the 63 cascode gate-drain capacitances couple into VCAS when the tails leave their code-zero level, so it scales with 1/C, and the crossing has the largest tail step of the corners run.

## Fix

VCAS gets 48 pF (a 179.6 um MIM square), and the range-edge packet into VCAS grows with it from 2.6 pF to 2.85 pF (43.7 um), so the packet still moves VCAS by its range step on the same share of the node's load.

| run | figure |
|---|---|
| `signoff sim bench/crossings/crossings.toml step --corner ff_hot_low --samples 0` | vcas_kick_high 19.77 mV, vbn_kick_high 17.0 mV |
| `signoff sim signoff/kohl_sink.toml step dac_steps --corner tt,ss_hot,ss_cold,sf_cold,ff_cold` | vcas_kick_high 17.5 mV (ff_cold), range_change_peak 1.678 mA (sf_cold), range_settle 0.120 us (ss_hot), every own row of both benches met |

Both runs simulate the unit array from its extracted layout and the other blocks from their schematics. The capacitor adds 2,670 um^2 of MIM, which the floor plan in doc/unit_array_layout.md counts.
