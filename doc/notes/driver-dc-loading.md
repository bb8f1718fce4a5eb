# Driver registers in a quasi-static DC sweep

The switch driver holds a falling-edge master-slave register, and a DC sweep can load a
code into it when the data, the clock high, the clock low and a measuring point follow
one another as separate sweep points. ngspice starts each point from the previous
solution, so a latch keeps its state as long as Newton converges at every point. The
kit's PSP model has no voltage limiting (`psp103.va` calls no `$limit`), so nothing
bounds a Newton step on a switching node, and several first cuts lost their state.

## What failed

- A master with a transmission-gate input and a clocked feedback inverter, driven by
  `clk` and a local inverse, flipped back to its old value on the falling edge although
  its input still held the new one.
- A master written by NMOS legs against weak cross-coupled inverters, and a slave made of
  the level shifter with NMOS keepers, flipped regeneratively on every write. Newton
  failed on these points, fell back to gmin stepping, and came out in the metastable
  point of both latches (0.47 V on the master, 1.25 V on both level-shifter nodes).
- A shared source node between the two data legs of the master (and between the two
  level-shifter legs) joined the true and complement nodes whenever both legs were
  partly on in an iteration, which pulled the latch to its midpoint.
- Clocked feedback devices of 1 um length and a level-shifter pull-up of 3 um length
  made the overshoot worse; with them the register failed at every corner except tt.
- A transmission gate from the master output into the slave let the slave node drive
  the master back on the falling edge, so both latches settled on the old state.
- The level-shifter legs driven straight from the slave latch node made the clock edge
  disturb the AVDD side even when the code did not change.

## Fix

- Both clock phases are made locally from `clk` by two inverters, and every clocked
  device uses these two phases, never `clk` itself.
- Both latches cut their feedback while transparent. The master has a transmission-gate
  input (its data come from a driven output), and the slave has a clocked-inverter
  input, so the master reaches the slave only through gates.
- The legs of every stack have their own clock device, and the two level-shifter legs
  share no node.
- All switching devices have the minimum length; the keepers are minimum-size thin
  devices.
- The level-shifter inputs come from the slave's NAND output and a buffer of it, never
  from the latch node.

With these rules a row of six drivers followed 40-code random sequences with resets in
14 of 17 runs over the five corners.

## What remains

Newton still fails now and then: in the three other runs (two of them at tt), on a ramp
of four drivers at tt when all four go from dump to SUM in one step, and more often with
twelve drivers. A failure falls back to gmin stepping silently and corrupts every
register in the circuit. The DC testbenches therefore drive the steering pairs directly
(`static_core`) and load no code through the registers, and the drivers are exercised in
transient runs.
