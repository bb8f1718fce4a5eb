# Channel charge of the SUM switch on a step down

## What failed

With the booster repaired for code 0, a step from code 63 to code 0 still sent a peak
of 26 % above the code-63 level into the bench LED in the low range at tt. The range
change from code 63 low to code 16 high peaked at 1.94 mA against the 1.7 mA row.

## Cause

When a unit is dumped, its SUM switch (4 um / 0.5 um) turns off last, and almost all of
its channel charge leaves through the SUM side, because the tail is held by the dump
switch that is already on. Sixty-three switches release their charge into SUM together,
and the output cascode passes it to the LED.

## Fix

Every switch_driver carries a dummy NMOS (2 um / 1.0 um, drain and source both on SUM)
with the SUM switch's channel area and SUM-side overlap. Its gate is the level shifter
output that drives the SUM gate stage, so it swings between 0 and AVDD opposite to the
SUM gate and at the same moment, and takes back the charge that the switch lets go. A
dummy driven from the SUM gate through an inverter would act after the peak.

| figure (tt) | before | with the dummy |
|---|---|---|
| LED peak on 63 to 0, low range | +25.9 % | +0.08 % |
| LED peak on 63 to 0, high range | | +0.07 % |
| range_change_peak | 1.94 mA | 1.61 mA |

Figures from `signoff sim signoff/kohl_sink.toml step --corner tt` and
`signoff sim signoff/kohl_sink.toml dac_steps --corner tt` on the schematic, before the
range-edge charge packet was added. The high-range step down was not measured on its
own before the dummy, because that run still started as a range change.
