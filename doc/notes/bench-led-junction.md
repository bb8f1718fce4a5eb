# Start-up bench stopping in the bench LED

## What failed

The start-up bench stopped with "timestep too small" in the bench LED at ss, 3.6 V, -20 C, in the run where AVDD comes up first (20 ns step limit). With the output stage and bias repairs of the full-scale step in place, it stops in its first run instead, the reference run with the supplies present from the start, 2.4 to 3.6 us into it, when the output has long settled at code 63 of the high range. This happens at tt, ss_cold, sf_cold and ff_cold (`signoff sim signoff/kohl_sink.toml startup dac_steps --corner tt,ss_hot,ss_cold,sf_cold,ff_cold`). The bench finishes at ss_hot and at ss, 3.6 V, -20 C.

## What was tried

- The LED had 1 pF of junction capacitance behind its 10 ohm series resistor, a 10 ps pole far below the time step, and 30 pF across the whole. Removing the 1 pF mended the first case.
- The 30 pF now sits across the junction, behind the series resistance, as the junction capacitance of a real LED does, and vdiode reads the diode alone. The bench then finished at ss, 3.6 V, -20 C, but not at the four corners above.
- A step limit of 5 ns in place of 10 ns, and Backward Euler (`maxord=1`) in place of the second-order Gear method, both stopped at the same instant to within 10 ns. A limit of 2 ns in the reference run and 5 ns in the power-up runs finished at tt and ff_cold, but stopped at ss_cold and sf_cold at the same instant as before, and took three times as long. A junction capacitance of 1 pF beside the 30 pF, or a 1 Tohm shunt on every node, each finished at tt (the shunt at ss_cold too) and stopped at the cold corners. A run that ends just before that instant shows every node of the output, the bias and the LED settled.

The failure does not follow the integration method or the step, so it is not yet traced. The start-up rows stay on the pending list.
