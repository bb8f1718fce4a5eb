# Floating stack nodes

## What failed

At corners inside the specification that CI does not run, the whole-circuit steps deck (dac_steps) warned "singular matrix: check node xdut.xcore.xanalog.xbias.lo_b" at its operating point and then stopped 0.764 us in with "timestep too small", the bench LED named. Operating points of the whole circuit at the seven crossings warned of other nodes too, for example `xbias.fix`, `xout.rep`, a unit's PSP noise node and a range-latch source node (`signoff sim bench/crossings/crossings.toml startup dac_steps --corner ff_hot_low,ss_cold_high,fs_hot_low,fs_cold_high,sf_hot_low,tt_wcs,tt_bcs --samples 0`).

## Cause

The PSP 103 model of the kit's MOS devices puts a fixed conductance of 1e-15 S across the channel (`GMIN` in its macro definitions) and nothing else from drain or source to ground, and ngspice's own gmin reaches only its built-in devices. A node between two off devices of a stack is then held by about 2e-15 S, below ngspice's absolute pivot threshold of 1e-13, so its matrix row is singular at the operating point. ngspice names the pivot that failed, which may be a neighbour of the node. The nodes of this kind in the design were:

| block | node | floats when |
|---|---|---|
| range_bias, power guard | lo_a | the low range (rng and nb low) |
| range_bias, power guard | lo_b | the low range while DVDD is not valid |
| range_bias, power guard | gh1 | DVDD valid (both hysteresis PMOS off) |
| switch_driver | nd, between the dump gate's two pull-downs | the unit dumps, so in every dumped driver |
| switch_driver | gh, under the SUM gate's pull-up | hold with a high |
| range_latch | rh, under the range pull-up | hold with a high |
| switch_driver, range_latch | nm, in the master's NAND | reset with m low |

## Fix

Each node gets a minimum tie transistor that conducts exactly when the stack around it is cut, to a node that is driven in that state, so that no new path crosses the stack:

| node | tie | conducts when | ties it to |
|---|---|---|---|
| nd | Mtnd, hv PMOS, gate gon | the unit dumps | the dump gate (Mdn2 has the same gate, so the two never conduct together) |
| gh, rh | Mtgh, Mtrh, hv NMOS, gate hold | hold | AVSS (Mhp has the same gate) |
| nm | Mtnm, thin PMOS, gate rst_n | reset | mo, which reset holds high (Mm2n has the same gate) |
| lo_a | Mtla, hv NMOS, gate rng_b | the low range | lo_b, so a path to AVSS still passes Mlo6 and the valid check |
| lo_b | Mtlb, hv PMOS, gate valid | DVDD not valid | lo, which the guard then holds high (Mlo6 has the same gate) |
| gh1 | Mtgh1, hv NMOS, gate valid | DVDD valid | AVSS (Mgh1 and Mgh2 have the same gate) |

Two nodes of the same kind stay as they are. xa and xb, under the level shifter's cascodes, float only while DVDD is below the cascode threshold, and any tie there either lets the thin-oxide input see AVDD or fights the cross-coupled pair. The booster's replica node rep is held through MR to the diode-connected rd when both replica switches are off, which is not a stack cut on both sides.

## Junction diodes, tried first

A first mend put a minimum kit junction diode (`dantenna`, 0.78 um square) on each node, since the kit models it as SPICE diodes, which carry ngspice's gmin. It made the runs worse. With diodes on xa and xb the steps deck at fs, 3.0 V, 85 C stopped 0.736 us in, as the first unit switched, with the diode's internal series-resistance node failing to converge at every retry (also with `pivrel=0.1` and with the Sparse solver). Without those two, it stopped 0.767 us in, and at tt and ss_cold the same deck stopped 3.737 us in, as the range changed, on the internal node of the diode at lo_b. The kit's antenna diodes carry 0.17 to 1.7 Mohm of series resistance per um and a 0.7 us transit time, fitted for reverse bias only, and their internal nodes do not converge when their cathode switches. The diodes were dropped for the ties above.

The stop at 0.767 us was the KLU pivot order. Copies of that run to 0.9 us ran through it with `abstol=1e-13`, with the Sparse solver and with KLU at `pivrel=0.1`, and stopped at the same instant with the bench LED's step control on. ngspice's KLU keeps the order of its last full factorisation and re-pivots only on an exactly zero pivot, so a pivot that has become tiny gives a nan solution at every retry, and the LED is named only because its convergence test is the first to see it (the start-up deck met the same stop, doc/notes/bench-led-junction.md). With the ties in place of the diodes, dac_steps at fs, 3.6 V, -20 C stopped 0.763 us in, the bench LED named, with `pivrel=0.1` as with the default, and with the LED's step control on; copies with `abstol=1e-13` as well ran through. The decks that bench/sequences.tcl writes (dac_steps and the four dac_sweep segments) now set `pivrel=0.1 abstol=1e-13`, and dac_steps finished at all twelve corners with function_steps met (`signoff sim bench/crossings/crossings.toml dac_steps --corner ... --samples 0`, twelve corners).

## What the ties moved

With the ties in, no operating point of `make corners` warned of a singular matrix, and dac_steps finished at all twelve corners with function_steps met. Two decks that had finished before then failed at CI corners, the kind of shift a change of the matrix's structure brings to this circuit:

- The stability deck's operating point at ff_cold failed (dynamic and true gmin stepping and source stepping) with the Sparse solver. Copies of that run: without any one of the three range_bias ties it converged, and with all three it converged with KLU, with Sparse at `pivrel=0.1`, or without the 1 Tohm shunts, each giving a low-range phase margin of 82.26 to 82.91 deg and a high-range one of 83.40 deg. The deck now sets `pivrel=0.1`, as the start-up, range-change and sequence decks do.
- The start-up deck's AVDD-first run stopped 1.951 us in at ss_cold and 1.653 us in at fs, 3.6 V, -20 C, with AVDD near 1.2 V and DVDD at 0, the window of the earlier stop that the review reported. Copies of that run alone to 3 us stopped at the same instants and ran through with the step-control sine's period halved in the first window (steps of 7 to 12 ns), with the default abstol, or with 20 fF in place of 10 fF on every node. The deck halves the period in the first window (doc/notes/bench-startup-crossings.md).
