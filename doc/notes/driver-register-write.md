# Driver register that could not be written to dump at ss_cold

## What failed

The first version of the lean driver register (transmission gates with 0.15 um / 0.5 um
keepers) passed dac_steps at tt and ff_cold, but at ss_cold (DVDD 1.08 V, -20 C) every
unit that had been steered stayed steered: after code 63 in the low range, codes 16, 1
and 40 in the high range all gave the high range's full scale, 3 code errors of up to
62 LSB, until reset cleared the registers. Loads from 0 to 1 had worked.

## Cause

Dumping a unit writes s high in the slave through the PMOS of its transmission gate,
fed by the master's NAND pull-up, against the slave keeper's NMOS, which holds s low.
At ss_cold and 1.08 V both PMOS in that path are weak against the NMOS keeper, and the
slave stayed put. A write of a 1 into the master is driven by the logic output itself,
so it did not show.

## Fix

Keepers 1 um long instead of 0.5 um, and the master NAND's data pull-up and the slave's
transmission gate 0.6 um wide instead of 0.3 um (`place::register` in
`xschem/place.tcl`, shared by switch_driver and range_latch).
