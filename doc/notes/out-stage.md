# Output stage

The output cascode (MC) is a wide sg13_hv NMOS from SUM to IOUT that carries the whole DAC current. Its gate is driven by a folded-cascode OTA that holds SUM at VSUM, so the unit array sees a fixed drain voltage while IOUT moves over its compliance range. At the top level gb (the OTA output) and gc (the cascode gate) are joined by a wire. The stability testbench opens the loop between them.

## Loop sense

Raising gc raises SUM, because the array current is fixed and the cascode source follows its gate. The OTA must therefore invert from SUM to gb. SUM drives the inverting input M1 and VSUM drives M2. The mirror diode sits on the VSUM side, so the output is taken from the SUM-side cascode MK1.

## Design

- MC is 800 um by 0.45 um in 40 fingers. At 6.4 mA in ss_hot with 0.35 V across it, its gate moves 7.6 mV per 100 mV of drain voltage (gm ro near 13), so it stays in saturation at IOUT = 1.0 V.
- The OTA input pair is PMOS (20 um by 1 um, 4 fingers) with a 10 uA tail, which leaves headroom with SUM near 0.65 V. The folding sinks carry 10 uA each and the PMOS cascode mirror 5 uA a side, so no branch starves at full slew.
- Every bias comes from the 10 uA of ibo through the NMOS diode MNB. One finger of that diode gives 2.5 uA to each of three legs, which set pb (tail and nc source), pc (PMOS cascode gates) and nc (NMOS cascode gates).
- The 1 pF cap_cmim on gb is the dominant pole. The second pole is at SUM, g_m of MC over C_SUM, and is lowest at code 1 of the low range, where MC runs in weak inversion.

| port | direction | function |
|---|---|---|
| sum | inout | source of MC, array current into the block |
| iout | inout | drain of MC, the DAC output |
| vsum | in | reference for SUM from range_bias |
| ibo | in | 10 uA bias current from range_bias |
| gb | out | OTA output |
| gc | in | gate of MC |
| avdd, avss | supply | analog supply |

## Results

Simulated on the netlisted schematic with the unit array emulated at SUM. The stability runs use an ideal current sink of the code current and 2.5 pF of extra capacitance at SUM on top of the devices' own. That covers 63 steering switch drains (W = 4 um, L = 0.5 um), the tails of the steered units and wire. The full-scale change and step runs use an emulated array of 63 cascoded units, with ideal biases, through 63 switches. VSUM is 0.65 V and ibo an ideal 10 uA.

Loop gain by Tian's method, worst over codes 1, 8 and 63 of each range and IOUT of 1.0 and 3.0 V.

| corner | DC loop gain | UGF | PM low range (worst code 1) | PM high range (worst code 1) |
|---|---|---|---|---|
| tt | 74.7 dB | 5.3 to 5.8 MHz | 77.7 deg | 82.6 deg |
| ss_hot | 74.6 dB | 4.2 to 4.7 MHz | 78.8 deg | 83.4 deg |
| ss_cold | 75.0 dB | 5.4 to 5.9 MHz | 79.0 deg | 83.2 deg |
| sf_cold | 75.1 dB | 6.0 to 6.5 MHz | 77.6 deg | 82.4 deg |
| ff_cold | 74.6 dB | 6.4 to 7.1 MHz | 76.5 deg | 81.7 deg |

At code 1, ff_cold, the margin is 79.8, 74.5 and 70.9 degrees for 1.5, 3.5 and 5 pF at SUM, and 74.9 degrees with VSUM at 0.45 V and 3.5 pF. At the crossings ff, 3.0 V, 85 C and fs, 3.0 V, -20 C it is 77.2 and 78.5 degrees.

| figure (high range, 6.4 mA) | tt | ss_hot | ss_cold | sf_cold | ff_cold |
|---|---|---|---|---|---|
| full-scale change, IOUT 1.0 to 3.0 V | 0.043 % | 0.039 % | 0.046 % | 0.046 % | 0.046 % |
| SUM change, IOUT 1.0 to 3.0 V | 8 uV | 8 uV | 8 uV | 7 uV | 8 uV |
| SUM error against VSUM | 0.09 mV | 0.04 mV | 0.03 mV | 0.14 mV | 0.17 mV |
| step 0 to 63 to 0.5 LSB, high range | 290 ns | 294 ns | 312 ns | 295 ns | 265 ns |
| step 0 to 63 to 0.5 LSB, low range | 287 ns | 320 ns | 304 ns | 286 ns | 260 ns |
| AVDD current, ibo included | 37.4 uA | 37.3 uA | 37.1 uA | 37.4 uA | 37.5 uA |

The output resistance at IOUT is about 700 kohm. Drain leakage of MC sets it, not SUM, which moves by less than 10 uV.

## Code 0 and the full-scale step

At code 0 no current flows through MC, so SUM floats up to 0.7 to 0.9 V and the OTA drives gb to within 10 mV of AVSS. On a step to full scale the array pulls SUM to ground within a nanosecond and the units' cascodes leave saturation until gc has slewed back to about 1.6 V at 10 uA into the gb capacitance. SUM stays below 0.1 V for 140 to 180 ns of the 260 to 320 ns settling time. The step testbench should watch the VCAS and VBN kick during that interval. A clamp on gb that would have shortened it cost too much loop gain, as the note on the low clamp on gb explains.
