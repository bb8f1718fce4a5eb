# Mismatch profile of CI's seeds above its band

## What failed

The low-range INL spread of the 200 samples at CI's seeds (seeds 1 to 200, tt, present design) lies at 1.125 of the unary prediction as a mean over codes 8 to 55, above the 99 % band of that mean for 200 independent units, 0.915 to 1.080 (`make profile`, doc/profile_tt.txt). From code 14 to 44 the spread sits above the band of each code, at up to 1.24 of the prediction at code 24. Seed sets 2, 3 and 4 give 1.021, 0.980 and 1.038, inside the band.

## Cause

The draws of that set, not the circuit. The same 200 samples swept with the units switched in a shuffled order (`make profile-order`, doc/profile_order_tt.txt) give 1.041. Each sweep, summed again from its own unit steps in the other sweep's order, gives the other sweep's INL within 2e-5 LSB, so a unit's current does not depend on which other units are on. An effect that grows with the code in thermometer order would have stayed at the same codes in the shuffled sweep. It moved with the units instead.

## Fix

None in the design, and the band stays as it is: the set of CI's seeds remains a missed record. To keep the comparison fair, the shuffled core keeps every instance of the plain one in its order, so each sample draws the same devices, and its full scale must equal the plain sweep's (2.5e-10 at worst here). Bit 0 must stay first in any such order, because its gates also move the booster's sense from the one-LSB replica to SUM. With bit 0 later, the booster would regulate the replica rather than SUM over the codes before it (read from the out_stage schematic, not simulated).
