# False LED overshoot on a step up

## What failed

After the code-zero repair, the step testbench at tt reported an LED peak 18.7 % above
the final level on the low-range step from code 0 to 63.

## Cause

The deck limited the time step to 10 ns. When IOUT slews down the bench LED's 30 pF and
the diode then takes over within about 1 ns, and with steps of 9 to 10 ns the
integration carried IOUT 12 mV past its final level, which the diode turned into the
peak. The same 1 us run with a 0.5 ns or a 1 ns step limit shows no peak at all
(1.5965 mA against a final 1.5956 mA), with 2 ns it shows 1.7 % and with a tighter
`trtol` alone 5 %.

## Fix

The step deck limits the time step to 1 ns. A run of both ranges takes a few minutes
longer.
