# VCAS replica lost its range tracking

The wide-swing VCAS uses a diode-connected cascode replica over a triode device whose gate is VCAS. Its first version failed twice.

The triode device was first drawn at 1 um / 4 um, far too weak, and put the unit source drain at 1.09 V, leaving the master cascode in triode. It is now 4.8 um / 2 um.

The VSUM and VGOFF branch then returned a constant 20 uA into the same triode device. Because the replica current no longer scaled with the range, the unit source drain fell from 0.35 V in the low range to 0.34 V in the high range instead of rising, and the low-range source sat at its knee (low full scale 3 % short). The VSUM branch now carries 5 uA or 20 uA with the range, so the replica switch keeps one density, and the VSUM resistor is 39 kohm in the low range and 10.7 kohm in the high range (a switch shorts the lower part) so the step above the source drain stays near 0.2 V. A fixed 10 uA into the same node keeps the drain step between the ranges to about 0.09 V (0.28 V low, 0.37 V high at tt), in line with the source's saturation voltage.
