# Full scale and range ratio on a shared AVSS return

## What failed

A resistance in AVSS that the array's sources share with the master diode's source moves both full scales and the range ratio. With 1 ohm at tt the range ratio falls to 3.909, below the 3.92 of the range_ratio row, and the high-range full-scale error reaches -4.14 %. INL does not move. The DAC's benches cannot show this, because the array is extracted with capacitance only and every source returns to node 0 with the master's.

## Cause

The master diode in range_bias sets VBN from its own VGS, above its own source. The units copy VBN above theirs. When the array's full-scale current flows through a resistance R that the master's 10 or 40 uA does not see, the units' sources sit I_FS R above the master's, so each unit's VGS is short by that much and its current falls by (gm/ID) I_FS R. The master's VGS is referenced to a different ground from the units'.

Steering keeps the array's current constant at every code, so the drop is the same at every code and INL stays put while full scale moves. The high range carries four times the current at about half the gm/ID (5.74 /V against 10.10 /V, the unit probe of the linearity bench at tt), so its full scale moves about 2.2 times as far as the low range's and the ratio falls. The estimate (gm/ID) I_FS gives 3.67 %/ohm (high) and 1.62 %/ohm (low), against the 3.63 and 1.62 %/ohm recorded below.

## Figures

`make avss-return` runs bench/linearity_array_return.sp, the linearity deck on a static core whose array returns to ground through {ravss} while the master, the output stage and the steering pairs stay on node 0. Both are typed out by bench/fixture.tcl from bench/linearity.sp and spice/dac_analog.spice. The figures below are from the `make avss-return` run of the present design at tt without mismatch, with the unit array extracted (merged fingers) and the other blocks from their schematics, recorded in doc/avss_return_tt.txt. At 0 ohm the bench gives the same full scale and ratio as the linearity bench (`signoff sim signoff/kohl_sink.toml linearity --corner tt --samples 0`).

| ravss | fs_error_low | fs_error_high | range_ratio | max INL low, high |
|---|---|---|---|---|
| 0 | -0.284 % | -0.499 % | 3.9913 | 1.6e-5, 8.7e-6 LSB |
| 0.1 ohm | -0.449 % | -0.879 % | 3.9827 | 9.7e-6, 3.9e-5 LSB |
| 0.3 ohm | -0.777 % | -1.628 % | 3.9657 | 4.5e-6, 1.3e-4 LSB |
| 1.0 ohm | -1.904 % | -4.138 % | 3.9089 | 4.8e-5, 4.6e-4 LSB |
| shift per ohm (least squares) | -1.62 % | -3.63 % | -0.0822 (-2.06 %) | |

The response is close to linear. Over the first 0.1 ohm the figures fall 2 to 5 % faster than the fitted slope, mainly because the drop shrinks with the current it takes away.

The same bench at the other CI corners, from `signoff sim bench/avss_return/avss_return.toml avss_return --corner ss_hot,ss_cold,sf_cold,ff_cold --samples 0 --at ravss=0,0.1,1.0 -j 2`, follows the unit's gm/ID:

| corner | gm/ID high | range_ratio at 0, 0.1, 1.0 ohm | fs_error_high at 0, 1.0 ohm | ratio shift at 0.1 ohm |
|---|---|---|---|---|
| ss_hot | 4.90 /V | 4.0019, 3.9945, 3.9309 | -0.99 %, -4.12 % | -0.185 % |
| ss_cold | 6.14 /V | 3.9822, 3.9730, 3.8946 | -0.70 %, -4.56 % | -0.231 % |
| sf_cold | 6.23 /V | 3.9807, 3.9714, 3.8918 | -0.47 %, -4.39 % | -0.234 % |
| ff_cold | 6.53 /V | 3.9767, 3.9669, 3.8836 | -0.05 %, -4.17 % | -0.246 % |

## Fix

The design is unchanged. The floor plan returns the master's source through the array's AVSS grid by a sense line of its own, so the only resistance the two share is that of the grid between the sense point and the units, and the datasheet limits what the integration may add there. The limit and its derivation are in doc/unit_array_layout.md (AVSS return of the master diode): 0.87 ohm holds the full-scale and range-ratio rows at tt, and 0.08 ohm keeps the ratio within 0.2 % at every corner run. `make avss-return` records the figures again after a change to the bias or the array.
