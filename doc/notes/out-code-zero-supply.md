# AVDD overhead at code 0

## What failed

The supply bench read AVDD only at code 63 of the high range, where no unit dumps. Read at code 0 as well, with the dump current taken apart, the AVDD current beyond the unit and dump currents was 229.5 uA at tt and 3.3 V, against the 170 uA of supply_current and 128.9 uA at code 63.

| code, high range, tt | AVDD less the dump current | dump current | LED current |
|---|---|---|---|
| 0 | 229.55 uA | 6.3801 mA | 0 |
| 63 | 128.89 uA | 0 | 6.3692 mA |

## Cause

At code 0 the booster holds the output cascode's gate at its full-scale level on MR, a one-LSB replica of the cascode (see the note on the SUM collapse). MR was fed by a replica unit of its own in out_stage (MRs and MRc at the unit's size, switched in by MRon on driver 0's dump gate), and its current came from AVDD through the diode MRd. That is one LSB (101.6 uA in the high range, 25.4 uA in the low) drawn at code 0 only, on top of the 63 units that are dumped there anyway.

## Fix

The unit that is dumped at code 0 anyway now feeds the replica. Driver 0's dump drain goes to MR's source (the net rep) instead of the dump line, so at code 0 unit 0 runs through MR and MRd, and at every other code MR carries nothing. The replica unit and its switch are removed, and MRd returns its current on the dump line. MR, MRd and the booster's input switches are unchanged, so the held gate level is the same as before.

At every other code rep sits between MR, which then carries no current, and two off switches (driver 0's dump switch and the booster's input switch MXr). MRon's leakage into the replica unit had held it before. Without a leakage path the models give rep almost no conductance, and the stability deck's operating point at ff_cold failed. MLk, a minimum hv NMOS that is always off, now holds rep by its leakage, as the junctions of a drawn rep would.

The steering pairs' drains now leave the drivers on a dump line of their own, which kohl_sink returns to AVDD. The supply deck runs a metered copy of the driven core whose dump line passes through a 0 V source, reads AVDD less the dump current at code 0 and at code 63 of the high range, and gives the worse as the figure of supply_current. That copy is kept to the supply deck. With the source in the matrix the supply deck ran over four times slower under KLU until it pivoted at a relative threshold of 0.1, which it now does, and the step deck, which does not, had not finished after twice its usual time.

## Results

`signoff sim signoff/kohl_sink.toml supply --corner tt`, the unit array extracted, the other blocks from their schematics:

| code, high range, tt | AVDD less the dump current | dump current | LED current |
|---|---|---|---|
| 0 | 128.86 uA | 6.3795 mA | 0 |
| 63 | 128.89 uA | 0 | 6.3693 mA |

Over the twelve corners of `make corners` (doc/corners.md) the supply deck reads 128.3 to 129.6 uA at code 0 and 128.4 to 129.6 uA at code 63.

Unit 0's tail now dumps through a triode switch into rep, which the booster holds at VSUM, instead of through a saturated switch into the dump line. It sits below its steered level, so the step bench's tail swing, read on unit 0, grows. The LED peaks grow a little, and VCAS and VBN kick slightly less. Over the twelve corners of `make corners`, before the change (doc/corners.md of the commit before it) and after:

| row | before | after | limit |
|---|---|---|---|
| tail_swing_low | 0.014 to 0.029 V | 0.081 to 0.090 V | 0.2 V |
| tail_swing_high | 0.045 to 0.087 V | 0.105 to 0.117 V | 0.2 V |
| up_peak_low | 0.28 to 0.77 % | 0.62 to 1.24 % | 10 % |
| up_peak_high | 0.71 to 2.19 % | 0.91 to 2.42 % | 10 % |
| pulse_peak_low | 0.38 to 0.54 % | 0.70 to 1.15 % | 10 % |
| pulse_peak_high | 0.19 to 0.77 % | 0.33 to 1.04 % | 10 % |
| vcas_kick_high | 8.8 to 19.8 mV | 8.5 to 19.3 mV | 20 mV |

## What the change moved

The change of the matrix moved where ngspice stops on this circuit, as the stack-node ties had (doc/notes/bias-stack-node-ties.md). In `make corners` on the new output stage:

- The stability deck's operating point failed at ff_cold without MLk. With MLk, the deck's Sparse solver at a pivot threshold of 0.1 failed at fs, 3.6 V, -20 C, and KLU at 0.1 and Sparse at 1 failed at ff_cold. KLU with `noopiter`, the setting of the linearity deck, found every operating point at all twelve corners, with the same phase margins where both settings converged (82.27 deg low and 83.41 deg high at ff_cold).
- dac_steps stopped at fs, 3.6 V, -20 C 0.763 us in, as unit 0 switched to SUM, the bench LED named. Copies of that run to 1 us ran through with the LED's step control on, with 10 fF on every node, with a pivot threshold of 1, with the default abstol of 1 pA in place of 0.1 pA, or with a 2 ns step limit. Over the twelve corners, 10 fF on every node stopped at ff_cold (0.766 us), and a pivot threshold of 1 at ff, 3.0 V, 85 C (0.767 us) and at fs, 3.6 V, -20 C (7.802 us). The LED's step control and the default abstol finished at all twelve, the latter in 7 % less time, so dac_steps now runs at an abstol of 1 pA. The dac_sweep decks keep 0.1 pA.
- The start-up deck's DVDD-first run stopped at ff_cold 11.403 us in (AVDD at 1.0 V, code 63 loaded), the bench LED named, in the second step-control window. Copies of that run alone to 12.5 us ran through with the window's period halved to 83 ns (as in the first window), with 20 fF on every node or with the default abstol. The deck now uses 83 ns in both windows. With it every power-up run finished at all twelve corners, at ss, 3.6 V, -20 C too, where the DVDD-first run had stopped 11.575 us in before the change.
- The supply deck, which now loads code 63 after 3 us at code 0, stopped as the LED turned on at sf_cold and at fs, 3.6 V, -20 C under its 50 ns step limit. A 10 ns limit lets it finish at both.
