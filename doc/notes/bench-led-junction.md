# Start-up bench stopping with "timestep too small"

## What failed

The start-up bench stopped with "timestep too small" in the bench LED at ss, 3.6 V, -20 C, in the run where AVDD comes up first (20 ns step limit). With the output stage and bias repairs of the full-scale step in place, it stopped at tt, ss_cold, sf_cold and ff_cold (`signoff sim signoff/kohl_sink.toml startup --corner tt,ss_hot,ss_cold,sf_cold,ff_cold`) and finished at ss_hot and at ss, 3.6 V, -20 C.

## First trials

These read the failing instant as one of the reference run, in which the output has long settled at code 63 of the high range. That reading was wrong (see below).

- The LED had 1 pF of junction capacitance behind its 10 ohm series resistor, a 10 ps pole far below the time step, and 30 pF across the whole. Removing the 1 pF mended the first case.
- The 30 pF now sits across the junction, behind the series resistance, as the junction capacitance of a real LED does, and vdiode reads the diode alone. The bench then finished at ss, 3.6 V, -20 C, but not at the four corners above.
- A step limit of 5 ns, Backward Euler (`maxord=1`), a 2 ns / 5 ns limit, 1 pF of junction capacitance beside the 30 pF, and a 1 Tohm shunt on every node: each finished at one or two corners and stopped at the others.

## What the run logs show

The reference run always finishes. The stops are in the power-up runs, while the supplies ramp or with the reference still off: at tt the late-reference run stopped at 2.768 us, with AVDD at 1.82 V, the sink off, the LED carrying 2.9 pA and its cathode (IOUT) at 3.39 V. A copy of that run ending 10 ns before the stop shows no node moving faster than 30 mV/us.

The element that the message names is not the cause. A copy of the ff_cold late-reference run with a 300 ohm resistor in place of the LED diode stopped at the same instant to within 2 ns, naming the LED's junction node. At ff_cold the stop came as the 63 drivers' level shifters flip together (node b falling at 1.4 V/us, AVDD at 1.91 V, DVDD at 0.64 V), but that is one corner's run.

## Changes and the corners they cover

Each is a whole start-up bench at the five CI corners unless it says otherwise.

| change | finishes at | stops at |
|---|---|---|
| before | ss_hot | tt, ss_cold, sf_cold, ff_cold |
| 1 Gohm across the LED junction (a real LED's leakage) | tt, ss_hot | ss_cold, sf_cold, ff_cold |
| that, and 10 fF on every node (`cshunt`) | tt, ss_cold, sf_cold, ff_cold | ss_hot |
| that, with 5 fF | ss_cold | tt, ss_hot, sf_cold, ff_cold |
| that, with 20 fF | tt, ss_hot, ss_cold, ff_cold | sf_cold |
| 10 fF and `itl4=100` | tt, ss_cold, sf_cold, ff_cold | ss_hot, at the same instant |
| 1 Gohm only, and 1 Mohm from the out_stage replica node `rep` to AVSS | tt | ss_hot, ss_cold, sf_cold, ff_cold |

Late-reference runs alone, ff_cold and ss_cold: `rshunt` of 1 Gohm finished at ff_cold only, 10 Gohm at neither; the Sparse solver in place of KLU, `gmin=1e-10` and the trapezoidal method did not mend ff_cold.

The stop moves with every small change. The bench keeps the 1 Gohm leakage, which a real LED has and whose 2 nA at 2 V lies outside vdiode (1e-4 LSB of the low range), and the 10 fF, which stands for the wiring that the schematics lack and gives the most corners. The start-up rows are measured at tt, ss_cold, sf_cold and ff_cold and stay on the pending list for ss_hot.

## Traced at ss_hot

With Rin at 11 kohm and 44 pF on VCAS, the stop at ss_hot is the one that stays put: 3.351 us into the late-reference run of the whole bench, 2.937 us in a copy of that run alone, the same in every repeat. A copy of the lone run that ends 0.5 ns before the stop shows what happens there. Every driver's level shifter came up with the supply in the state opposite to reset: its node b rose with AVDD and a stayed near 0.3 V, because the cross-coupled PMOS pair decides the state while DVDD is too low for the pull-downs. When DVDD reaches 0.70 V (AVDD 1.76 V), the reset path (s at DVDD, the pull-down and its cascode on b) overcomes the pair, and all 63 level shifters flip together, b falling at 5.9 V/us. ngspice stops in that flip. At ff_cold the stop of the first trials fell on the same flip (b falling at 1.4 V/us, AVDD 1.91 V, DVDD 0.64 V). While DVDD is low the power guard holds every gon low, so the wrong state reaches no switch: where the bench finishes, the LED carries at most 0.2 pA with DVDD at 0 (led_unpowered).

The next thing to try is in the circuit, not the bench: a level shifter that powers up in its reset state (a small capacitor from a to AVDD and from b to AVSS, or a skew of the cross-coupled pair), so that no flip comes with DVDD. That also makes the drivers' power-up state a property of the design rather than of the ramp.

That last paragraph's reading of the guard was wrong for this run: with both supplies rising together, hold stayed low through the whole ramp at ss_hot (doc/notes/driver-level-shifter-power-up.md), so nothing held the SUM gates low while the shifters sat in the steering state.

## The level shifter mended, and the trials after it

Each row is a whole start-up bench at the five CI corners (`signoff sim signoff/kohl_sink.toml startup --corner tt,ss_hot,ss_cold,sf_cold,ff_cold`), with 1 Gohm of LED leakage and 10 fF on every node unless it says otherwise.

| change | finishes at | stops at |
|---|---|---|
| hold pulls b low (no capacitor) | tt, ss_cold, ff_cold | ss_hot (3.335 us, late reference, as hold falls), sf_cold (1.573 us, AVDD first, with the power guard's chain and the booster moving) |
| that, and `abstol=1e-10` | tt | ss_hot, ss_cold, sf_cold, ff_cold |
| that, without the 10 fF (ss_hot, sf_cold, ff_cold only) | ss_hot | sf_cold, ff_cold |
| hold on b, and the LED junction as a behavioural current with the diode's equation | tt, ss_cold, ff_cold | ss_hot, sf_cold; the message names the junction node instead of the diode |
| the design before, with that behavioural junction | tt, ss_cold | ss_hot, sf_cold; ff_cold's reference run lost its operating point |
| 40 fF from b to AVSS and hold on b (the design now) | tt, ss_hot, ss_cold, sf_cold | ff_cold: the AVDD-first run, 1.534 us in |
| that, with the behavioural junction | tt, ss_hot, ss_cold, sf_cold | ff_cold, at the same instant |
| that, with the Sparse solver in place of KLU | tt, ss_hot; stopped before the end | sf_cold: the reference run's operating point failed |
| that, with a 100 ns step limit in the power-up runs | ss_hot | tt, ss_cold, sf_cold, ff_cold |
| that, with 10 Mohm of LED leakage in place of 1 Gohm | tt, ff_cold; stopped before the end | sf_cold (15.03 us, late reference, as the reference ramp ends) |

The ff_cold stop was first read as one of the DVDD-first run, with AVDD at 0 and nothing in the circuit moving, and the same run in a deck of its own was said to finish. Both readings were wrong. The stop is in the AVDD-first run, 1.534 us in, with AVDD at 1.10 V while the booster and the power guard move, and with `set ngdebug` the solution is nan at every retry (see the next section).

The design keeps the capacitor and the hold transistor, which give the drivers a defined power-up state, and the bench keeps the diode LED, 1 Gohm and 10 fF. After these trials, the three rows are measured at tt, ss_hot, ss_cold and sf_cold and stay on the pending list for ff_cold, with their best figures from the four corners where the bench finishes.

## The KLU pivot order

ngspice's KLU keeps the pivot order of its last full factorisation and re-pivots only on an exactly zero pivot, so a pivot that has become tiny but not zero gives a nan solution at every retry and the step shrinks to nothing. That is the ff_cold stop above. Each row below is a whole start-up bench (copies of the signoff run folder of `signoff sim signoff/kohl_sink.toml startup`, run with ngspice alone) with the design and bench of the table above.

| change | finishes at | stops at |
|---|---|---|
| `pivrel=0.1` (default 1e-3) | tt, ss_hot, sf_cold, ff_cold | ss_cold: the late-reference run, 2.147 us in, the LED junction nan |
| `pivrel=0.3` | ff_cold | ss_cold, at the same instant |
| `pivrel=0.1` for the AVDD-first run alone, 1e-3 for the others | ff_cold | ss_cold, at the same instant |
| the late-reference run second, at 1e-3, then `pivrel=0.1` | (not run to the end) | ss_cold, at the same instant |
| the Sparse solver for the three power-up runs, with 1e-3 or 0.1 | ff_cold | ss_cold, at the same instant |

The whole bench with `pivrel=0.01` stopped there too. Run in a deck of its own at ss_cold, the late-reference run stopped at the same instant with pivrel 1e-3, 0.1 and 0.5 and with `pivtol=1e-20`, stopped 6 us in with `reltol=1e-4`, and finished with a 10 ns step limit or with `abstol=1e-13`. With the sink off the LED junction carries picoamperes, under the default abstol of 1 pA, so its current converges to no digit. The AVDD-first run at ff_cold alone finished with the default pivrel, so the pivot order that fails there is the one left by the reference run before it; `abstol=1e-13` without `pivrel` still stopped at ff_cold (14.75 us in).

The deck now has `pivrel=0.1 abstol=1e-13`, and the bench finishes at all five CI corners with the three rows met: error 3.4e-4 LSB (ss_hot), LED current with DVDD at 0 of 1.8e-7 uA (sf_cold) and a reference error of -0.99 % (ss_hot), against 0.5 LSB, 1 uA and +/-5 %.

The 20 ns step limit of the power-up runs is still needed. With the same options, a 50 ns limit stopped at ss_cold (1.95 us into the AVDD-first run, and 16.8 us into a later run) and a 100 ns limit at all five corners, each naming the LED diode.

The power-up runs now hold a step of 14 to 25 ns only in two windows, around the ramps and the LED turning on, and take up to 500 ns in the wait (doc/notes/bench-transient-cost.md). With fine steps only while a supply or the reference ramps and a 100 ns limit elsewhere, the DVDD-first run at tt stopped 15.33 us in, as the LED turns on after the AVDD ramp. Steps of up to 35 ns inside the windows stopped the late-reference run at tt (16.29 us) and at ss_cold (2.145 us). Each stop named the LED diode.

The bench at the seven crossings as well as the five CI corners, with the bench LED's step control off and led_unpowered read over every power-up run, is in doc/notes/bench-startup-crossings.md.
