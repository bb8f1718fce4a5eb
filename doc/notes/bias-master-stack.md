# Master stack skewed the range ratio

The first master diode was four series devices of the unit's 1.2 um length, sized for the unit's current density. The range ratio came out at 3.86 to 3.89 at every corner (about -3 %), with the low range right and the high range low.

The cause is drain-induced barrier lowering. The 1.2 um unit sees its full 0.3 to 0.4 V drain voltage and gains a few millivolts of threshold from it, while the stack behaves as one 4.8 um device and gains almost nothing. The master then reads about 6 mV high in threshold, and the error it passes to the units scales with gm/ID, which halves between the ranges. A single 1.2 um master gave a ratio of 4.00 to 4.02 but has only 11 um^2 of gate.

The fix keeps the four-device stack and lengthens each finger to 1.3 um. The kit's threshold falls slightly with length, which offsets the missing DIBL. With W trimmed to 39.47 um for full scale at tt, the ratio is 3.98 to 4.01 over the five corners.
