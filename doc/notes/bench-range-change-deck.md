# Range-change rows in a plain deck

## The deck

The rows range_change_peak, range_settle and range_dip are read from bench/range_change.sp, the `range_change` bench. It runs the driven core of the bench fixture (the drivers and the range latch as transistors, the logic replaced by behavioural thermometer lines), as the step and pulse testbenches do, with no XSPICE device, the default trtol and the bench LED's step control on.

The run starts from the operating point at code 63 of the low range. Every master latch gets an initial condition on both of its nodes, so every driver steers and the range register holds the low range. Code 16 and the high range are applied at 20 ns, CLK rises at 30 ns, and the drivers switch on its falling edge at 55 ns. The deck reads:

| figure | what it is |
|---|---|
| range_change_peak_ma | highest LED current from the pin change to 2.015 us |
| range_settle_us | last exit from 0.5 LSB of the high range (50.8 uA) around the level at 2.015 us, from the falling edge |
| range_dip_ma | lowest LED current after the falling edge |
| range_error_1us_lsb | LED current 1 us after the edge against the level at 2.015 us, in high-range LSB (printed) |

The final level is read 1.96 us after the edge, as dac_steps did. The slow part of the recovery is VCAS on its holding capacitor (doc/notes/bias-vcas-range-recovery.md). At code 16 it leaves -0.056 LSB 1 us after the edge at tt and -0.087 LSB at ss_hot, and it has fallen further by the read, so the settling time is measured against a settled level.

The reverse change, code 16 high to code 63 low, is not in the deck. At the 0.25 ns limit the 2 us run already costs about 7.5 CPU minutes, and a second change with its own settling would add at least half of that.

## Where the rows came from

The rows were read from dac_steps, whose logic runs in Icarus through d_cosim. Where XSPICE devices are present ngspice lowers trtol, and the deck raises it again with `set xtrtol=50`, seven times the default of 7 that the LED's step control was tuned at. The control is off in that deck (`control=0`) and the step was held to 10 ns. At that setting the pulse testbench had read false LED peaks of up to 19 % (doc/notes/bench-pulse-led-peak.md), so the range-change peak was judged on an integration error of unknown size. dac_steps now reads only the code samples of function_steps.

## Step limit

The deck's `max_step` parameter sets the limit, so each copy is the same deck run with `--at max_step=...`. The first copies, at tt and before the deck set `pivrel=0.1` and `abstol=1e-13`, with one limit over the whole run:

| limit | range_change_peak | range_settle | range_dip | CPU time |
|---|---|---|---|---|
| 0.25 ns | 1.616725 mA | 0.065627 us | 0.788660 mA | 454 s |
| 1 ns | | | | stopped after 446 s |
| 2 ns | | | | stopped after 415 s |
| 5 ns | 1.616724 mA | 0.065252 us | 0.788814 mA | 1100 s |

Longer limits made the deck slower, not faster. The peak, the dip and the settling all fall within 130 ns of the drivers' edge, so the deck now takes fine steps only there. A capacitor carries a sine of 2 ns period from 20 ns to 320 ns, whose truncation error holds the step to about a quarter of a nanosecond in that window, and a 10 ns limit applies outside it, as the start-up deck does for its ramps. Against the same deck with the window off and a 0.25 ns limit over the whole run, on the design with the stack-node ties:

| corner, run | range_change_peak | range_settle | range_dip | CPU time |
|---|---|---|---|---|
| tt, 0.25 ns throughout | 1.6167 mA | 0.066352 us | 0.78653 mA | 377 s |
| tt, the window (the deck) | 1.6167 mA | 0.066356 us | 0.78725 mA | 212 s |
| ff_cold, 0.25 ns throughout | 1.6553 mA | 0.04069 us | 0.84434 mA | 368 s |
| ff_cold, the window (the deck) | 1.6553 mA | 0.0407 us | 0.84438 mA | 198 s |

The peak agrees to its printed digits, the settling to 0.01 ns and the dip to 0.7 uA. Commands, five runs side by side on an 8-core machine, CPU time as user plus system from `/usr/bin/time`:

```
signoff sim signoff/kohl_sink.toml range_change --corner tt
signoff sim signoff/kohl_sink.toml range_change --corner tt --at max_step=0.25n --at window=0
signoff sim signoff/kohl_sink.toml range_change --corner ff_cold
signoff sim signoff/kohl_sink.toml range_change --corner ff_cold --at max_step=0.25n --at window=0
```

## Operating point at the cold corners

The first runs at ff_cold, ss_cold and sf_cold stopped before the transient began. Direct Newton at the operating point reported "singular matrix: check node iout" (ff_cold), dynamic and true gmin stepping and source stepping failed, and the transient operating point ended with "timestep too small" at the initial time point, every node nan and ngspice naming the bench LED (d.xled.dled). During gmin stepping the singular rows named the internal source node of the SUM dummy and of the dump switch of driver 1 (xdrv1.xmx, xdrv1.xpair.xmd), the gate node of the master latch's PMOS (xdrv1.xmm1p), a unit's mid node (xunit_r4c6_mid, sf_cold) and xbias.lo_b (ss_cold). The hot corners (tt, ss_hot) converged with one singular-matrix warning, on the dump switch of driver 25.

At code 63 every dump switch and every SUM dummy is off, and at -20 C the device models give the internal nodes of those devices almost no conductance. The step and pulse testbenches start at code 0, where the same devices conduct. KLU keeps the pivot order of its last full factorisation and pivots afresh only on an exactly zero pivot, and pivrel=0.1 mended a stop of the start-up bench with every node nan the same way (doc/notes/bench-led-junction.md). The deck sets `.option pivrel=0.1`, and the operating point at ff_cold then converged by dynamic gmin stepping. This is a bench fault, so the circuit was not changed.

The tt and ss_hot runs in the table below were made before the pivrel line was added. Their operating points converged without it.

## Results

`make corners` on the design with the stack-node ties (the windowed deck, unit array extracted, the other blocks from their schematics, no mismatch; doc/corners.md):

| corner | range_change_peak (max 1.7 mA) | range_settle (max 1 us) | range_dip | level before | new level | error 1 us after |
|---|---|---|---|---|---|---|
| tt | 1.617 mA | 0.066 us | 0.787 mA | 1.596 mA | 1.617 mA | -0.057 LSB |
| ss_hot | 1.607 mA | 0.130 us | 0.736 mA | 1.584 mA | 1.607 mA | -0.088 LSB |
| ss_cold | 1.613 mA | 0.076 us | 0.764 mA | 1.596 mA | 1.613 mA | -0.078 LSB |
| sf_cold | 1.674 mA | 0.083 us | 0.923 mA | 1.601 mA | 1.618 mA | -0.050 LSB |
| ff_cold | 1.655 mA | 0.041 us | 0.844 mA | 1.609 mA | 1.625 mA | -0.032 LSB |
| ff_hot_low | 1.617 mA | 0.121 us | 0.767 mA | 1.593 mA | 1.617 mA | -0.040 LSB |
| ss_cold_high | 1.754 mA (missed) | 0.096 us | 0.863 mA | 1.597 mA | 1.615 mA | -0.071 LSB |
| fs_hot_low | 1.615 mA | 0.129 us | 0.729 mA | 1.591 mA | 1.615 mA | -0.064 LSB |
| fs_cold_high | 1.668 mA | 0.036 us | 0.834 mA | 1.606 mA | 1.622 mA | -0.051 LSB |
| sf_hot_low | 1.610 mA | 0.119 us | 0.776 mA | 1.586 mA | 1.610 mA | -0.064 LSB |
| tt_wcs | 1.616 mA | 0.076 us | 0.768 mA | 1.595 mA | 1.616 mA | -0.072 LSB |
| tt_bcs | 1.617 mA | 0.064 us | 0.812 mA | 1.596 mA | 1.617 mA | -0.042 LSB |

At tt, ss_hot and the hot crossings the LED approaches the new level from below and the peak is the level at the end of the window. At sf_cold, ff_cold and fs_cold_high it overshoots during the recovery, about 70 ns after the edge. dac_steps, at 10 ns with the control off and the logic at xtrtol=50, had read 1.6191 mA at tt (2.4 uA over its final level, where this deck sees no overshoot) and 1.6925 mA at ss_cold_high.

## Open: peak at ss_cold_high

range_change_peak misses its 1.7 mA at the crossing ss, 3.6 V, -20 C (DVDD 1.08 V): 1.754 mA with the windowed deck, 1.749 mA with a 0.25 ns limit throughout on the design before the stack-node ties. The peak comes 3.2 ns after the drivers' falling edge and 2.4 ns before the dip. A copy of the windowed run to 200 ns with a 0.1 ns limit, printing the nodes around the change, shows its cause:

| time after the edge | event |
|---|---|
| 1.1 to 1.9 ns | the range latch's level shifter flips and rng rises to AVDD |
| 1.9 ns on | the range edge's kick node rises and lifts VBN and VCAS (33 mV and 32 mV by 3.2 ns) while all 63 units still steer |
| 2.1 to 2.5 ns | the level shifters of the 47 drivers that dump flip, about 1 ns after the range latch's |
| 2.7 to 3.4 ns | their SUM gates fall from 3.6 V; SUM dips from 0.468 V to 0.420 V |
| 3.2 ns | the output cascode, its source pulled down, draws the LED to 1.759 mA for about 0.3 ns |
| 5.5 ns | the dip, 0.868 mA, as the dumped units' current leaves SUM |

At the other corners the early spike is small (ss_cold, at 3.0 V, 1.6195 mA against a final 1.6131 mA) or absent, and the peak is the final level or an overshoot about 70 ns after the edge. At 3.6 V the SUM gates swing the most and the range latch leads the drivers the most. dac_steps, with 10 ns steps and the control off, stepped over this spike. No design change has been tried yet; the row stands on the pending list for this crossing.

## dac_steps

dac_steps reads only the code samples of function_steps now. A shorter hold of code 16 high (0.5 us in place of 2 us, a 6.7 us run in place of 8.2 us) saved only 2 % of its CPU time at tt (110.6 s against 112.9 s, `/usr/bin/time -v signoff sim signoff/kohl_sink.toml dac_steps --corner tt`), because the code loads and the operating point take most of it. It put the high-range samples inside the VCAS tail of the range change, where code 16 high read -0.11 to -0.21 LSB against the run's own full scale at the twelve corners (-0.009 LSB at tt with the 2 us hold). The 2 us hold after the range change stays, so every code is judged against a settled level.
