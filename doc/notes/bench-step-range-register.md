# Step testbench ran its high-range step as a range change

## What failed

With the step testbench starting from the operating point at code 0, the high-range run
showed VBN moving from 0.76 V to 0.95 V during the step and a VCAS kick of 199 mV, while
the low-range run kicked VCAS by under 10 mV.

## Cause

The deck held the driver and range registers with `.nodeset` on the master latch nodes.
The operating point did not keep the range register's node set and settled in the low
range, so the first clock edge of the run switched the range together with the code.
VBN at the start of the high-range run was the low-range level (0.7635 V).

## Fix

The deck sets `.ic` on the master latch nodes instead, which the operating point keeps.
The high-range run now starts with VBN at 0.939 V at tt, and the step measures what it
claims to.
