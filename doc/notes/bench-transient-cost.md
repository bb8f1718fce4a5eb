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

- The transient decks set a maximum step (50 ns, 200 ns for start-up) and keep
  `method=gear reltol=1e-4`.
- The sweep runs as eight segments of 32 codes, each from reset, side by side
  (`scripts/run_segments.sh`, a command testbench); their samples are judged together
  by `scripts/code_errors.tcl`, so each range still takes its full scale from its own
  code-63 samples.
- A leaner driver register (about 36 devices) is possible now that no testbench loads
  codes through the registers in DC, and would shorten every transient run.
