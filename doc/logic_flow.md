# code_logic through the OpenROAD flow

`code_logic` is the only synthesised logic in the DAC: the code and range register on CLK rising with its asynchronous reset, and the binary-to-thermometer decoder. It is taken from `rtl/code_logic.sv` to a routed block by the stock OpenROAD flow on the kit's `ihp-sg13g2` platform, configured in `flow/config.mk` and constrained by `flow/code_logic.sdc`. Yosys reads the SystemVerilog through its built-in slang front end, so the RTL goes in unchanged.

The decoded code leaves on `therm[62:0]` and `range_q` for the driver registers, which capture on CLK falling. At 20 MHz the code therefore has half a period, 25 ns, to reach them, and it must hold for half a period after the falling edge.

## Constraints

| item | value | reason |
|---|---|---|
| clock | 50 ns on clk | 20 MHz, the fastest CLK |
| derate | 0.95 early, 1.05 late | 5 % on-chip variation on every cell and net |
| input delay, code, range_in, rst_n | 10 ns max, 0.5 ns min, from CLK rising | the host's register: clock-to-output and board within a fifth of the period, and its shortest clock-to-output |
| output delay, therm, range_q | 2.0 ns max, -0.5 ns min, against CLK falling | the driver register's setup with margin, and its hold behind the driver bank's clock buffer (up to 0.35 ns late) |
| input drive | sg13g2_buf_4 | stands in for the input pad |
| output load | 25 fF | one driver register input and the route to the driver bank |

## Floor plan and flow settings

The die is 141.12 um square, with a core of 100.8 um by 98.28 um so that the platform's power ring fits between core and die edge. The outputs leave on the top edge, which faces the driver bank, and the inputs enter on the bottom edge (`flow/io.tcl`). The flow repairs timing at two corners, the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, which bracket DVDD and the temperature range of the specification, with a hold margin of 0.1 ns. The clock tree takes at most 8 sinks a cluster, because the Liberty fanout limit of 8 binds clock nets too. Routing tracks are laid on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) with a global-routing layer adjustment of 0.3. Only fill cells are placed in the empty sites, since the kit's decap cells break rule M1.b. The detailed router runs with seed 1.

## Results

The figures come from `make flow` at commit d0ee07d: the routed block of the flow's final stage, with the parasitics of the flow's own extraction of the final stage (OpenRCX with the platform's `rcx_patterns.rules`, one nominal RC set) and the 5 % derate. Each corner's slack is taken by `flow/corner_slack.tcl` on the final database with that corner's Liberty alone. The `flow` bench gave the same figures in the clean-clone CI of commit b5704f9, where its three rows were met.

| figure | value |
|---|---|
| standard-cell area | 1,848.87 um2 |
| cells | 196 (7 registers, 101 logic gates, 72 port buffers, 12 repair buffers, 4 clock tree cells; 703 fill cells not counted) |
| die | 141.12 um x 141.12 um (19,915 um2) |
| core | 100.8 um x 98.28 um (9,907 um2), 18.7 % used |
| setup slack, slow | 20.870 ns |
| setup slack, fast | 22.116 ns |
| hold slack, slow | 0.330 ns |
| hold slack, fast | 0.429 ns |
| violations (router DRC after routing plus antenna nets) | 0 |

The worst setup path at the slow corner runs from the code register through the decoder to `therm[60]`, which arrives 2.13 ns after CLK rises against the 23 ns allowed before CLK falls (`build/flow/slack_slow.log`). The worst hold path is an input, `code[0]`, into its register at the slow corner, where the clock tree is slowest. The outputs are checked for hold against the falling edge half a period before, so their hold slack is about half a period, as the driver registers intend.

`make flow` took 58 s of wall time held to one core (`taskset -c 6`), and the bench 59 s.

![code_logic routed, from the final GDS](logic_flow.png)

## Not run

- KLayout DRC and LVS of the block (the kit's `run_drc.py` and `run_lvs.py`), and metal density fill.
- Timing at slow and fast RC extraction corners; both Liberty corners share the flow's one nominal extraction.
- A simulation of the routed netlist.
