# Bench LED stopping power-up runs

## What failed

The start-up bench stopped with "timestep too small" in the bench LED at ss, 3.6 V, -20 C, in the run where AVDD comes up first (20 ns step limit). With the output stage and bias repairs of the full-scale step in place, it stopped again at ss_cold, sf_cold and ss at 3.6 V and -20 C, this time in the first run, at 3.6 to 3.8 us, when the output had long settled at 6.36 mA. A shorter step limit (5 ns) stopped at the same instant.

## Cause

The LED was a diode with 1 pF of junction capacitance behind its 10 ohm series resistor, and 30 pF across the whole. The 1 pF behind 10 ohm is a 10 ps pole, far below the time step, and it stopped the first runs. Without it, the junction node had no capacitance at all and was held only by the diode's steep exponential and the resistor, and Newton lost that node in steady state at the slow corners.

## Fix

The 30 pF sits across the junction, behind the series resistance, as the junction capacitance of a real LED does, and the junction has no capacitance of its own. vdiode is in series with the diode alone, so the LED current is still read apart from the capacitor's current. The start-up bench then finished at ss, 3.6 V, -20 C (`make corners`, doc/corners.md), and at every CI corner in the CI run.
