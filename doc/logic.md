# Logic verification

code_logic (`rtl/code_logic.sv`) holds the code and range register, which takes CODE and RANGE on CLK rising and is cleared by RST_N at once, and the binary-to-thermometer decoder. Unit k is steered from code k + 1. The driver registers in the analog driver bank take the thermometer and the range bit on the next CLK falling edge, and RST_N clears them too, so the output goes to zero without a clock. The logic bench (`signoff sim signoff/kohl_sink.toml logic --corner tt`, or `make logic`) checks this in Icarus with two testbenches, both compiled from the present sources by `scripts/logic_bench.sh`.

## Self-checking bench

`bench/logic/logic_tb.sv` drives the pins of the real-number model (`doc/model.md`), which contains the product's code_logic, and compares the model's current with code x LSB of the selected range. The model gets equal units (25.4 uA and 101.6 uA, full scales 1.6 mA and 6.4 mA), so the expected value is exact, and a tau of 0.5 ns, so the current has settled at every check. Each check allows 0.01 LSB of the low range and also fails on an unknown thermometer or range bit.

CLK runs at 20 MHz while codes are loaded. The bench keeps its own expected state from the pin sequence, and every load is checked twice:

- 1 ns before CLK falls, the output must still show the previous code, so a code applied on the rising edge fails;
- 1 ns before the next rising edge, the output must show the new code in the new range.

The pins change 2 ns after each rising edge, as the host's own register would launch the next code, so the register must take the code on the edge and nowhere else. The sequences are:

| sequence | loads |
|---|---|
| every code up and down, low range then high range | 256 |
| range changes at codes 48 to 63, and 63 low to 16 high and back | 54 |
| reset with CLK parked high after a rising edge, and with CLK parked low, with and without clock edges during reset | 6 |
| random codes and ranges from a seeded sequence (`+seed=N`, 1 in the bench), with CLK parked high or low for up to six half periods and resets with CLK parked either way, then code 0 | 2501 |

In the clean-clone CI of commit b5704f9 (seed 1) the model took 2817 loads and passed all 7292 checks (figure logic.failures = 0, row logic_bench).

## Reset test

`bench/logic/reset_tb.sv` runs code_logic alone. For every state of its 7-bit register with each bit 0, 1, X or Z (16384 states), it deposits the state with force and release, leaves CODE and RANGE unknown, parks CLK at 0, 1, X or Z, and asserts RST_N by an edge from X, Z or 1. It counts every case with an X or Z on any output in reset, after RST_N is released with CLK still parked, and after the first clock with known inputs. In the same CI run all 196,608 cases gave known outputs (figure logic.unknown_outputs = 0, row logic_reset).

The reset reaches the register on the edge of RST_N, as every asynchronous reset written in RTL does. A register that powers up in simulation under an RST_N already low from time zero stays unknown until CLK rises (`doc/notes/logic-reset-edge.md`). In silicon the reset acts on the level.

## Tests

`tests/logic_bench.test` (run by `make unit`) runs the script on the product with a 16384-case subset of the reset test, and on copies of code_logic into which the test types one slip each: a decoder one unit early and a register on CLK falling each fail the self-checking bench, and a range bit left out of reset and a thermometer bit that floats in reset each give an unknown output in every case. A missing or uncompilable RTL file stops the script. The planted fault `tests/faults/decoder_one_code_early.patch` puts the decoder one unit early in the product, and the logic_bench row caught it in that CI run with 6835 failed checks.
