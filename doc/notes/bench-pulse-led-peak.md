# False LED peaks on pulses from code 0

## What was seen

Pulses from code 0 to mid codes after 3 us at code 0 were reported to peak 14.7 % over the final LED level on 0 to 40 in the low range and 14.4 % on 0 to 8 in the high range at tt (22.7 % and 18.5 % at ff_cold), each for about 20 ns. The 0 to 63 rows of the step testbench read 0.9 % and 3.2 % at their worst corner.

Every run below has the unit array from its extracted layout and the other blocks from their schematics. We probed the same kind of sequence at tt on scratch copies of bench/step.sp, which are not kept: code A from the operating point at code 0, 1 us later code 0 for 3 us, then code B, with every register set as in the step testbench. With the 1 ns step limit of that deck, the step from code 0 to 40 of the low range after the stay (code 8 before it) runs as follows, with times from the drivers' clock edge:

| time | SUM | gate | tail0 (steered) | IOUT | current into the LED | LED current |
|---|---|---|---|---|---|---|
| -1 ns | 0.842 V | 1.268 V | 0.491 V | 2.749 V | 0 | 0.0005 mA |
| 3 ns | 0.437 V | 1.183 V | 0.426 V | 2.707 V | 0.918 mA | 0.0010 mA |
| 15 ns | 0.411 V | 1.163 V | 0.400 V | 2.372 V | 0.998 mA | 0.645 mA |
| 25 ns | 0.431 V | 1.189 V | 0.420 V | 2.349 V | 1.0116 mA | 1.0116 mA |
| 100 ns | 0.483 V | 1.251 V | 0.471 V | 2.349 V | 1.0119 mA | 1.0119 mA |
| 900 ns | 0.477 V | 1.244 V | 0.465 V | 2.348 V | 1.0133 mA | 1.0133 mA |

The gate is gb and gc joined. The current into the LED is the current in its series resistor, that is the junction's current and its 30 pF together. The high range from code 0 to 40 after the stay (code 8 before it) looks alike: SUM falls from 1.084 V to 0.488 V within 5 ns and is back at 0.599 V after 100 ns, and the gate goes from 1.555 V to 1.368 V and back to 1.505 V.

The LED approaches its final level from below in both ranges. The only fast event is in the current into the LED: a spike of 1.58 mA, 0.11 ns wide at half height, as SUM collapses (0.37 V at its lowest, 0.9 ns after the edge). It carries 0.26 pC (0.010 low-range LSB x us), all of which goes into the LED's capacitance while IOUT is still slewing, so the junction current does not show it.

## Cause

The circuit does not overshoot. At code 0 the booster holds the gate at its full-scale level on the replica while SUM drifts up, to 0.84 V after 3 us and to 1.15 V (low range) or 1.39 V (high range) at the operating point. When the units are steered in, they discharge SUM; the output cascode conducts only once SUM is below its regulated level, and its gate, pulled 0.1 to 0.19 V down through the gate-source capacitance, lets SUM sink 75 to 115 mV below VSUM until the booster restores it over about 100 ns. The steered tails dip 65 to 100 mV below their settled level. The unit currents hardly move through the dip: the current into the LED is within 0.2 % of its final level 25 ns after the edge and stays below it.

The reported peaks are integration error at the LED's turn-on. ngspice checks the truncation error of the LED capacitor against its charge at the 2.3 V across it, so it lets the junction voltage run a few mV past the knee, and the diode's exponential turns those millivolts into percent. Such a peak is recognised by the junction current exceeding the current into the LED, which the model cannot do: at the junction current's maximum the capacitor current is zero. The same probe sequences give, for the peak over the final level:

| step limit | 0 to 40 low, from the operating point | 0 to 8 low, after the stay | 0 to 40 high, from the operating point | 0 to 8 high, after the stay |
|---|---|---|---|---|
| 10 ns (as the whole-circuit decks) | 14.67 % | 1.06 % | 19.17 % | 9.78 % |
| 0.25 ns | 0.41 % | 0.00 % | 0.33 % | 0.00 % |

With 1 ns, 0 to 40 high after the stay still read 4.28 %, 2 ns wide, where the current into the LED rose 0.02 % above its final level.

## Fix

No change to the circuit. The pulse testbench (bench/pulse.sp) makes the step control follow the LED current. A capacitor of 1 uF driven by a source with the seventh power of the LED current in mA draws nothing from the circuit, and its truncation error holds that current to a seventh of the usual relative error. On a three-pulse scratch sequence in the high range at tt (0 to 40 from the operating point, then 0 to 8 and 0 to 40, each after 2 us at code 0) the tries were:

| try | 0 to 40, from the operating point | 0 to 8, after the stay | 0 to 40, after the stay | time points |
|---|---|---|---|---|
| 0.25 ns limit, for reference | 0.319 % | 0.000 % | 0.010 % | 22,711 |
| 10 ns, `trtol=1` | 4.49 % | 3.81 % | 4.25 % | 1,866 |
| 10 ns, control on the LED current itself | 0.355 % | 1.40 % | 0.74 % | 1,216 |
| 10 ns, `trtol=1` and control on the LED current | 0.335 % | 0.000 % | 0.013 % | 1,913 |
| 10 ns, Backward Euler (`maxord=1`) | 0.262 % | 0.000 % | 0.007 % | 2,659 |
| 5 ns, control on its seventh power | 0.337 % | 0.000 % | 0.011 % | 1,882 |
| 10 ns, control on its seventh power | 0.355 % | 0.000 % | 0.014 % | 1,346 |
| 20 ns, control on its seventh power | 0.353 % | 0.000 % | 0.030 % | 1,090 |

Referring the LED's 30 pF to a 2.2 V source in series, so that its charge is small near the knee, made the false peaks larger at 10 ns (5.8 %, 10.1 % and 7.6 %).

The testbench keeps the seventh-power control and a 20 ns limit. Its own sequence, against copies of it with a finer limit (`signoff sim` on a scratch configuration):

| corner, step limit | 0 to 8 low, from the operating point | 0 to 40 low, after the stay | 0 to 40 high, from the operating point | 0 to 8 high, after the stay | settling, low | settling, high |
|---|---|---|---|---|---|---|
| tt, 20 ns (the testbench) | 0.442 % | 0.115 % | 0.368 % | 0.0009 % | 0.260 us | 0.028 us |
| tt, 5 ns | 0.142 % | 0.132 % | 0.352 % | 0.0009 % | 0.259 us | 0.028 us |
| tt, 1 ns | 0.062 % | 0.004 % | 0.334 % | 0.0009 % | 0.260 us | 0.028 us |
| ff_cold, 20 ns (the testbench) | 0.519 % | 0.350 % | 0.748 % | 0.0029 % | 0.245 us | 0.027 us |
| ff_cold, 1 ns | 0.066 % | 0.037 % | 0.700 % | 0.0028 % | 0.245 us | 0.027 us |

The high-range peak (pulse_peak_high) stays within a tenth of itself against 1 ns, at tt and at ff_cold. Since the high range starts from an operating point seeded by the low range's (`doc/notes/bench-step-pulse-cost.md`), it reads 0.372 % at tt and 0.760 % at ff_cold, 11 % and 9 % over 1 ns. The low-range peak (pulse_peak_low) does not: it reads 0.44 % and 0.52 % where 1 ns gives 0.06 % and 0.07 %. At code 8 of the low range (0.2 mA) the LED's own time constant is about 8 ns, and with longer steps the integration neither smooths a 0.2 % bump of the current into the LED to 0.06 % nor stays below it. The testbench keeps that over-estimate, because the 1 ns copy took about twice as long (7.1 against 3.4 minutes at tt, the two running side by side). The charge and width of the low range carry the same error (0.0011 against 0.0002 LSB x us and 23 against 35 ns at tt). The settling figures agree to within 1 ns.

## Results

The testbench at the five CI corners, `signoff sim signoff/kohl_sink.toml pulse --corner tt,ss_hot,ss_cold,sf_cold,ff_cold -j 2`, unit array extracted and the other blocks from their schematics:

| figure | tt | ss_hot | ss_cold | sf_cold | ff_cold |
|---|---|---|---|---|---|
| pulse_peak_low (limit 10 %) | 0.442 % | 0.510 % | 0.537 % | 0.481 % | 0.519 % |
| 0 to 8 low, from the operating point | 0.442 % | 0.510 % | 0.537 % | 0.481 % | 0.519 % |
| 0 to 40 low, after the stay | 0.115 % | 0.063 % | 0.002 % | 0.183 % | 0.350 % |
| pulse_peak_high (limit 10 %) | 0.368 % | 0.230 % | 0.193 % | 0.381 % | 0.748 % |
| 0 to 40 high, from the operating point | 0.368 % | 0.230 % | 0.193 % | 0.381 % | 0.748 % |
| 0 to 8 high, after the stay | 0.0009 % | 0.0000 % | 0.0003 % | 0.0019 % | 0.0029 % |
| pulse_settle_low (limit 1 us) | 0.260 us | 0.277 us | 0.249 us | 0.247 us | 0.245 us |
| pulse_settle_high (limit 1 us) | 0.028 us | 0.031 us | 0.021 us | 0.025 us | 0.027 us |
| pulse_charge_low (LSB x us) | 0.0011 | 0.0016 | 0.0012 | 0.0011 | 0.0012 |
| pulse_charge_high (LSB x us) | 0.0148 | 0.0100 | 0.0087 | 0.0155 | 0.0230 |
| pulse_width_low | 22.6 ns | 42.6 ns | 31.4 ns | 31.9 ns | 31.2 ns |
| pulse_width_high | 67.5 ns | 82.5 ns | 67.5 ns | 53.0 ns | 40.6 ns |

The slower settling of the low range is the step from the operating point, where IOUT starts at 4.0 V and the 0.2 mA of code 8 slews it down the LED's capacitance. Each corner ran for 2.9 to 3.9 minutes, two at a time on a shared 8-core machine; tt alone (`signoff sim signoff/kohl_sink.toml pulse --corner tt`) took 3.2 minutes and gave the same figures.

The testbench does not hold 0 to 40 low or 0 to 8 high from the operating point, nor 0 to 8 low or 0 to 40 high after a stay, to keep it near 3 minutes a corner. The probes above ran those at tt only: 0.41 % at 0.25 ns, 0.17 % at 1 ns, and 0.00 % and 0.010 % at 0.25 ns.

