# Slow reference tail after a range change

## What failed

The row static_core_difference compares the whole circuit's pin current with the static core's DC sweep at every code of the tt sweep. It read 0.0605 LSB against 0.05 LSB (dac_sweep at tt, extracted unit array), at code 63 of the high range. The samples after it read -0.035 and -0.021 LSB, so the error decays with about 0.55 us. In the up segments, where no range change comes before a sample, the two agree within 0.002 LSB at every code.

## Cause

The high-range down segment leaves reset in the low range and takes code 63 of the high range in one step, so its first sample, 2 us later, follows a range change.

A first reading put the tail on VCAS, which the range-edge packet moves most of the way and the VCAS replica closes slowly. Attempt 1 below made the VCAS node twice as fast and the difference did not fall, and the levels printed by `make range-tail` (scripts/range_tail_probe.sh on the dac_sweep run at tt) on that design, Rin 22 kohm and 40 pF on VCAS (doc/range_tail_tt.txt as committed in 984e5c4), show where the tail is:

- The reference pin IREF, with its 10 pF, takes the charge that the range switch pushes into it and comes back with a time constant of about 0.5 us: 7.6 mV above its level at 3.5 us at 0.5 us, 2.9 mV at 1.0 us, 0.27 mV at the first sample (2.195 us).
- The legs' mirror gate vbp follows it, 0.15 mV above its level at 3.5 us at the first sample, so the legs carry about 0.15 % too little and VBN sits 0.08 mV low. With gm/ID of about 10 at the unit source that is 0.08 % of the unit current, 0.05 LSB at code 63.
- VCAS is still 1.1 mV low at the first sample. The unit sources and the master share it as their cascode gate, so it moves both alike and is not the cause.

## Attempts and fix

1. Twice the VCAS replica current at the same current densities (the four 2.5 uA legs to 5 uA, the fixed 10 uA into cas_low to 20 uA, Mctop and Mcbot twice as wide), so that VCAS keeps its level and its node conductance doubles. dac_sweep at tt gave 0.0631 LSB at the same sample, worse than 0.0605, with the worst full-scale error of the sweep at -1.93 % against -0.61 % and 148.8 uA of supply current at tt (supply bench) against 128.8 uA. Not kept.

2. Rin halved from 22 kohm to 11 kohm, so that the IREF node, which sees about gm / (1 + gm Rin) of the input diode against its 10 pF, returns about 2.5 times faster. dac_sweep at tt gave 0.0215 LSB with 40 pF on VCAS. Kept, with 44 pF on VCAS (doc/notes/bias-range-charge-packet.md). The record of the kept design (doc/range_tail_tt.txt) has IREF 2.8 mV above its level at 3.5 us at 0.5 us and 0.05 mV at the first sample, and VBN within 0.01 mV of its level there; the clean-clone CI run gave 0.0237 LSB.

The range-change peak had the same origin (doc/notes/bias-range-charge-packet.md).
