# Level shifters powering up in the steering state

## What failed

In the start-up bench at ss, 3.0 V, 85 C, the run in which both supplies ramp together
with the reference still off stopped with "timestep too small" 3.35 us in. A copy of
the whole bench ending just before that instant showed every driver's level shifter
with a low and b at AVDD, the state opposite to reset, until reset flipped all 63 of
them together at DVDD 0.72 V.

## Cause

- The cross-coupled pair decides its state while AVDD is below the thresholds, and the
  lighter node wins. Node a drives the gate stage and the SUM dummy, so it carries more
  capacitance than b, and b rose first. b high and a low is the steering state: with
  hold low, the SUM gate follows AVDD.
- The power guard did not hold. Its pull-up chain is weak while AVDD is low, and at
  85 C the guard's pull-down conducts from DVDD 0.4 V; with both supplies rising
  together, valid stayed high and hold low through the whole ramp. The guard holds
  where AVDD comes first (the AVDD-first run: hold high, DVDD at 0).
- With the reference off no unit carries current, so the wrong state reached the LED
  only as the simultaneous flip. With the reference present it would steer the units
  to SUM until reset arrived.

## Fix

In the level shifter shared by switch_driver and range_latch (`xschem/place.tcl`):

- a 40 fF MIM capacitor from b to AVSS (5.2 um x 5.2 um), about twice the load on a,
  so the pair powers up with b low and a high, the reset state, whatever the guard
  does;
- an hv NMOS (0.3 um / 0.45 um) from b to AVSS with its gate on hold, so that while the
  guard holds, the shifter is held in that state as well as its outputs.

The capacitor slows only b's rise, which drops the dump gate after the SUM gate is up
(break after make), by about 3 ns.

## Result

`signoff sim signoff/kohl_sink.toml startup --corner tt,ss_hot,ss_cold,sf_cold,ff_cold`:
the whole start-up bench now finishes at ss_hot, for the first time, and at tt,
ss_cold and sf_cold. At ff_cold the run with DVDD first stops 1.53 us in, with AVDD at
0 and no node moving faster than 0.3 V/us (doc/notes/bench-led-junction.md).
