# Range change through the bias lines

## What failed

On a change from code 63 low to code 16 high, VBN has to rise by 0.18 V and VCAS by
0.19 V (tt). VBN carries about 6.5 pF of unit gates and VCAS, with its new MIM
capacitor, about 43 pF. The leg currents that switch in (30 uA for the master, 7.5 uA
for the VCAS replica) would take about 40 ns to move VBN and about 1 us to move VCAS.
Before the charge packet, with 30 pF on VCAS, the LED fell to 0.41 mA after the change
and stayed under 1.5 mA for about 100 ns.

## Fix

An inverter in range_bias drives a node (kick) that follows the range bit from rail to
rail, and two MIM capacitors couple it to VBN (0.35 pF) and VCAS (2.6 pF). Each carries
a charge of AVDD times its capacitance on the range edge, sized for the tt level step
against the node's load, and takes it back on the way down. Nothing draws static
current. The bias loops correct the remainder, which grows with AVDD and the process
spread of the level steps.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| range_settle, to 0.5 LSB of code 16 high | 0.126 us | 0.079 us | 0.120 us |
| range_dip, lowest LED current | 0.80 mA | 0.71 mA | 0.87 mA |
| range_change_peak | 1.703 mA | 1.633 mA | 1.761 mA |

Figures from `signoff sim signoff/kohl_sink.toml dac_steps --corner CORNER` on the
schematic.

## Open

With the 10 pF estimated on IREF, range_change_peak at tt rises from 1.61 mA to 1.70 mA. The
cascode gates of the switched legs (casw) fall from AVDD to the IREF level on the edge
and push about 0.3 pC into IREF. With the pin capacitance the IREF loop (Rin and the
input diode) takes some hundreds of nanoseconds to recover, and the mirror gate vbp
dips by up to 40 mV, so every PMOS leg carries more current for a while and VBN rises
12 mV above its final level. The same run without the IREF capacitance peaks at
1.609 mA. A stronger kick inverter with 0.43 pF on VBN shortens the dip (0.92 mA) but
raises the peak to 1.73 mA, so it was not kept.

Two further trials at tt were run on copies of the dac_steps deck and not kept:

- A 0.12 pF or 0.25 pF capacitor from rng_b into IREF, to take back the casw charge,
  raised the peak to 1.78 mA and 1.86 mA, because vbp follows IREF down.
- A 0.07 pF or 0.13 pF capacitor from kick into vbp removes the peak (1.596 mA, the
  level before the edge), since part of the vbp dip comes from the switched legs' mirror
  devices leaving triode, whose gate-drain capacitance pulls vbp down. The charge left
  on IREF then lifts vbp by about 8 mV for microseconds and holds the LED 4 % to 7 %
  low, which would miss the settling row.

Both effects come from switching the legs at the cascode gate, which hangs on the IREF
pin. A cascode gate node of their own, away from the pin, together with a small packet
on vbp is the next thing to try.

## Fix

The IREF loop's recovery is set by its conductance against the pin's 10 pF, and Rin
divides it: with the input diode's gm, the node sees about gm / (1 + gm Rin). Rin
halved from 22 kohm to 11 kohm (the input cascode's gate now 0.11 V below vbp, the pin
about AVDD - 1.2 V) makes the IREF node about 2.5 times faster. range_change_peak then
read 1.608 to 1.680 mA over the five CI corners with 40 pF on VCAS, and 1.676 mA at
sf_cold and 1.658 mA at ff_cold with the 44 pF that VCAS now carries
(`signoff sim signoff/kohl_sink.toml step dac_steps --corner ff_cold,sf_cold`). The same
change mends the static-core difference (doc/notes/bias-reference-range-tail.md). With
40 pF the VCAS kick of the high-range full-scale step read 20.4 mV at ff_cold against
our 20 mV row, with 11 or 16 kohm alike, so VCAS has 44 pF: 18.9 mV.

VCAS has since grown to 48 pF with a 2.85 pF packet, for the kick at the ff, 3.0 V, 85 C crossing (doc/notes/bias-vcas-kick-crossing.md).
