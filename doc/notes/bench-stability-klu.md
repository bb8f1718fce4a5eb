# Stability bench losing its operating point with KLU

## What failed

With Rin in range_bias at 11 kohm, the stability bench gave no phase margin at ff_cold: the operating point at code 1 of the low range failed with "Transient op failed, timestep too small" after dynamic gmin, true gmin and source stepping had all failed (`signoff sim signoff/kohl_sink.toml stability --corner ff_cold`, schematic blocks with the extracted array). Codes 8 and 63 of the low range and code 1 of the high range converged at the same corner.

## Cause

A solver effect, not a circuit one: the same deck with the Sparse solver in place of KLU found the operating point (IREF at 2.4604 V, as at the other codes), and so did a shunt of 10 Gohm on every node. `noopiter`, `itl1=1000 gminsteps=50`, `gmin=1e-10`, `srcsteps=200` and a nodeset on IREF did not.

## Fix

The stability deck runs on Sparse (`.option rshunt=1e12 sparse`), which leaves the circuit as it is. The bench then gave 82.3 to 83.6 degrees in the low range and 83.4 to 84.7 in the high range at the five CI corners; it takes about 0.9 minutes a corner in CI against 0.75 with KLU.

## Later settings

The stack-node ties made Sparse fail at ff_cold as well, and a pivot threshold of 0.1 found the point again (doc/notes/bias-stack-node-ties.md). Once unit 0 dumped through the output stage's replica, Sparse at 0.1 failed at fs, 3.6 V, -20 C, and KLU at 0.1 and Sparse at 1 at ff_cold. The deck now runs KLU with `noopiter`, as the linearity deck does, which finds every operating point at the twelve corners of `make corners` (doc/notes/out-code-zero-supply.md).
