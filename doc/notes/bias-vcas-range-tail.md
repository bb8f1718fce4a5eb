# Slow VCAS tail after a range change

## What failed

The row static_core_difference compares the whole circuit's pin current with the static core's DC sweep at every code of the tt sweep. It read 0.0605 LSB against 0.05 LSB (dac_sweep at tt, extracted unit array), at code 63 of the high range. The samples after it read -0.035 and -0.021 LSB, so the error decays with about 0.6 us. In the up segments, where no range change comes before a sample, the two agree within 0.002 LSB at every code.

## Cause

The high-range down segment leaves reset in the low range and takes code 63 of the high range in one step, so its first sample follows a range change, and VCAS must rise to its high-range level. The range-edge packet (2.6 pF from the kick inverter) moves it most of the way within the first 50 ns. The rest is closed by the VCAS replica's 10 uA on the 40 pF that holds VCAS against the full-scale kick, which is slow, and 2 us after the edge VCAS is still short of its level. The unit sources then sit at a slightly lower drain voltage and sink about 0.1 % less. The decay of the three samples gives the time constant of about 0.6 us.

This was traced with a probe run of the segment's deck that wrote out VCAS, VBN, SUM and the cascode gate. That run is not kept, so its levels are not given here.

## Fix

Not mended yet. The range_settle row (0.5 LSB in 1 us) holds at 0.12 us, but the last 0.06 LSB takes about 2 us. A packet sized to the whole step would leave a residue that moves with AVDD, since the kick swings from rail to rail, so a larger packet alone does not close it at every corner. The row stays on the pending list.

## Attempts

1. Twice the VCAS replica current at the same current densities (the four 2.5 uA legs to 5 uA, the fixed 10 uA into cas_low to 20 uA, Mctop and Mcbot twice as wide), so that VCAS keeps its level and its node conductance doubles. dac_sweep at tt gave 0.0631 LSB at the same sample, worse than 0.0605, with the worst full-scale error of the sweep at -1.93 % against -0.61 % and 148.8 uA of supply current at tt (supply bench) against 128.8 uA. Not kept. That the error did not fall with a faster VCAS node says the slow replica is not the whole cause.
