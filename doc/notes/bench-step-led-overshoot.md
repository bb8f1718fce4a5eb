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

## Step control on the LED current

The step deck now makes the step control follow the LED current (a 1 uF capacitor on the seventh power of that current, as in the pulse testbench, doc/notes/bench-pulse-led-peak.md) and holds the step to 5 ns instead of 1 ns. At tt every figure of the deck lies within 3 % of the 1 ns deck's and the run takes 3.0 instead of 6.7 minutes on a loaded machine (`signoff sim signoff/kohl_sink.toml step --corner tt`). At the other CI corners the kicks, tails and settling times move by less than 2 %, and the 0 to 63 peaks drop where the 1 ns deck still ran past the LED's knee: up_peak_high reads 2.17 % at ff_cold at worst, against 3.21 % at ss_cold with 1 ns (`signoff sim signoff/kohl_sink.toml step --corner ss_hot,ss_cold,sf_cold,ff_cold`). The high-range VCAS kick at the crossing ff, 3.0 V, 85 C reads 19.89 mV against 19.77 mV (`signoff sim bench/crossings/crossings.toml step --corner ff_hot_low --samples 0`).
