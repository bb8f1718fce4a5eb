# Logic bench: unknown thermometer at power-up

The first run of the logic bench failed one check, at 20 ns, with the model's current at zero but the thermometer of code_logic unknown.

Cause: the bench declared RST_N with a value of 0, so it was low from time zero and never fell. An asynchronous reset in RTL (`always_ff @(posedge clk or negedge rst_n)`) acts on the edge of RST_N, so the register kept its power-up X until the first CLK rising edge in reset. The model's current was zero only because its own driver registers start cleared.

Fix: the bench leaves RST_N unknown at power-up and asserts it 1 ns later, an edge that clears the register, as a power-on reset does. The reset test asserts RST_N the same way, from X, Z and 1. The RTL is unchanged, because in silicon the reset clears the register on its level.
