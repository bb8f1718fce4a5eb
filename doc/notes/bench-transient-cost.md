# Cost of the whole-circuit transient runs

## What failed

The first whole-circuit sweep (every code up and down in both ranges, 254 code loads
at 300 ns each) ran as one deck. With 63 drivers of 44 devices the circuit has about
3,300 PSP devices and 15,700 equations, and each Newton iteration costs about 20 ms.
Ten code loads of `dac_steps` took about ten minutes at tt, so the single sweep deck
would have needed more than three hours, over the CI limit.

## Cause

Every clock pulse moves the clock inverters and latches of all 63 drivers, and the
default maximum time step of ngspice (the print step, 1 ns) kept the steps short in the
quiet part of each code as well. Looser tolerances (reltol 1e-3 with a larger vntol)
made the runs two to three times shorter but broke a code load in `dac_steps` and left
the bench LED with "timestep too small", so they were not kept.

## Fix

- The transient decks set a maximum step (now 10 ns, and 20 ns in the start-up
  power-up runs), which the runs need (last point).
- The sweep runs in segments, each from reset, side by side
  (`scripts/run_segments.sh`, a command testbench); their samples are judged together
  by `scripts/code_errors.tcl`, so each range still takes its full scale from its own
  code-63 samples.
- The leaner driver register, KLU, `xtrtol` and `reltol=1e-3` came later, when the whole
  run proved too long for CI (doc/notes/ci-time.md). With reltol 1e-3 and KLU, runs
  stopped with "timestep too small" after a step down when the step could grow to
  50 ns, and start-up runs stopped at every corner when it could grow to 50 ns; with
  the 10 ns and 20 ns ceilings they ran through at every corner.
