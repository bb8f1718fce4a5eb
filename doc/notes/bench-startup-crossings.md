# Start-up bench at the crossings

The start-up bench (`bench/startup.sp`) runs a reference run and three power-up runs (AVDD first, DVDD first, late reference) and reads three rows: the output 50 us after the last supply or the reference comes up against the reference run's settled value (startup), the LED current before DVDD is valid (led_unpowered) and the reference run against 6.4008 mA (startup_reference). This note records the bench at the five CI corners and the seven crossings of `bench/crossings/crossings.toml`, after the bench LED gained its step control on the seventh power of its current.

## Changes

- The bench LED's step control is off (`xled iout led_load control=0`). Every row reads a settled level or a dark LED, and no row reads a peak, so the control only bought fine steps. With it on, the reference run took 1,160 time points against 782 at tt and gave the same settled level to its printed digits (6.368802 mA at tt, 6.355955 mA at ss_cold), and the whole bench had used 1,177 s of CPU at tt and at ss_cold without getting through the AVDD-first run (table below).
- led_unpowered reads every power-up run, not 5 to 10 us of the AVDD-first run. We take DVDD as valid once it has reached its level, as the bench does: reset is released 1 us after that and the code clocked in 1 us later, so each run is read from its start to its reset release, and the row takes the worst of the three.
- The reading starts at 10 ns, when every supply is still below 10 mV. At the first time step after the operating point, vdiode carries up to 55 nA for some picoseconds (tt, 0.25 ns record below). We read this as the 10 fF shunt (`cshunt`) on the LED's inner node taking up the operating point's residual, since the diode itself carries 2.7 fA there.
- The output is still read at 65 us, 50 us after the last supply or the reference comes up.

| run | AVDD ramp | DVDD ramp | reference ramp | reset release | led_unpowered reads |
|---|---|---|---|---|---|
| AVDD first | 0 to 5 us | 10 to 15 us | 0 to 5 us | 16 us | 10 ns to 16 us |
| DVDD first | 10 to 15 us | 0 to 5 us | 0 to 5 us | 6 us | 10 ns to 6 us |
| late reference | 0 to 5 us | 0 to 5 us | 10 to 15 us | 6 us | 10 ns to 6 us |

## Figures

Each corner is one run of `signoff sim signoff/kohl_sink.toml startup --corner CORNER -j 1` (CI corners) or `signoff sim bench/crossings/crossings.toml startup --corner CORNER --samples 0 -j 1` (crossings), with the deck of this note. CPU is user plus system time of that command.

| corner | startup (LSB) | led_unpowered (uA) | startup_reference (%) | unpowered: AVDD first, DVDD first, late reference (pA) | stops | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 4.9e-05 | 7.6e-06 | -0.500 | 7.56, 0.00738, 2.32 | none | 303 |
| ss_hot | 0.00034 | 2.4e-06 | -0.995 | 2.37, 0.0423, 1.74 | none | 269 |
| ss_cold | 0.00011 | 3e-06 | -0.701 | 3.03, 0.00372, 2.39 | none | 317 |
| sf_cold | 2e-05 | 1e-05 | -0.465 | 10.4, 0.00405, 6.25 | none | 305 |
| ff_cold | 3.9e-05 | 6.9e-06 | -0.053 | 6.86, 0.00677, 3.35 | none | 304 |
| ff_hot_low | 3.9e-05 | 4.9e-06 | -0.508 | 4.86, 2.37, 3.45 | none | 287 |
| ss_cold_high | 2e-05 | 3.9e-06 | -0.615 | 3.92, 0.00372, 3.28 | none | 306 |
| fs_hot_low | 9.8e-05 | 1.6e-06 | -0.609 | 1.63, 0.302, 1.43 | none | 296 |
| fs_cold_high | 3.9e-05 | 1.1e-05 | -0.179 | 11.1, 0.00538, 3.94 | none | 317 |
| sf_hot_low | 0.00013 | 1.3e-06 | -0.870 | 1.26, 0.076, 1.04 | none | 277 |
| tt_wcs | 9.8e-05 | 4.9e-06 | -0.528 | 4.9, 0.00649, 2.35 | none | 281 |
| tt_bcs | 3e-05 | 5.9e-06 | -0.473 | 5.91, 0.00833, 2.88 | none | 277 |

Every run finished, with no "timestep too small", and every figure is within its row (0.5 LSB, 1 uA, +/-5 %). The worst are 3.4e-4 LSB (ss_hot), 1.1e-5 uA (fs_cold_high) and -0.995 % (ss_hot). The LED is darkest in the DVDD-first run, whose interval has AVDD at 0 throughout.

## CPU time

| deck | tt | ss_cold |
|---|---|---|
| as committed before this note, LED control on | over 1,177 s; the reference run took about 7 minutes and the AVDD-first run had not ended when the run was stopped at 19.8 minutes | over 1,179 s; the same |
| this note's deck | 303 s | 317 s |

Both were `signoff sim signoff/kohl_sink.toml startup --corner CORNER -j 1` under `/usr/bin/time`, two runs side by side on a machine that other jobs kept busy.

The deck before the LED gained its control (commit ed92c58) took 278 s at tt and 279 s at ss_cold on a quieter machine (doc/notes/bench-transient-cost.md), so the present deck costs what that one did, and the saving is against the committed deck with the control on.

## Stops and 0.25 ns records

Each record is the signoff run deck of its corner, cut after the run in question or holding that run alone, with a pulse source whose corners every 0.25 ns hold the step to 0.25 ns or less over the window (largest step 0.13 ns), run with `ngspice -b`. The LED current is i(vdiode). The shifter nodes of drivers 0, 31 and 62 and of the range latch agreed closely, except nd. The copies holding one run alone kept the reference run's step-control parameters of the trial below (a window from 0 to 2.5 us and none from 10 to 20 us), so their AVDD and DVDD ramps from 10 us ran under the 500 ns limit.

| case | corner | stop | window | reached | LED in window | hold | a, b, xa, xb of driver 0 | nd | moving fastest |
|---|---|---|---|---|---|---|---|---|---|
| DVDD first, whole bench, reference-run trial below | ff_cold | 11.403 us, AVDD 1.01 V, DVDD 1.32 V, code 63 loaded | 11.35 to 11.45 us | 11.5 us | -2.8 to 11.9 pA | 0.6 mV | 1.6 uV, 1.008 V, 0.49 uV, 0.798 V | 45 uV | gb 2.3 V/us, VBN 0.95 V/us, gon and b 0.72 V/us |
| DVDD first alone, no window over the AVDD ramp | ff_cold | 10.659 us, AVDD 0.47 V | 10.60 to 10.70 us | 10.8 us | -0.9 to 2.1 pA | 0.19 V | 10 uV, -5.1 mV, 2.9 uV, -5.1 mV | 0.19 mV | valid 0.88 V/us, b and xb from -6 mV to +80 mV |
| AVDD first alone, at the instant of the earlier stop | ss_cold_high | none | 1.85 to 1.95 us | 2.0 us | -0.03 to 0.03 pA | 0.37 mV | 1.367 V, 17 mV, 0.14 uV, 7 nV | 0.18 mV | sense 2.7 V/us, VBN 1.5 V/us |
| AVDD first alone, same instant | ff_hot_low | none | 1.85 to 1.95 us | 2.0 us | 2.31 to 2.37 pA | 0.56 mV | 1.139 V, 27 mV, 0.80 mV, 0.30 mV | 0.98 mV | sense 1.1 V/us, VBN 1.0 V/us |
| AVDD first alone, the first 50 ns | tt | none | 0 to 50 ns | 100 ns | 55 nA at 2.5 ps, under 3 fA after 0.5 ns | 2 to 26 mV | supplies under 66 mV | | AVDD |

At the instant of the earlier stop (1.90 us into the AVDD-first run, AVDD 1.37 V at ss_cold_high and 1.14 V at ff_hot_low) the guard's lo_a and lo_b sat at 3.6 uV and 3.2 uV (ss_cold_high) and 1.6 mV and 4.8 uV (ff_hot_low), and every shifter was in its reset state. None of the twelve runs of this note's deck stopped there.

## Causes

- Both stops name the bench LED, and neither survives a 0.25 ns limit over its window. The LED is dark at both (12 pA at most), so neither hides a flash.
- In the whole bench, at 11.403 us, AVDD passes 1.0 V with code 63 loaded: every gon follows AVDD (all switches steer to SUM), and the output cascode's gate (gb) and VBN rise fastest. The DVDD-first run there is the same as in this note's deck, which finishes at ff_cold, and only the reference run before it differs, so the stop comes with the solver state that the earlier runs leave, as the KLU pivot order did at ff_cold before (doc/notes/bench-led-junction.md).
- The lone run stopped earlier, at 10.659 us with AVDD at 0.47 V, because its AVDD ramp ran under the 500 ns limit, as the power-up ramps did before the windows (doc/notes/bench-led-junction.md). There the level shifters' b and xb of all 63 drivers and the range latch move together from -6 mV through 0 to +80 mV.
- At the lone run's stop, xb lies between the cascode (on, its gate at DVDD) and the pull-down (off, its gate at s, near 0), and b between the PMOS of the cross-coupled pair (off at AVDD 0.47 V) and the hold transistor (hold at 0.19 V). Only the 40 fF capacitor, the 10 fF shunt and what the PSP models give hold them. PSP 103 puts only 1e-15 S across a channel (`GMIN` in PSP103_macrodefs.include of the kit), under ngspice's pivot tolerance of 1e-13. The guard's lo_a and lo_b and each driver's nd (tens of microvolts to a millivolt in every record) sit between off devices in the same way. We did not trace the singular row itself, because `set ngdebug` wrote 300 MB in the first minute of a window run.
- In the first 2 us of the AVDD-first run the power guard does not hold. Its sense node, pulled up by four 10 um long PMOS, lags AVDD (0.29 V at AVDD 1.37 V, ss_cold_high), so valid follows AVDD and hold stays under 1 mV with DVDD at 0. The switches stay dumped because every level shifter powers up in its reset state (a at AVDD, b at 17 to 28 mV). The note on the level shifter's power-up (doc/notes/driver-level-shifter-power-up.md) has the guard holding throughout the AVDD-first run.
- The LED current that vdiode reads includes the 10 fF shunt on the LED's inner node. Besides the first time step, it shows 20 nA for about a nanosecond at the clock edge that loads code 63 in the DVDD-first run at ff_cold (7.026 us, AVDD at 0), where IOUT moves by 0.1 mV. That falls after the reset release and outside led_unpowered.

## Attempts

The bench's solver options (`cshunt=10f`, `pivrel=0.1`, `abstol=1e-13`, gear, KLU) and the windows of the power-up runs are unchanged. One change to the reference run was tried and dropped:

| change | finished | stopped | CPU |
|---|---|---|---|
| reference run with the windowed sine at twelve cycles a microsecond up to 2.5 us and a 500 ns limit after it, in place of its 10 ns limit (LED control off) | tt, ss_cold, sf_cold | ff_cold: DVDD-first run 11.403 us in, the bench LED named | 287 s (tt), 303 s (ss_cold), 304 s (sf_cold) |

It saved 16 s at tt and 14 s at ss_cold (5 %), and the DVDD-first run that stopped behind it finishes behind the reference run with its 10 ns limit, so the stop came with the solver state that the reference run leaves. The figures are from `signoff sim signoff/kohl_sink.toml startup --corner CORNER -j 1` on a copy of the project with that deck.

## With the stack-node ties

The tie transistors on the stack nodes (doc/notes/bias-stack-node-ties.md) changed the circuit under this deck. In `make corners` its AVDD-first run then stopped with "timestep too small" at ss_cold, 1.951 us in (AVDD 1.17 V), the bench LED named, and at fs, 3.6 V, -20 C, 1.653 us in, its junction named; the other ten corners finished. Copies of the signoff run deck holding that run alone, to 2.1 us at a 0.25 ns limit, ran through both instants (`ngspice -b`, 1.4 to 2.1 us):

| corner | LED | hold | a, b of driver 0 | nd of driver 0 |
|---|---|---|---|---|
| ss_cold | -2.3 to 12.9 pA | 0.27 V at most | a at least 0.84 V, b at most 16 mV | 0.8 mV at most |
| fs, 3.6 V, -20 C | -5.4 to 15.7 pA | rising to 1.51 V at 2.1 us | a at least 1.01 V, b at most 22 mV | 1.8 mV at most |

The LED stays dark and every level shifter in its reset state, so the bench was mended. Copies of the same run to 3 us at the deck's settings stopped at the same instants with KLU and with the Sparse solver, and ran through with the step-control sine's period halved in the first window (steps of 7 to 12 ns), with the default abstol of 1 pA, and with 20 fF in place of 10 fF on every node. The default abstol had let the late-reference run stop at ss_cold before, and 20 fF the whole bench at sf_cold (doc/notes/bench-led-junction.md), so the deck halves the period of the first window, from 0 to 6 us, and keeps 167 ns in the second.

## With unit 0 through the replica

Once unit 0 dumped through the output stage's replica (doc/notes/out-code-zero-supply.md), the DVDD-first run stopped at ff_cold 11.403 us in, in the second window, at the instant of the reference-run trial above. Copies of that run alone to 12.5 us ran through with the second window's period halved to 83 ns, with 20 fF on every node or with the default abstol, and stopped at the same instant with a pivot threshold of 0.5. The deck now runs both windows at 83 ns. In `make corners` every power-up run then finished at all twelve corners, the DVDD-first run at ss, 3.6 V, -20 C among them.
