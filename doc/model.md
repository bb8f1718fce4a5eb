# Real-number model

`model/kohl_sink_model.sv` is a real-number SystemVerilog model of the whole DAC, for simulation only. It contains the product's own `code_logic` (rtl/code_logic.sv, unchanged), registers standing for the driver bank and the range latch, and a few equations that turn the applied thermometer and range into the current sunk at IOUT for a given IOUT voltage. It reads its parameters from a plain text file at time 0, one set per corner.

The model leaves out glitches and charge injection, the dip of a range change, power-up, and any dependence on supply and temperature beyond the parameters it is given. Code 0 sinks no current in the model, so the zero-scale current of the transistors (leakage of the dumped units) is not there.

## Ports

| port | type | function |
|---|---|---|
| clk | logic | CLK pin |
| rst_n | logic | RST_N pin, asynchronous |
| code[5:0] | logic | CODE pins |
| range_in | logic | RANGE pin |
| v_iout | input real | IOUT voltage (V) |
| i_iout | output real | current sunk into IOUT (A) |

| parameter | default | function |
|---|---|---|
| PARAMS | "" | path of the parameter file; a `+params=FILE` plusarg on the simulator's command line takes its place |
| UPDATE_NS | 1.0 | step at which i_iout is refreshed (ns) |

i_iout is also refreshed at once whenever v_iout changes, so a testbench that drives v_iout can read the new current a picosecond later.

## Timing

- `code_logic` captures CODE and RANGE on CLK rising, as in the product.
- The model's driver registers take `therm` and `range_q` on CLK falling, so a code reaches the units on the next falling edge.
- RST_N low clears `code_logic` and the driver registers at once, to code 0 (every unit dumped) and the low range, as the product's driver registers and range latch are cleared.

## Equations

For the applied range r (low or high) and thermometer bits:

- S = sum of unit_r[k] over the steered bits k (therm[k] = 1), and S63_r = sum of all 63 unit_r[k].
- Settled current at v_ref: I_ref = fs_r S / S63_r. The units set the shape of the transfer curve and full scale sets its scale.
- Settled output conductance: G = gout_r S / S63_r, so the steered fraction carries its share of the code-63 conductance.
- Output: i_iout = I_ref(t) + G(t) (v_iout - v_ref), which settles to (S / S63_r) (fs_r + gout_r (v_iout - v_ref)).
- Settling: at each change of the applied state (CLK falling or reset) at t0, I_ref and G move from their present values X_old to the new settled values X_new as X(t) = X_new + (X_old - X_new) exp(-(t - t0) / tau). The exponential is evaluated exactly at each refresh, so there is no integration error, and a change that comes while the output is settling starts from where the output is.

A range change at a fixed code therefore moves the output first-order from one full scale to the other, without the dip of the transistors.

## Parameters

The file holds one `name value` pair a line. A line whose first character after blanks is `#` is a comment, and blank lines are skipped. A value must be a plain decimal number.

| name | unit | meaning | source, per corner |
|---|---|---|---|
| v_ref | V | IOUT voltage at which fs and the units are taken | the model bench, the IOUT level of the extracted array's code sweep (2.0 V) |
| fs_low, fs_high | A | current at code 63 at v_ref | the model bench, code 63 of the extracted array's code sweep at 2.0 V |
| gout_low, gout_high | S | dI/dV at IOUT at code 63 | the model bench, the output-stage sweep |
| tau | s | settling time constant | the model bench, the whole-circuit step |
| unit_low_0 ... unit_low_62 | A | current of each unit of the low range, unit k steered from code k + 1 | the model bench, the steps of the extracted array's code sweep at 2.0 V |
| unit_high_0 ... unit_high_62 | A | the same for the high range | as above |

The model stops the simulation with `$fatal` and a message naming the file and line for:

- a missing file, or no PARAMS and no `+params=`,
- a line that is not exactly a name and a number, or a value that overflows,
- an unknown name (unit_low_63, for example) or one given twice,
- a missing name,
- fs or tau that is not above zero, or units of a range whose sum is not above zero. A single unit may be zero or negative, because a dead unit is what the transistors show under a fault (the model bench's planted fault), and the model reproduces it.

Icarus's vvp then exits with status 1, which the tests check. An unknown thermometer or range bit in the driver registers (a clock edge before reset) is reported with `$error` and counted as dumped and low.

## Testbench

`model/kohl_sink_model_tb.sv` is built by `make all` into build/model/kohl_sink_model_tb.vvp and run as

```
mkdir -p build/model/tt
vvp -n build/model/kohl_sink_model_tb.vvp +params=FILE +out=build/model/tt +temp=27
tclsh scripts/linearity.tcl low=build/model/tt/sweep_low.txt high=build/model/tt/sweep_high.txt
```

The run folder must exist. The testbench clocks CLK at 100 ns and resets the model. Then, for the low and the high range, it sets each code 0 to 63 on the pins a quarter period before CLK rises, waits 40 tau after the falling edge that applies it, and reads i_iout with v_iout at v_ref. It then solves the bench LED's load line at code 63 in each range and checks the model's timing.

| output | content |
|---|---|
| DIR/sweep_low.txt, DIR/sweep_high.txt | `code current` a line, codes 0 to 63, `%.10e`, as ngspice's wrdata writes them for scripts/linearity.tcl |
| `fs_low_led_ma = <value>`, `fs_high_led_ma = <value>` | current into the bench LED at code 63 (mA) |
| `v_low_led = <value>`, `v_high_led = <value>` | IOUT voltage at that current (V) |
| `model_timing_errors = N` | failed timing checks |

The timing check loads code 20 low and then code 40 high. It requires that code 40 high is taken by `code_logic` on CLK rising but reaches neither the driver registers nor the output before CLK falls, and that it is applied on the falling edge and settles to the sweep's code 40 high. A change of range alone at code 40 must follow `range_q` on the falling edge. RST_N pulled low between edges must clear the code register and the driver registers at once and bring the output to zero, and after its release code 63 high must be applied again only on a falling edge. Any failed check, a missing or garbled `+params`, `+out` or `+temp`, or a run folder that cannot be written ends the run through `$fatal` with exit status 1.

### Bench LED

The LED is the `led_load` of bench/fixture.spice: 4.0 V, 10 ohm and the diode `bench_led` (is = 1.68e-17 A, n = 2). Its 1 Gohm leakage is left out, because it carries about 2 nA (1e-6 of the low full scale) at 2 V, and its 30 pF does not matter once settled. The saturation current is scaled to the temperature given by `+temp` as ngspice scales a diode with the default EG = 1.11 eV, XTI = 3 and TNOM = 27 C:

- Is(T) = Is exp((T / TNOM - 1) EG / (n Vt) + (XTI / n) ln(T / TNOM)), with Vt = k T / q at T,
- v_iout = 4.0 V - 10 ohm i - n Vt ln(1 + i / Is(T)).

k and q are ngspice's own values (1.38064852e-23 J/K, 1.6021766208e-19 C). The testbench bisects on the LED current i between 0 and the model's current at 4.0 V, setting v_iout to the load line at each trial and reading i_iout back, down to 1e-11 of the current. The crossing is unique for a non-negative output conductance, and the testbench stops if the bracket does not hold.

We checked Is(T) and the cathode voltage against ngspice 45 with a scratch deck, which is not kept, of the bench LED alone: the same model card, 4.0 V and 10 ohm, and a DC current source of 1.6 or 6.4 mA from the cathode to ground, with `.op` at -20, 27 and 85 C and `.options reltol=1e-6 vntol=1e-9 abstol=1e-15 gmin=1e-20`, run by `ngspice -b`. Is(T) of ngspice was taken back from the junction voltage as i / (exp(v_j / (n Vt)) - 1). The testbench figures come from the model with tests/cases/model_flat.params (no output conductance, so the LED carries exactly fs), from `vvp -n build/model/kohl_sink_model_tb.vvp +params=tests/cases/model_flat.params +out=DIR +temp=T`.

| T | Is(T), testbench formula | Is(T), ngspice (the same at both currents unless given) | cathode at 1.6 mA, testbench / ngspice | cathode at 6.4 mA, testbench / ngspice |
|---|---|---|---|---|
| -20 C | 2.422195533e-19 A | 2.422195533e-19 A | 2.394720112 / 2.394720112 V | 2.286236722 / 2.286236722 V |
| 27 C | 1.680000000e-17 A | 1.679999999e-17 A (at 1.6 mA), 1.680000000e-17 A (at 6.4 mA) | 2.318951082 / 2.318951082 V | 2.199238305 / 2.199238305 V |
| 85 C | 7.071933953e-16 A | 7.071933953e-16 A | 2.228052892 / 2.228052892 V | 2.094482573 / 2.094482573 V |

The two agree to the nine places printed. With ngspice's default tolerances and gmin, the same deck lands up to 15 uV from these figures, and with CODATA 2018 constants in place of ngspice's the testbench would read 0.5 to 0.7 uV low.

## Model bench

The model bench (`model` in signoff/kohl_sink.toml, scripts/model_bench.tcl) makes a parameter file at each CI corner from two ngspice runs of the transistors and then runs the model with it. The runs go side by side, each in a folder of its own under the bench's run folder.

| deck | circuit | gives |
|---|---|---|
| bench/model_static.sp | static core with the extracted unit array, IOUT forced | a DC sweep from code 63 to 0 at 2.0 V in each range: fs and the 63 unit currents (the steps between codes); and IOUT at 2.5 V and 2.0 V at code 63: gout as the slope between them |
| bench/model_step.sp | whole circuit (drivers, range latch, extracted array) into the bench LED | from reset, code 63 low clocked in: tau and the low range's full scale at the LED; then the range changed to high at code 63 and read 3.5 us later: the high range's full scale at the LED |

The two IOUT levels bound the LED's cathode voltage at full scale, 2.09 to 2.39 V from 85 C to -20 C by the bench LED table above, so the slope holds where the model uses it. tau is the charge the LED misses after the applying clock edge, over the settled current, so the model's first-order step delivers the same charge as the transistors. It is taken in the low range, whose LED edge is the slower.

The script writes the parameters into model.params in the run folder, runs the model's testbench at the corner's temperature, and prints:

| figure | meaning |
|---|---|
| fs_low_led_ma, fs_high_led_ma | the model's full scale at the bench LED |
| fs_low_led_transistor_ma, fs_high_led_transistor_ma | the whole circuit's, from the step run |
| fs_low_agreement_pct, fs_high_agreement_pct | model against transistors, in % of the transistors' figure |
| fs_agreement_pct | the larger magnitude of the two, judged by the row model_fs (1 %) |
| tau_ns | the time constant given to the model |

The model's own transfer curve needs only the static deck, so a second bench, `model_units` (`scripts/model_bench.tcl units`), runs that deck alone at each corner, gives the model a tau of 1 ns in its place (the sweep waits 40 tau at each code, so its currents do not depend on tau) and prints:

| figure | meaning |
|---|---|
| timing_errors | the testbench's timing checks, row model_timing |
| inl_low_lsb ... dnl_high_lsb | scripts/linearity.tcl on the model's sweeps, rows model_inl_low/high (0.5 LSB) and model_dnl_low/high (0.3 LSB) |

The planted fault tests/faults/tail_on_neighbour.patch wires the array's tail 40 onto tail 39 in the netlist of dac_analog; the model then reads a DNL of -1 LSB at code 41, which the row model_dnl_low must catch at every corner. The fault runs the short model_units bench, about 12 s a corner at tt against about a minute for the whole model bench.

In the clean-clone CI of commit b5c073f the bench gave, from the model with the parameters of each corner against the whole circuit with the extracted array:

| corner | model full scale at the LED, low / high | agreement, low / high | tau |
|---|---|---|---|
| tt | 1.5958 / 6.3689 mA | -0.052 / +0.003 % | 34.3 ns |
| ss_hot | 1.5836 / 6.3372 mA | -0.053 / +0.008 % | 36.9 ns |
| ss_cold | 1.5962 / 6.3561 mA | -0.037 / +0.004 % | 33.0 ns |
| sf_cold | 1.6006 / 6.3712 mA | -0.055 / +0.003 % | 32.7 ns |
| ff_cold | 1.6089 / 6.3976 mA | -0.061 / +0.003 % | 32.2 ns |

The model's own INL and DNL, which the model bench printed in that run from the same static deck that model_units now runs alone, stay below 2.1e-5 LSB at every corner, because the extracted array carries no gradient without mismatch, and the planted fault gave a DNL of 1 LSB at every corner, which the row caught.

The high range is read 3.5 us after the range change, because after a change at full scale the current comes back over microseconds (`make range-recovery`, doc/notes/bias-vcas-range-recovery.md): read within a microsecond it is low by up to 0.4 LSB.

## Tests

`make unit` runs tests/model.test, which compiles the model and its testbenches from the present sources and runs them on the parameter files in tests/cases/model_*.params. The known case has equal units but for unit_low_10 at 1.5 units and unit_high_50 at 0.5 units, fs of 1.6 and 6.4 mA, and 10 and 40 uS.

- Every code of both sweeps is held to 1e-6 of its known current, and scripts/linearity.tcl must find DNL +0.488 LSB at code 11 of the low range and -0.496 LSB at code 51 of the high range.
- A file with the two ranges swapped must give the swapped sweeps and LED currents.
- With no output conductance, the LED current must be exactly fs, the cathode the hand figure at 27 C and the ngspice figures above at -20 and 85 C within 10 uV.
- With the known conductances, the printed current and voltage must lie on both the model's line and the LED's curve.
- A short testbench, tests/cases/model_settle_tb.sv, applies code 63 low and then code 0 one time constant later, and the samples must follow the exponential from the present value to 1e-12 A.
- Each bad file, a missing file and a missing or garbled plusarg must end vvp with exit status 1 and its message.
- A high-range unit of zero must be taken as measured, with DNL -1 LSB at its code.

`make unit` runs these 27 tests with the other test files. The model bench's own measurement script has its tests in tests/model_bench.test.

## Icarus notes

- Icarus 13 compares strings wrongly in a `case` statement (a name fell into the first item), so the parameter names are matched with an `if` chain.
- It does not take unpacked arrays as task ports, so the sweep task writes the testbench's arrays directly.
- `before` is a keyword of SystemVerilog and cannot name a variable.
