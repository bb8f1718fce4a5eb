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

## Start-up bench

The start-up bench was the longest per corner, about 8 minutes. Its three power-up runs
held a 20 ns step limit for 65 us, of which the last 45 us are a quiet wait.

Each thermometer line of the bench fixture compares the code with a threshold of its own.
The code ramped from 0 to 63 in 0.1 ns, so it crossed the 63 thresholds one after another,
and ngspice resolved each crossing with steps of a picosecond or less: about 370 time
points and 1,760 Newton iterations a load, half of the reference run's transient. A 1 ps
ramp gave the same count. The code now steps from 0 to 63 at one instant, where a 0.1 ns
ramp crosses 0.5, 9.95 ns before the clock edge, and the load costs 26 time points.

The power-up runs take a 500 ns limit, and a step-control capacitor holds the step to 14 to
25 ns in two windows, 0 to 6 us and 10 to 20 us. They hold the supply and reference ramps,
the reset release and code load of the AVDD-first run, and the LED turning on in every
run. The capacitor's voltage is a sine of 167 ns period inside the windows and 0 outside,
and each window starts and ends on a zero of the sine. The DVDD-first and late-reference
runs release the reset at 6 us and load the code at 7 us, between the windows, where the
breakpoints of those edges and the circuit's own truncation error set the step. The
reference run keeps its 10 ns limit, without the control.

At tt the four runs now take 18,045 Newton iterations against 35,831, and 5,737 time
points against 13,916 (copies of the signoff run folders run with ngspice alone). The
reference run's operating point still takes 1,866 iterations of dynamic gmin stepping.

Times a corner before and after, from the run folders' file times of
`signoff sim signoff/kohl_sink.toml startup --corner tt,ss_hot,ss_cold,sf_cold,ff_cold -j 2`,
and CPU time (user and system) of the same run decks run again with ngspice alone, the
deck before and the deck after side by side, one job each:

| corner | -j 2 before | -j 2 after | CPU before | CPU after | CPU saved |
|---|---|---|---|---|---|
| tt | 493 s | 259 s | 523 s | 278 s | 47 % |
| ss_hot | 485 s | 246 s | 466 s | 227 s | 51 % |
| ss_cold | 490 s | 283 s | 514 s | 279 s | 46 % |
| sf_cold | 488 s | 284 s | 500 s | 254 s | 49 % |
| ff_cold | 523 s | 249 s | 582 s | 307 s | 47 % |

The -j 2 times after the change are from a run of the deck of commit ed92c58. Other jobs
shared the machine, and an earlier -j 2 run of the same deck differed by up to 14 % a
corner, so the CPU columns are the fairer comparison. Every figure of the bench is the
same to its printed digits at the five corners, with no "timestep too small" anywhere,
except the LED current with DVDD at 0 (unpowered). That is read from 5 us to 10 us, which
the step now crosses in longer steps, and it moved by at most 14 fA (1.28e-13 A to
1.24e-13 A at tt), against a limit of 1 uA.

Candidates that were dropped:

- A sine of AVDD, DVDD and the reference enable (20 periods a ramp, so fine steps only
  while they ramp) with a 100 ns limit elsewhere: the DVDD-first run at tt stopped 15.33 us
  in, as the LED turns on after the AVDD ramp.
- That with the step deck's control on the seventh power of the LED current: the
  reference run alone passed 4.5 minutes at tt, against 74 s without it, and was stopped.
- One window from 0 to 20 us with a sine of 240 ns period (steps up to about 35 ns): the
  late-reference run stopped at tt (16.29 us) and at ss_cold (2.145 us).
- The same with 160 ns finished at tt and ss_cold and saved about a quarter, and windows of
  0 to 7 us and 10 to 20 us saved 28 % at tt, both with the code ramp still in place.
- For the reference run's operating point, `noopiter` saved 100 of 1,900 iterations,
  `gminsteps=0` went to source stepping and lost the operating point, and `gminsteps=1`
  changed nothing.
