# kohl-sink

kohl-sink is a hard IP block on IHP SG13G2: a 6-bit unary current-steering sink DAC that pulls the cathode current of the LED in a wrist-worn heart-rate and oxygen-saturation monitor. It has two full-scale ranges, 1.6 mA (LSB 25.4 uA) and 6.4 mA (LSB 101.6 uA). Its main figure is integral nonlinearity before trim, because the heart-rate and oxygen ratios rest on LED steps that track each other in both ranges.

Sixty-three equal sg13_hv cascoded unit sinks are steered by NMOS differential pairs either to the summing node or to AVDD. A gain-boosted output cascode holds the summing node at a fixed voltage, so every unit sees the same drain voltage whatever the LED does. The range is set by the bias alone: a PMOS mirror with switched parallel legs feeds a master diode that replicates the unit, so both ranges use the same unit array.

## Block diagram

```
 DVDD (1.2 V) domain                      AVDD (3.3 V) domain
                                                                        dump to AVDD
 CODE[5:0] --+                                                              ^
 RANGE ------+-> code_logic --therm[62:0]--> driver_bank --steering-->  unit_array --SUM--> out_stage --> IOUT --> LED
 CLK --------+   (register,   range_q        (63 switch_driver,         (63 unit_cell,      (output cascode,
 RST_N ------+    decoder)                    range_latch,              dummies,            folded-cascode
                                              clock buffer)             common centroid)    booster)
                                                    ^ VGOFF, hold        ^ VBN, VCAS          ^ VSUM, ibo
 IREF (10 uA out) ---> range_bias: PMOS cascode mirror, legs 1 or 4 -> master diode, replicas, power guard
```

## Ports

| port | direction | domain | function |
|---|---|---|---|
| IOUT | output | 1.0 to 3.0 V | sink output to the LED cathode |
| IREF | current | AVDD | 10 uA leaves this pin into the reference sink |
| CODE[5:0] | input | DVDD | DAC code, captured on CLK rising |
| RANGE | input | DVDD | 0 selects 1.6 mA, 1 selects 6.4 mA, captured with CODE |
| CLK | input | DVDD | up to 20 MHz; code and range reach the switches together on the next falling edge |
| RST_N | input | DVDD | asynchronous; low clears the code register and the driver registers (code 0, low range) |
| AVDD, AVSS | supply | 3.0 to 3.6 V | analog supply; dump current returns to AVDD |
| DVDD, DVSS | supply | 1.08 to 1.32 V | logic and driver registers |

The output holds its code from 50 us after the last of AVDD, DVDD and the reference is up, which is where the start-up bench reads it (code 63, high range). A code loaded before then can drive the LED well above or below its coded current while the bias starts, so RST_N should be held low until then where that matters. In every power-up order of the start-up bench the LED current stays under 1 uA until RST_N is released (led_unpowered).

## Design

| block | view | what sets its size |
|---|---|---|
| unit_cell | xschem | sg13_hv source 24 um / 1.2 um (28.8 um2) under a 40 um / 0.5 um cascode; sigma_u of 1.5 % at ff_cold by the statistical method in `doc/unit_sizing.md` |
| unit_array | SPICE, typed out by `spice/unit_array.tcl`; drawn in Magic by `layout/unit_array.tcl` | 63 units on an 8 x 8 grid with a tied-off centre site and a ring of 36 dummies, in a point-symmetric switching order that cancels linear gradients; 140 um x 168 um (`doc/unit_array_layout.md`) |
| range_bias | xschem | cascoded PMOS input diode at IREF with 11 kohm setting its cascode gate (a fast return of the IREF pin after a range change), four 10 uA legs switched at their cascode gates, a 205 um2 master stack at the unit's current density, VCAS, VSUM and VGOFF replicas that follow the range, 10 pF holding VGOFF when all units dump at once, 48 pF holding VCAS on a full-scale step (at the ff, 3.0 V, 85 C crossing too), a charge packet into VBN and VCAS on the range edge (0.35 pF and 2.85 pF from an inverter on the range bit), and the power guard, whose stack nodes carry tie transistors |
| steer_pair | xschem | the two 4 um / 0.5 um sg13_hv steering switches, shared by switch_driver and the DC testbenches |
| switch_driver | xschem, typed out by `xschem/switch_driver.tcl` | falling-edge static master-slave register in thin oxide (transmission gates, long-channel keepers, asynchronous clear to dump), level shifter to AVDD that powers up in its reset state (40 fF from b to AVSS, and a transistor that the power guard turns on), output stage that crosses the two gates high, a dummy switch on SUM (2 um / 1.0 um, both ends on SUM) that takes back the SUM-side switch's channel charge, and minimum tie transistors on the stack nodes that would float between two off devices (`doc/notes/bias-stack-node-ties.md`); 36 transistors and a capacitor with its steering pair |
| range_latch | xschem, typed out by `xschem/range_latch.tcl` | the same register and level shifter for the range bit, forced to the low range by reset or the power guard |
| driver_bank | SPICE | 63 switch_driver, the range_latch and the DVDD clock buffer that gives all 64 registers their two clock phases; the steering pairs' drains leave on a dump line of their own, which kohl_sink returns to AVDD, except driver 0's, which goes to the output stage's replica |
| out_stage | xschem | 800 um / 0.45 um output cascode and its folded-cascode booster (PMOS input pair, 1 pF compensation), 37 uA from AVDD; at code 0 the booster senses a one-LSB replica of the cascode instead of SUM, so the gate stays at its full-scale level, and driver 0 dumps unit 0 through that replica, so code 0 draws no more AVDD current than the unit and dump currents |
| code_logic | SystemVerilog | code and range register on CLK rising with asynchronous reset, binary-to-thermometer decoder |

`dac_analog`, `dac_core` and `kohl_sink` in `spice/` join the blocks; `spice/top.tcl` types them out, with estimated wire loads (kit `cparasitic`) on SUM, VBN, VCAS, VGOFF, IOUT, IREF (10 pF for the reference sink and its route) and each tail (30 fF from the array to the driver bank); `spice/driver_bank.spice` adds them on the two clock phases. `switch_driver` and `range_latch` are typed out from device tables by `xschem/switch_driver.tcl` and `xschem/range_latch.tcl` (with `xschem/place.tcl`), and `make generated` checks that the committed schematics match them. The other leaf schematics were first placed from device tables by short scripts that are not kept; those schematics are the sources.

The DC and small-signal testbenches (linearity, fullscale, compliance, stability) use a static core (`static_core` in `bench/fixture.spice`): the drivers and the range latch are replaced by sources at the levels they give in steady state, because their registers hold state that a DC or AC analysis cannot set (`doc/notes/bench-dc-loading.md`). The whole-circuit sweep (dac_sweep) also sweeps the static core at tt, every code in both ranges, and the row static_core_difference holds the largest per-code difference between the two to 0.05 LSB. The drivers and the logic act in the transient testbenches (supply, step, pulse, range_change, startup) and in the whole-circuit runs (dac_sweep, dac_steps), where code_logic runs in Icarus through ngspice's d_cosim.

`model/kohl_sink_model.sv` is a real-number SystemVerilog model of the whole DAC for system simulation (`doc/model.md`). It contains the product's code_logic, applies code and range on CLK falling as the driver registers do, and sums the 63 unit currents of the selected range, scaled to full scale, with the output conductance at the IOUT voltage and a first-order step of time constant tau. It leaves out glitches, the range-change dip, power-up and supply dependence. Its parameters come from the model bench at each CI corner: the unit currents and full scale from a code sweep of the static core with the extracted array, the output conductance from two IOUT levels, and tau from a whole-circuit step into the bench LED. The bench compares the model's full scale at the bench LED with the whole circuit's in each range (row model_fs, 1 %), and the model's own INL and DNL have rows of their own.

The logic bench (`logic`, `make logic`, `doc/logic.md`) checks code_logic in Icarus. A self-checking testbench drives the pins of the model at 20 MHz through every code up and down in both ranges, range changes at high codes, resets with CLK parked high and low, and 2500 seeded random loads, and holds the model's current to code x LSB of the selected range, with the code taken on CLK rising and applied on CLK falling. A reset test deposits every power-up state of the register, X and Z included, and counts outputs left unknown after reset.

The stock OpenROAD flow of the machine image (`$FLOW_HOME`, platform ihp-sg13g2) takes code_logic from its RTL to a routed block in about a minute (`flow/run.sh` with `flow/config.mk` and `flow/code_logic.sdc`, the `flow` bench, `doc/logic_flow.md`). The constraints give the decoded code half a period at 20 MHz to reach the driver registers before CLK falls. The flow repairs timing at the kit's slow and fast Liberty corners, and the bench takes the worst setup and hold slack of the routed block one corner at a time with a 5 % derate, and counts the router's DRC and antenna violations. `make flow` runs the same script into build/flow and draws `doc/logic_flow.png`.

## Layout

The unit array is drawn in Magic (`make layout`, from `layout/unit_array.tcl`) and signed off by its own configuration, `signoff/unit_array.toml`: the kit's DRC deck, LVS against `spice/unit_array.spice`, extraction of its wiring capacitance, and an array bench that holds its full scale to 63 replica units. `make layout-rules` also measures two of the kit's rules with the project's own script (`scripts/layout_rules.tcl`), LU.b (N+ outside a well within 20 um of a substrate tie) and the spacing beside wide metal, and `make test` runs it. The DAC's benches simulate the extracted array with the fingers of each device merged (`make layout-merged`, `scripts/merge_fingers.tcl`), which signoff checks against the schematic. The other blocks are not drawn yet and run from their schematics.

![Unit array up to Metal3](doc/unit_array_layout.png)

## Results

Every bench runs the unit array from its extracted layout, with the fingers of each device merged, and the other blocks from their schematics with the estimated wire loads (the netlist column, "extracted array"). Only the unit array is drawn, so no figure is from a fully extracted DAC. The model's rows are the real-number model's, with the parameters that the model bench measured on these netlists at the same corner. Each figure names its run:

- CI: the clean-clone `bash .ci/run` of commit 9f8ff44, held to two cores (`taskset -c 0,1`), with an empty HOME and nothing else running; it ended SIGNOFF PASS for kohl_sink (50 of 50 spec items, 3 of 3 planted faults caught) and for unit_array, exit 0, in 5,929 s. Later commits change only comments and documents.
- corners: `make corners` on the present design, every bench that the table names without mismatch at the five CI corners and at the seven crossings, with stability and dac_steps run again after their deck changes, in `doc/corners.md`.
- profile: `make profile` on the design before the stack-node tie transistors (commit 6731cf7) and before unit 0 fed the output stage's replica, not rerun since, 200 mismatch samples at tt with CI's seeds and three other seed sets, and at ff_cold with CI's seeds, and `make profile-order`, the CI set swept in a permuted switching order (`doc/unit_sizing.md`).
- avss-return: `make avss-return` on the design before the stack-node tie transistors and before unit 0 fed the output stage's replica, at tt, with the same bench at the other CI corners (`doc/notes/bias-avss-return.md`).
- unit_array run: `signoff run signoff/unit_array.toml`, part of CI, SIGNOFF PASS.
- inl-yield: `make inl-yield` on the design before the stack-node tie transistors and before unit 0 fed the output stage's replica, 1000 draws of the model at tt and ff_cold from the unit sigma of CI's 40 transistor samples (`doc/inl_yield.md`).
- range-recovery: `make range-recovery` on the design before the stack-node tie transistors and before unit 0 fed the output stage's replica, a range change at code 63 at the five CI corners (`doc/notes/bias-vcas-range-recovery.md`).

Worst over the five CI corners unless a row says otherwise.

| row | limit | worst | where | netlist | run | status |
|---|---|---|---|---|---|---|
| inl_low, 40 samples a corner | 0.5 LSB | 0.191 LSB | ff_cold | extracted array | CI | met |
| dnl_low, same samples | 0.3 LSB | 0.051 LSB | ff_cold | extracted array | CI | met |
| dnl_high, same samples | 0.3 LSB | 0.029 LSB | ff_cold | extracted array | CI | met |
| inl_low_stretch | 0.25 LSB | 0.191 LSB | ff_cold | extracted array | CI | met (stretch) |
| inl_mid_k16, k32, k48 (own rows, sigma of 40 samples over the prediction) | 0.716 to 1.296 | 1.00, 1.15, 0.98 | tt | extracted array | CI | met |
| inl_low over 200 samples | 0.5 LSB | 0.183 LSB (tt) | | extracted array | profile | met |
| mismatch profile, mean over codes 8 to 55 of measured over predicted sigma, 200 samples | 0.915 to 1.080 (99 % band) | 1.125 (CI's seeds), 1.021, 0.980, 1.038 (seed sets 2 to 4); 1.041 for CI's seeds switched in a permuted order | tt | extracted array | profile | missed by CI's seeds (pending) |
| range_ratio | 3.92 to 4.08 | 3.977 (3.977 to 4.002) | ff_cold | extracted array | CI | met |
| range_ratio over 40 samples (own row) | 3.92 to 4.08 | 3.961 to 4.010 | tt | extracted array | CI | met |
| fs_error_low | +/-5 % | -1.04 % (-1.04 to +0.53 %) | ss_hot | extracted array | CI | met |
| fs_error_high | +/-5 % | -0.99 % (-0.99 to -0.05 %) | ss_hot | extracted array | CI | met |
| fs_error_low, fs_error_high over 40 samples (own rows) | +/-5 % | -1.37 to +1.24 %, -1.24 to +0.25 % | tt | extracted array | CI | met |
| fs_change | 0.5 % | 0.079 % | ff_cold | extracted array | CI | met |
| unit_margin (own row, the smaller device margin at IOUT = 1.0 V) | above 0 | 42.6 mV (13.8 mV at ff, 3.0 V, 85 C) | ss_hot | extracted array | CI, corners | met |
| booster_pm_low, booster_pm_high | 55 deg | 82.3 deg, 83.4 deg | ff_cold | extracted array | CI | met |
| supply_current, tt (worse of codes 0 and 63, high range, dump current apart) | 170 uA | 128.9 uA (128.86 uA at code 0) | tt | extracted array | CI | met |
| settle_low, settle_high | 1 us | 0.091 us, 0.108 us | ff_cold | extracted array | CI | met (stretch) |
| vcas_kick_low, vcas_kick_high (own rows) | 20 mV | 4.3 mV, 17.1 mV (19.3 mV at the crossing ff, 3.0 V, 85 C) | ff_cold | extracted array | CI, corners | met |
| vbn_kick_low, vbn_kick_high (own rows) | 20 mV | 2.4 mV, 13.6 mV | ff_cold | extracted array | CI | met |
| up_peak_low, up_peak_high (own rows, LED peak on 0 to 63 over the final level) | 10 % | 1.24 %, 2.42 % | ff_cold | extracted array | CI | met |
| pulse_peak_low, pulse_peak_high (own rows, LED peak over the final level on pulses from code 0 to 8 and 40, from the operating point and after 2 us at code 0) | 10 % | 1.15 %, 1.04 % | ff_cold | extracted array | CI | met |
| pulse_settle_low, pulse_settle_high (own rows, to 0.5 LSB) | 1 us | 0.275 us, 0.028 us | ss_hot | extracted array | CI | met |
| down_peak_low, down_peak_high (own rows, LED peak on 63 to 0 over the old level) | 10 % | 0.26 %, 0.24 % | ss_cold, ff_cold | extracted array | CI | met |
| tail_swing_low, tail_swing_high (own rows) | 0.2 V | 0.090 V, 0.114 V | ss_hot, tt | extracted array | CI | met |
| function_sweep, tt | 0 codes | 0 (worst code 0.21 LSB) | tt | extracted array | CI | met |
| static_core_difference, tt (own row) | 0.05 LSB | 0.025 LSB | tt | extracted array | CI | met |
| function_steps | 0 codes | 0 | every corner, and at the seven crossings (corners) | extracted array | CI, corners | met |
| range_change_peak (own row, from the code-63 low operating point, range_change deck) | 1.7 mA | 1.678 mA (1.607 to 1.678 mA); 1.756 mA at the crossing ss, 3.6 V, -20 C (corners) | sf_cold | extracted array | CI, corners | met at the CI corners; missed at that crossing (pending) |
| range_settle (own row, to 0.5 LSB of code 16 high after code 63 low) | 1 us | 0.127 us (0.039 to 0.127 us) | ss_hot | extracted array | CI | met |
| startup (code 63 high range, read 50 us after the last supply or the reference is up), led_unpowered (over every power-up run until its reset release), startup_reference | 0.5 LSB, 1 uA, +/-5 % | 3.3e-4 LSB, 1.4e-4 uA, -0.995 % | ss_hot, sf_cold, ss_hot | extracted array | CI | met, at the seven crossings too (corners) |
| range change at code 63, to 0.5 LSB of the level 4.6 us later (record, against range_settle's limit) | 1 us | 0.845 us (0.452 to 0.845 us) | ss_hot | extracted array | range-recovery | met |
| model_fs (model against the whole circuit, full scale at the bench LED, worse range) | 1 % | 0.085 % (0.054 to 0.085 %) | ff_cold | model; extracted array | CI | met |
| model_inl_low, model_inl_high (own rows, the model's sweeps) | 0.5 LSB | 2.0e-5 LSB, 1.1e-5 LSB | ff_cold | model | CI | met |
| model_dnl_low, model_dnl_high (own rows) | 0.3 LSB | 2.1e-6 LSB, 1.4e-6 LSB | ff_cold | model | CI | met |
| model_timing (own row, the model's register timing in Icarus) | 0 | 0 | every corner | model | CI | met |
| INL yield of 1000 model draws, low range | 99 % of parts within 0.5 LSB | 1000 of 1000 within 0.25 LSB at tt and at ff_cold (99 % interval 0.9947 to 1); worst 0.212 LSB | tt, ff_cold | model | inl-yield | recorded |
| planted faults of the unit array: a tail via moved one pitch (LVS), ties only in the dummy ring (the rule script) | caught | caught, 2 of 2 | | | CI | met |
| planted fault: a high-range leg that never switches in | caught by range_ratio | caught | | | CI | met |
| planted fault: the array's tail 40 netlisted on tail 39 | caught by model_dnl_low | caught, 1 LSB at every corner | | model | CI | met |
| logic_bench (self-checking bench around the model, 2817 loads, seed 1) | 0 failures | 0 of 7292 checks | | model with code_logic RTL | CI | met |
| logic_reset (every power-up state of the register, X and Z included) | 0 unknown outputs | 0 of 196,608 cases | | code_logic RTL | CI | met |
| flow_violations (router DRC and antenna nets after routing) | 0 | 0 | | routed code_logic | CI | met |
| flow_setup_slack, flow_hold_slack (slow and fast Liberty corners, 5 % derate) | 0 ns | 20.870 ns, 0.330 ns | slow | routed code_logic, the flow's extraction | CI | met |
| planted fault: the decoder one unit early | caught by logic_bench | caught, 6835 failed checks | | model with code_logic RTL | CI | met |

The glitch of a full-scale step, printed by the step bench (corners), is in `doc/corners.md`. A range change from code 63 low to code 16 high settles to 0.5 LSB of the new level in 0.039 to 0.127 us, and the LED dips to 0.74 to 0.93 mA on the way (CI). The range_change deck runs the drivers without XSPICE at the default trtol, with the bench LED's step control, and holds 0.25 ns steps for 300 ns around the change, against which a 0.25 ns limit throughout gives the same figures (`doc/notes/bench-range-change-deck.md`). At the crossing ss, 3.6 V, -20 C the LED peaks at 1.756 mA (corners), over the row's 1.7 mA. A probe of the design before unit 0 fed the output stage's replica, which peaked at 1.754 mA 3 ns after the drivers' edge, shows the cause: the range latch leads the drivers' level shifters by about 1 ns, and the SUM gates of the 47 units that dump fall together while the range edge has already lifted VBN. That row stands on the pending list.

Every whole-circuit transient bench also runs at the seven crossings in `make corners` (`doc/corners.md`), and every run there finishes. Each node that floated between two off devices of a stack now has a tie transistor (`doc/notes/bias-stack-node-ties.md`), the replica's source rep is held by an always-off transistor's leakage, and the decks pivot at a relative threshold of 0.1, where ngspice's KLU had kept a stale pivot order. The solver settings that the change to the output stage called for are in `doc/notes/out-code-zero-supply.md`.

A resistance in AVSS that the array's sources share with the master diode's source moves full scale by -1.62 %/ohm (low range) and -3.63 %/ohm (high range) and the range ratio by -0.082/ohm at tt, while INL stays put (avss-return, `doc/avss_return_tt.txt`). The floor plan returns the master's source through a sense line to the array's AVSS grid and allows the integration 0.08 ohm there (`doc/unit_array_layout.md`).

The unit array itself (`signoff run signoff/unit_array.toml`, part of CI) ended SIGNOFF PASS, with DRC, LVS, extraction and its array bench (full scale within 0.1 % of 63 replica units at every corner), and the project's rule script finds LU.b at 12.8 um at worst against 20 um and no wide-metal spacing under its limit (`doc/unit_array_layout.md`).

The CI run took 5,929 s on two cores (over the 75 minutes aimed at), the spec check 5,742 s and the planted faults 103 s. Per bench, from the file times of its run folders (two runs share the two cores at a time): linearity 200 runs of 0.21 minutes (median), start-up 5 of 7.28, pulse 5 of 4.26, range_change 5 of 3.87, dac_steps 5 of 3.17, step 5 of 3.10, model 5 of 1.28, model_units 5 of 0.30, dac_sweep one of 15.3 (four segments and the static core side by side), flow one of 1.20, logic one of 0.73, stability 5 of 0.68, supply 1.99, fullscale 5 of 0.13 and compliance 5 of 0.05 minutes (`doc/notes/ci-time.md`).

![Transfer curves at tt](doc/transfer_tt.png)

The transfer curves above are the whole circuit with its logic at tt, the unit array extracted and the other blocks from their schematics: every code up and down in both ranges, through the RANGE and CODE pins and the logic in d_cosim, from the dac_sweep run at tt of the CI run above, drawn by `scripts/plot_transfer.tcl` as `make dac` draws it (0 code errors, worst code 0.21 LSB from the run's own full scale; the worst is code 0 after code 1, where the bench LED's junction goes on discharging its capacitor). `make dac` draws the same plot from a fresh run.


## Running it

Two commands on a fresh machine, from the repository root:

- `make dac` builds everything from source and runs the main job, the whole DAC at typical with its logic through every code up and down in both ranges, and draws its transfer curve into `doc/transfer_tt.png`.
- `bash .ci/run` installs what the project needs and runs the tests: the unit tests of the measurement scripts (`make unit`) and `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`.

The project needs the `signoff` command installed on the machine. It is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on the pending list, `signoff/pending`, which CI prints.

The other tools are used where the machine image has them: ngspice 45, xschem, Magic, Icarus Verilog, Yosys (with read_slang), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. Debian's tcl, tcllib and gnuplot are installed by `scripts/packages.sh`, which both `make dac` and `.ci/run` call.

Seven records are made outside CI: `make corners` runs the short bench of each block and every whole-circuit transient bench (step, pulse, startup, range_change, dac_steps) at the five CI corners and at the seven crossings CI leaves out, into `doc/corners.md`, which lists any run that ngspice stopped; `make profile` runs 200 fixed-seed mismatch samples at tt and ff_cold for the INL profile of `doc/unit_sizing.md`, and `make profile-order` sweeps the tt samples again in a permuted switching order; `make avss-return` records full scale and range ratio with a resistance in the array's AVSS return; `make range-tail` prints the reference and bias levels after the range change that opens the high-range down segment of the whole-circuit sweep at tt, into `doc/range_tail_tt.txt`; `make range-recovery` records a range change at full scale, code 63 low to code 63 high, at the five CI corners, into `doc/range_recovery.txt`; and `make inl-yield` draws 1000 parts of the real-number model at tt and ff_cold from the unit sigma of CI's 40 transistor samples, into `doc/inl_yield.md` and its plot. `make corners` and `make range-tail` write their records also where a row is missed; the record gives the figure and the target's log in build/ names the miss.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics with symbols |
| spice/ | hand-written and typed-out SPICE above the leaves (unit_array, driver_bank, dac_core, kohl_sink) |
| rtl/ | code_logic in SystemVerilog |
| flow/ | OpenROAD flow configuration, constraints and run script of code_logic |
| model/ | the real-number model of the DAC and its Icarus testbench |
| bench/ | ngspice testbenches, one deck a bench; bench/logic/ the logic's Icarus testbenches |
| layout/ | Magic scripts that draw the unit array and write its CIF, and the layout plot |
| scripts/ | measurements (INL and DNL, code errors, layout rules), the finger merge, tables and plots, in Tcl |
| tests/ | tcltest tests of the measurements, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, unit sizing, design notes |
