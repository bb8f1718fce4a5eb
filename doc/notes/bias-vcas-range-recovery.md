# Full scale after a range change at code 63

A range change from code 63 low to code 63 high dips the LED and then brings it back in two parts: a fast one, as the bias loops set VBN, and a tail over microseconds, which we take to be VCAS settling on its 48 pF holding capacitor, the unit current following it through the source's output conductance (the deck does not print VCAS). The range_settle row only looks at code 16 high, where the same fraction is a quarter as many LSBs, so it settles in 0.12 us or less.

`make range-recovery` (bench/range_recovery.sp, schematic blocks with the extracted array, no mismatch, into doc/range_recovery.txt) records the change at full scale at the five CI corners, against the level 4.6 us after the change:

| corner | settles to 0.5 LSB | error 1 us after | error 2 us after | lowest point |
|---|---|---|---|---|
| tt | 0.613 us | -0.22 LSB | -0.023 LSB | -0.95 LSB |
| ss_hot | 0.845 us | -0.39 LSB | -0.068 LSB | -6.93 LSB |
| ss_cold | 0.790 us | -0.32 LSB | -0.037 LSB | -1.61 LSB |
| sf_cold | 0.579 us | -0.19 LSB | -0.016 LSB | -0.96 LSB |
| ff_cold | 0.452 us | -0.12 LSB | -0.007 LSB | -0.79 LSB |

The LSB is the high range's, 101.6 uA. At tt the level 4.6 us after the change, 6.3688 mA, is the static core's code 63 high at the LED (6.3689 mA from the model bench's sweep), so the tail has run out by then.

Every corner settles within the 1 us of the range_settle row, so no circuit change was made. A bench that reads a high-range level soon after a range change reads it low, which is why the model bench reads the high range 3.5 us after its range change (doc/notes/bench-model-parameters.md).
