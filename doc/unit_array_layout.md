# Unit array layout

The 63 units of the sink array are drawn in Magic by `layout/unit_array.tcl` on a grid of 8 x 8 sites, with the spare site and a ring of 36 dummy sites tied off around it. Each site holds one unit cell, its sg13_hv_nmos source (24 um / 1.2 um, four fingers) below its cascode (40 um / 0.5 um, ten fingers), and a substrate tie along its lower edge. `make layout` writes build/layout/unit_array.gds, and `signoff run signoff/unit_array.toml` checks it with DRC, LVS and extraction.

![Unit array up to Metal3](unit_array_layout.png)

The plot is drawn from the built GDS by `make layout-plot` (`layout/plot.py`), with the layers up to Metal3. The tail tracks are the red Metal3 lines, the VBN spine is on the west edge and the VCAS spine on the east edge.

## Floor plan

| item | size |
|---|---|
| site | 13.6 um x 15.6 um |
| sites | 10 x 10 (64 active grid sites, one of them the spare, and 36 dummies) |
| sites alone | 136 um x 156 um |
| block with spines, AVSS bus and pins | 140 um x 168 um, 23,520 um^2 |

Every site is drawn the same way, so each unit sees the same neighbours, wells and metal above it. A dummy differs only in its gates and tail, which are strapped to AVSS on Metal1 and Metal2, and in having no vias up to the VBN and VCAS rows.

The nets are carried as follows.

- **VBN** comes in on a Metal3 spine on the west edge and runs along each grid row on Metal4, at the height of the source gates.
- **VCAS** comes in the same way on the east edge, at the height of the cascode gates.
- **Tails** leave each unit through a Via2 at the top of its site onto a 0.3 um Metal3 track, one track for each grid row at a 0.9 um pitch inside the column, and run down to the pins on the south edge.
- **AVSS** is a Metal5 strap along each grid row and a 9 um TopMetal1 strap down each column, joined by a TopMetal1 bus along the north edge, which holds the pin.

The tails leave one edge, towards the driver bank and its steering pairs.

## AVSS return of the master diode

The master diode in range_bias sets VBN above its own source, and the units copy it above theirs. Any resistance that carries the array's current between the units' sources and the master's source shortens every unit's VGS by I_FS R, which moves both full scales and the range ratio but not INL (doc/notes/bias-avss-return.md). The master's source therefore returns through the array's AVSS grid, not along its own path to the pin. range_bias and the sense line are not drawn yet, so this is the plan for the integration.

- A sense line joins the source of the master stack (the source of its lowest device) to the array's AVSS grid and carries nothing but the master's 10 or 40 uA. Every other AVSS device of range_bias keeps its own return to the pin.
- The sense line lands on the west ends of the Metal5 straps of grid rows r3 and r4, beside the VBN spine. The column straps feed the pin bus on the north edge, so the middle rows sit at about the mean source potential of the units, while the pin bus sits below it.
- Its own resistance carries only the master's current, so it moves full scale the other way and far less: about +0.010 %/ohm (low) and +0.023 %/ohm (high) by (gm/ID) I, an estimate from the probed gm/ID that was not simulated. A few ohms of Metal2 cost under 0.1 %.
- The lower plates of the MIM capacitors below return to AVSS but carry no DC current, so they add nothing to the shared resistance.

The limit on the resistance that the integration may add between the array's AVSS grid and the master's source comes from the shift per ohm recorded by `make avss-return` at tt (doc/avss_return_tt.txt): -1.62 %/ohm of low-range full scale, -3.63 %/ohm of high-range full scale and -0.0822/ohm of range ratio, from 0-ohm figures of -0.28 %, -0.50 % and 3.991. The resistance only lowers full scale and the ratio, so only the lower bounds bind.

| budget | binding figure | largest resistance, tt record |
|---|---|---|
| fs_error_high within +/-5 % | -0.50 % to -5 % | 1.24 ohm |
| fs_error_low within +/-5 % | -0.28 % to -5 % | 2.91 ohm |
| range_ratio within 3.92 to 4.08 | 3.991 to 3.92 | 0.87 ohm |
| range ratio moved by 0.2 % at most | 0.0080 | 0.097 ohm |

Two runs narrow these figures. Starting from the lowest ratio of the 40 mismatch samples at tt in the CI run of commit bac9096 (3.961, extracted array), the ratio row holds up to 0.50 ohm. The same bench at the other CI corners (the corner run in the note) is steepest at ff_cold, where 0.1 ohm moves the ratio by 0.246 % against 0.215 % at tt, so the 0.2 % budget is 0.081 ohm there.

For the datasheet we take 0.08 ohm as the largest resistance between the array's AVSS grid and the master's source. It keeps the range ratio within 0.2 % at every corner run and costs about 0.35 % of high-range full scale at ff_cold, leaving the rows' margins to process and mismatch.

## Holding capacitors

The VCAS and VGOFF holding capacitors and the two range-edge packets in range_bias are cap_cmim squares, with plates on Metal5 and TopMetal1. They cannot sit over the array, whose AVSS grid uses both layers, so they are placed beside it.

| capacitor | value | plate | plate area | place |
|---|---|---|---|---|
| VCAS holding (XCcas) | 48 pF | 179.6 um square | 32,256 um^2 | east of the array against the VCAS spine, south edges level, 11.6 um taller than the array |
| VGOFF holding (XCgoff) | 10 pF | 82 um square | 6,724 um^2 | west, beside range_bias at the corner nearest the driver bank, which takes VGOFF to the dump gates |
| VCAS packet (XCkcas) | 2.85 pF | 43.7 um square | 1,910 um^2 | in range_bias, beside the inverter that drives the kick node |
| VBN packet (XCkbn) | 0.35 pF | 15.3 um square | 234 um^2 | in range_bias, beside the same inverter |
| total | 61.2 pF | | 41,124 um^2 | |

The plates add up to 1.75 times the array's 23,520 um^2, so the array and its capacitors take 64,644 um^2 before range_bias, the driver bank and the spacing round each plate. The areas are those of the plates in the range_bias netlist, not of a drawn layout.

```
                north: AVSS pin bus
+------------+  +-------------+  +------------------+
| range_bias |  |             |  |                  |
| packets    |  | unit array  |  | VCAS holding     |
+------------+  | 140 x 168   |  | 179.6 x 179.6    |
| VGOFF      |  |             |  |                  |
| 82 x 82    |  |             |  |                  |
+------------+  +-------------+  +------------------+
                south: tails to the driver bank
```

The sketch is not to scale.

## Switching order

The thermometer bit of each site is set by `spice/unit_order.tcl`, which the netlist generator (`spice/unit_array.tcl`) and the layout script both read, so the layout and the schematic follow the same order.

- Sites are taken in pairs that are point-symmetric about the array centre, so a linear gradient in x or y cancels over every even-length code prefix.
- Pairs are taken alternately from the inside and the outside of the array (sorted by radius), so a radial gradient does not bow the transfer curve.
- The first member of successive pairs walks round the four quadrants.
- The site at grid row 3, column 3 is left over as the spare and is tied off.

| row | c0 | c1 | c2 | c3 | c4 | c5 | c6 | c7 |
|---|---|---|---|---|---|---|---|---|
| r0 | 7 | 23 | 39 | 60 | 58 | 34 | 18 | 2 |
| r1 | 15 | 55 | 44 | 28 | 33 | 49 | 50 | 10 |
| r2 | 31 | 52 | 20 | 4 | 9 | 25 | 57 | 26 |
| r3 | 47 | 36 | 12 | spare | 1 | 17 | 41 | 42 |
| r4 | 43 | 40 | 16 | 0 | 62 | 13 | 37 | 46 |
| r5 | 27 | 56 | 24 | 8 | 5 | 21 | 53 | 30 |
| r6 | 11 | 51 | 48 | 32 | 29 | 45 | 54 | 14 |
| r7 | 3 | 19 | 35 | 59 | 61 | 38 | 22 | 6 |

Row r0 is at the south edge, next to the tail pins.

## Substrate ties and wide metal

Each site has a 0.6 um hvpsd tie across its full width along its lower edge, with contacts at a 0.8 um pitch under the Metal1 AVSS bar. The ties of a grid row abut into one strip, so every unit lies between two strips 15.6 um apart. The array has no N-well, so every N+ area counts for LU.b.

`make layout-rules` flattens the array, writes build/layout/unit_array.cif from Magic and runs `scripts/layout_rules.tcl` on it. It fails on any LU.b or wide-metal spacing violation, and `make test` runs it.

| rule | limit | drawn array |
|---|---|---|
| LU.b, farthest N+ from a tie | 20 um | 12.8 um (cascode of the north dummy row, which has no tie above it), 0 of 200 N+ areas over |
| Metal1 beside a line wider than 0.3 um | 0.22 um | 0.65 um |
| Metal2 beside a line wider than 0.39 um | 0.24 um | 0.40 um |
| Metal3 beside a line wider than 0.39 um | 0.24 um | 18.55 um |
| Metal4 beside a line wider than 0.39 um | 0.24 um | 5.30 um |
| Metal5 beside a line wider than 0.39 um | 0.24 um | 7.70 um |
| Metal1 to 5 beside a plate over 10 um, run over 10 um | 0.6 um | no such pair |
| TopMetal2 | 5 um | not used |

The planted fault `tests/faults/ties_in_dummy_ring_only.patch` draws the ties only in the tied-off sites. LVS still passes, because the substrate reaches AVSS through the ring, but the rule script reads 39.3 um and 72 N+ areas over 20 um, and the kit's deck in signoff's DRC also flags LU.b.

## Wire lengths and loads

Figures in this section are from the extracted array (`signoff run signoff/unit_array.toml`, capacitance only, netlist in build/signoff/unit_array/netlists/unit_array.spice), summed over every capacitor on each net.

| net | wire inside the array | extracted capacitance |
|---|---|---|
| tail, unit in grid row 0 | 31.6 um of Metal3 and the unit's drain straps | 13.6 to 13.9 fF |
| tail, unit in grid row 7 | 140.8 um of Metal3 and the unit's drain straps | 30.0 to 30.3 fF |
| tail, any unit | | 13.6 to 31.7 fF, 23.8 fF on average |
| VBN | 141 um Metal3 spine and eight Metal4 rows of 124 um | 702 fF |
| VCAS | 141 um Metal3 spine and eight Metal4 rows of 124 um | 657 fF |
| whole array | | 2,936 fF |

A tail adds about 0.17 fF for each um of track to the 8 fF of the unit's own drain straps.

The estimates below are for the wiring outside the array, which stays estimated until the driver bank is drawn. They assume the following floor plan.

- The steering pairs belong to the switch drivers, and the bank of 63 drivers is wider than the 140 um array, so the tails fan out below the south edge to their pairs. Each tail is taken as 150 um of Metal2 at 0.2 fF/um, 30 fF, in spice/top.tcl.
- range_bias sits west of the array, with the IREF pin on the west edge of the block beside the PMOS input diode. About 40 um of 0.5 um Metal2 joins them, which with the kit's extraction coefficients (18.2 aF/um^2 of area and 34.8 aF/um of fringe to substrate) and a 5 um x 5 um pin landing is about 4 fF. The reference sink itself lies outside the block, and its output device and route are taken as 10 pF on IREF in spice/top.tcl.
- VBN reaches its spine from range_bias in about 20 um. VCAS must cross to the east spine, about 170 um of Metal4 along the south edge, some 11 fF. Both are small beside the extracted spines.

## Extracted against schematic

`signoff/kohl_sink.toml` gives the array its layout, so every DAC bench simulates the array extracted from build/layout/unit_array.gds (capacitance only), with the other blocks still schematic. The netlist simulated is build/extracted/unit_array_merged.spice, in which the fingers of each transistor are merged into one device (see Merged fingers below). It holds 200 devices and 1,313 wiring capacitors in place of the 100 unit_cell instances. The schematic figures come from the same commands on the configuration without the `layout` key, and the single-finger figures from the configuration without the `extracted` key, which simulates Magic's netlist as it stands.

| figure, tt | limit | schematic | extracted, single fingers | extracted, merged |
|---|---|---|---|---|
| max INL, low range, 40 samples | 0.5 LSB | 0.129 LSB | 0.176 LSB | 0.172 LSB |
| max INL, high range, 40 samples | | 0.083 LSB | 0.102 LSB | 0.105 LSB |
| max DNL, low range, 40 samples | 0.3 LSB | 0.044 LSB | 0.050 LSB | 0.046 LSB |
| max DNL, high range, 40 samples | 0.3 LSB | 0.027 LSB | 0.028 LSB | 0.026 LSB |
| full-scale change, IOUT 1.0 V to 3.0 V, high range | 0.5 % | 0.0586 % | 0.0586 % | 0.0586 % |
| settling of a zero to full-scale step, low range | 1 us | 0.409 us | 0.413 us | 0.413 us |
| settling of a zero to full-scale step, high range | 1 us | 0.230 us | 0.237 us | 0.237 us |

The linearity figures are from `signoff sim signoff/kohl_sink.toml linearity --corner tt -j 1` (bench/linearity.sp with scripts/linearity.tcl), the full-scale change from the compliance bench (bench/compliance.sp) and the step figures from the step bench (bench/step.sp) in the same way. These runs were made before the repairs of the full-scale step (the code-zero replica loop and 40 pF on VCAS), so the step figures of the present design are in the README, from the CI run. The extracted array adds about 0.66 pF of wiring to VCAS.

With capacitance only, the DC benches see the extracted array differ from the schematic only in its devices. Devices are numbered in another order than in the schematic, and in the single-finger netlist each finger has its own mismatch draw, so a given seed gives each unit other errors than in the schematic. The INL figures are therefore different draws of the same spread. Because only capacitance is extracted and a DC operating point does not depend on it, these benches cannot show a gradient or an IR drop along the AVSS straps. The effect of a resistance shared by the array and the master is measured apart, by `make avss-return` (AVSS return of the master diode, above).

## Merged fingers

Magic extracts every finger as a device of its own, 1,400 for the array. `make layout-merged` runs `signoff extract` and then `scripts/merge_fingers.tcl`, which joins them as follows.

- Fingers are merged when their model, gate, bulk, length, finger width and other parameters agree and their drain and source are the same two nets. The kit's MOS models are symmetric and Magic turns every other finger round, so a finger with drain and source exchanged is merged as well, with its source and drain areas and perimeters exchanged.
- The merged device keeps the name and orientation of its first finger, takes the sums of w, as, ad, ps and pd, and has ng set to the number of fingers.
- Capacitors and all other lines are kept as written.
- A missing file, a netlist without `.subckt` and `.ends`, or a device line that cannot be read stops the script with an error that names the line.

On every run signoff checks that the merged netlist matches the schematic and holds at least half of Magic's capacitance.

The kit draws mismatch once for each instance. In sg13g2_moshv_mod_mismatch.lib, delvto and factuo have a sigma divided by sqrt(m*l*w*1e12), where w is the total width over all ng fingers, so one device of the summed width spreads as much as its fingers averaged together. Width and length are drawn with a fixed sigma of 3 nm for each instance, which does not scale with area. A merged device therefore has a smaller spread of its length than its fingers had, as a schematic device of the same ng has. Beside the threshold draw this is a small part of the unit spread.

The single fingers made the DC benches about five times slower. The times below are for one sample on one core (cores 2 and 3 of the shared build machine), from `signoff sim signoff/kohl_sink.toml linearity --corner tt --samples 4 -j 1` divided by four and from the step bench at tt with `-j 1`, with `--schematic` for the schematic row.

| netlist | linearity, one sample | step bench |
|---|---|---|
| schematic | 8.1 s | 112 s |
| extracted, single fingers | 42.6 s | 181 s |
| extracted, merged | 8.9 s | 117 s |
