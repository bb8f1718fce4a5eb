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
| rep | inout | source of the code-0 replica MR, where driver 0 dumps unit 0 |
| dump | inout | dump line, return of the replica's diode MRd |
| on, off | in | driver 0's SUM and dump gates, which move the OTA input from the replica to SUM |
| avdd, avss | supply | analog supply |

## Results

The stage was first tuned on decks that emulated the array at SUM. Those decks are not kept, so their figures are not repeated here. The figures that stand come from the committed benches on the whole analog core:

- bench/stability.sp breaks the loop between gb and gc and prints the phase margin, unity-gain frequency and DC gain for codes 1, 8 and 63 of each range at IOUT of 1.0 and 3.0 V (rows booster_pm_low and booster_pm_high).
- bench/compliance.sp prints the full-scale change and the SUM shift from IOUT = 1.0 to 3.0 V (row fs_change).
- bench/step.sp prints the settling time of each range (rows settle_low and settle_high).

Their values at the CI corners are in the README results table, from the CI run, and at the crossings in doc/corners.md, from `make corners`. All are from the schematic netlists.

## Code 0 and the full-scale step

At code 0 no current flows through MC. The OTA then senses the source of MR, a replica of MC at 1/63 of its width that carries unit 0, and holds gc at its full-scale level, so a step to full scale does not wait for gc to slew up from AVSS (the notes on the SUM collapse and on the AVDD overhead at code 0). A clamp on gb would also have spared that slew, but it cost too much loop gain, as the note on the low clamp on gb explains.
