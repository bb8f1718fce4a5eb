# Range switch kicked the reference

The switched mirror legs were first turned off at the mirror gate, with the gate line pulled to AVDD in the low range. On a change to the high range the 2 pF of gate on that line was dumped into vbp, which jumped by 0.24 V, turned every leg off for about 0.4 us and pulled the iref pin up by the same amount. ngspice stopped with "timestep too small" at node iref.

The legs are now switched at their cascode gates. The mirror gates stay on vbp at all times, and only about 0.3 pF of cascode gate moves, so the kick on iref falls to about 0.1 V and recovers within 0.3 us. The pass switch is 1 um / 2 um to soften the edge further.

A transient with a 0.1 us maximum step at ff_cold still fails at the instant the power guard releases the range, because the bench's ideal 10 uA sink leaves iref with only gate capacitance. Such a bench needs either a 20 ns maximum step around the supply ramps or the pin's pad capacitance (10 pF was enough).
