# Whole sign-off run over the CI time limit

## What failed

A whole `signoff run signoff/kohl_sink.toml` took about 85 minutes of spec checks on an
8-core machine, and on the 2-core CI machine it did not finish within CI's 120 minutes.
signoff runs as many jobs as the machine has cores, so the CPU time of the benches, not
their wall time here, sets the CI time: by the run times measured, that version needed
several hundred CPU minutes.

## Cause

- Each switch driver had 44 devices, its own clock inverters among them, and 63 of them
  made up about 85 % of the 3,300 PSP devices of the whole circuit. Loading the devices
  is most of the cost of a Newton iteration (about 17 ms of 22 ms).
- ngspice used its default Sparse solver; KLU factors the 13,000-equation matrix about
  five times faster.
- Where XSPICE devices are present (the logic's bridges and d_cosim), ngspice lowers the
  truncation-error tolerance trtol from 7 to 1 unless `xtrtol` is set, so the
  whole-circuit decks took about 1.6 times the time points they take with the default.
  Each clock edge then cost 40 to 100 time points.
- The linearity sweep ran upwards from code 0 in quarter codes: 253 points a range, and
  code 0, where SUM floats, sent ngspice into gmin stepping at several points.
- The start-up bench had become four long power-up runs.

## Fix

- Leaner driver register: a static master-slave register with transmission gates and
  long-channel keepers (15 devices, cleared by a NAND in the master and a pull-up in the
  slave) and the bank's shared ck and ckb, so 31 devices a driver with its steering
  pair; the range latch has the same register (27 devices).
- `.option klu` in every deck, and `set xtrtol=7` in the decks with the logic.
- The linearity sweep runs down from code 63 in whole codes (64 points a range); the
  result of one sample was the same to 1e-4 LSB and it took 9 s instead of 22 s.
- The start-up reference run starts with the supplies present (6 us); the three power-up
  orders ramp in 5 us instead of 10 us, so their runs are 65 us instead of 80 us.
- The sweep runs as four segments of 64 codes instead of eight of 32, so four operating
  points fewer.
- `reltol=1e-3` in the transient decks, with the maximum step held to 10 ns (20 ns in
  the start-up power-up runs), because with longer steps runs stopped with "timestep too
  small" (doc/notes/bench-transient-cost.md).
- Result: one whole `.ci/run` held to two cores took 62 minutes, the spec check 3,719 s.

## Second overrun

With the repairs of the full-scale step, the drawn unit array and its rule check, the
clean-clone CI held to two cores ran far longer than before. Times of single runs, from
the file times of the run folders:

| bench | before | now | cause |
|---|---|---|---|
| linearity, one sample | 8 s | 28 s | the gm/ID probe's four `op` runs each start with gmin stepping (13 s); the two sweeps take 15 s against 8 s |
| step, one corner | 2.0 min | 7.0 min | maximum step of 1 ns in place of 10 ns (doc/notes/bench-step-led-overshoot.md) |

Not mended yet. The probe can read gm/ID inside the sweeps, from a second probe copy with
its gate 1 mV higher, with no `op` of its own. The step bench's limit is to be set again
against the LED capacitance that now sits across the junction.

## Third pass

- The gm/ID probe reads its 1 mV step at the sweep's last point, code -1, which the
  static core takes as code 0, with no `op` of its own; each sweep's first point goes
  straight to gmin stepping (`noopiter`), and the range is set by its source without a
  reload. One linearity run alone took 13.2 s against 27.8 s, with the same figures to
  the last printed digit except gm/ID (10.099 against 10.130 at tt, the two `op` runs
  and the sweep converging to within reltol of each other).
- The full-scale mismatch rows read the code-63 points of the linearity sweeps of the
  same samples, so the full-scale bench runs once a corner instead of 40 times.
- The step bench keeps its 1 ns limit. With the LED capacitance across the junction, 2 ns
  still reported a 3.6 % up-peak in the low range at tt and 5 ns 9.9 %, against 0.4 % at
  1 ns, and 5 ns saved only a quarter of the run (3.4 against 4.5 minutes alone).

Times from the clean-clone CI run on the design before the Rin change, held to two cores
(`taskset -c 0,1`), from the file times of its run folders; two runs share the two cores
at a time, so the sum of the single runs is about twice the wall time:

| bench | runs | median minutes a run | sum |
|---|---|---|---|
| linearity | 200 | 0.24 | 48.4 |
| startup | 5 | 9.16 | 43.7 |
| step | 5 | 7.21 | 31.6 |
| dac_sweep | 1 | 24.65 (four segments and the static core) | 24.7 |
| dac_steps | 5 | 4.82 | 24.5 |
| stability | 5 | 0.75 | 4.1 |
| supply, fullscale, compliance | 1, 5, 5 | 0.67, 0.12, 0.06 | 1.6 |

The whole `.ci/run` took 5,637 s (94 minutes), the spec check 5,569 s: under CI's 120
minutes, over the 60 minutes aimed at. The start-up, step and whole-circuit benches are
the transient runs left to shorten.

## Fourth pass

Single runs timed alone on one core, with the settings before and after:

- Linearity: ngspice starts every DC sweep from nothing, so each sweep's first point takes
  gmin stepping (about 1,700 iterations), and code 0, where SUM floats, took it again
  inside each sweep (about 1,900 iterations, against 5 for an ordinary point). The ramp
  now reaches code 0 from code 1 in eighths of a code (about 70 iterations for the
  eight points), stepping a second source that sets the code; only whole codes are
  written to the sweep files. One run at ff_cold took 8.3 s against 13.6 s, with the
  same figures to the printed digits. A single sweep over both ranges was tried and
  dropped: at ff_cold the high range, run upwards, needed gmin stepping at 59 points
  and the run took 2.5 minutes.
- Whole-circuit decks (dac_sweep segments, dac_steps): the truncation-error factor is
  50 instead of 7 (`bench/sequences.tcl` says what each figure moved by). The
  low-range up segment alone took 308 s against 482 s at tt; a 20 ns step limit in
  place of 10 ns saved 3 %, and a factor of 20 gave 395 s.
- Step: each level is held 1.2 us instead of 1.95 us (2.5 us a range in place of 4 us),
  still more than ten times the slowest settling of the corners.
- Start-up: a 100 ns step limit in the power-up runs stopped four of the five corners
  (doc/notes/bench-led-junction.md); the runs keep 20 ns, and the bench stays the
  longest per corner.

Not changed: the dac_sweep period (300 ns a code), whose cost is mostly the 128 clock
edges of a segment (about 50 time points each at the old tolerance), and the start-up
windows, which the locked row sets (50 us after the last supply or the reference).

With these changes the clean-clone CI run of commit bac9096, held to two cores
(`taskset -c 0,1`), took 4,706 s (78 minutes), the spec check 4,632 s:

| bench | runs | median minutes a run | sum |
|---|---|---|---|
| linearity | 200 | 0.17 | 34.4 |
| startup | 5 | 9.74 | 47.5 |
| step | 5 | 5.93 | 29.3 |
| dac_sweep | 1 | 17.73 (four segments and the static core) | 17.7 |
| dac_steps | 5 | 3.58 | 16.6 |
| stability | 5 | 0.89 | 5.8 |
| supply, fullscale, compliance | 1, 5, 5 | 0.77, 0.13, 0.06 | 1.8 |

That is still over the 60 minutes aimed at. The start-up bench is now a third of the
whole, and its three 65 us power-up runs at a 20 ns step limit are the next to shorten.

## Pulse bench and step control

The pulse testbench added about 17 CPU minutes over the five CI corners. The step deck
now makes the step control follow the LED current and holds the step to 5 ns instead of
1 ns (doc/notes/bench-step-led-overshoot.md), which about halves its runs. The start-up
deck's pivrel and abstol options, which let it finish at every corner, left its run time
where it was. The clean-clone CI of commit 64ffb3f took 4,461 s on two cores, with these
medians of a run from the run folders' file times: start-up 8.9 minutes, step 3.6,
pulse 3.4, dac_steps 3.1, dac_sweep 15.8 (once), stability 0.8, supply 0.75, linearity
0.14 (200 runs), fullscale 0.11 and compliance 0.05.

## Model bench and start-up

The model bench adds a static sweep and one whole-circuit run at each corner, and its
planted fault runs it at every corner again. Its first version took about 2 CPU minutes
a corner, most of it in the operating point of a run that set the registers by initial
conditions; one run from reset takes about 1 (doc/notes/bench-model-parameters.md). The
start-up deck steps its code at one instant instead of ramping it through the 63
thresholds of the fixture, and holds its step only in the windows where the supplies ramp
and the LED turns on, so it takes about half its earlier CPU time with the same figures
(doc/notes/bench-transient-cost.md). The clean-clone CI of commit b5c073f took 4,309 s on
two cores, the spec check 3,916 s and the faults 347 s, with these medians of a run from
the run folders' file times: start-up 4.35 minutes, step 3.41, pulse 3.56, dac_steps
3.12, model 1.08 (1.89 under the fault), dac_sweep 15.4 (once), stability 0.79, supply
0.84, linearity 0.14 (200 runs), fullscale 0.10 and compliance 0.06.


## Logic, flow and the model's short bench

The logic bench (0.6 minutes, once) and the OpenROAD flow of code_logic (1.0 minute, once)
were expected to push CI past 75 minutes, because the planted tail fault also reran the
whole model bench at every corner, 1.89 minutes a run. The model's INL, DNL and timing
rows need only its static deck, so they moved to a second bench, model_units, which runs
that deck alone in 0.11 minutes a corner, and the fault now runs that bench. The faults
took 64 s instead of 347 s. The clean-clone CI of commit b5704f9 took 3,758 s on two
cores, the spec check 3,624 s, with these medians of a run from the run folders' file
times: start-up 3.85 minutes, step 3.55, pulse 3.35, dac_steps 2.82, model 0.96,
model_units 0.11, dac_sweep 14.4 (once), flow 1.02 (once), logic 0.63 (once), stability
0.76, supply 0.66, linearity 0.12 (200 runs), fullscale 0.11 and compliance 0.04.

The clean-clone CI of commit af81e42, which changes only the number check of the flow's
figure script, started an hour later on the same machine and took 5,450 s, the spec check
5,257 s and the faults 114 s, with the same figures in every row. Every bench ran 1.3 to
1.6 times slower than in the run of b5704f9, the single-threaded Icarus logic bench too
(0.88 against 0.63 minutes) and linearity 0.18 against 0.12 minutes a run, so the machine
itself was slower, not the order of the runs: start-up 6.24 minutes, step 4.73, pulse 4.38,
dac_steps 4.62, model 1.53, model_units 0.18, dac_sweep 18.6, flow 1.51, logic 0.88,
stability 1.28, supply 1.03, fullscale 0.13 and compliance 0.08.

## Benches at every legal operating point

The repairs for the twelve corners add a bench and density: the range-change rows run in a deck of their own (bench/range_change.sp) with 0.25 ns steps for 300 ns around the change, the pulse deck runs at 10 ns in place of 20 ns, and the start-up deck halves its step-control period from 0 to 6 us. Against that, the step and pulse decks seed the high range's operating point from the low range's (doc/notes/bench-step-pulse-cost.md), and the dac_sweep segments run at 20 ns. The clean-clone CI of commit 8218dc5, held to two cores (`taskset -c 0,1`) with an empty HOME and nothing else running, took 5,495 s (91.6 minutes), the spec check 5,317 s and the planted faults 93 s, SIGNOFF PASS for both configurations, with these medians of a run from the run folders' file times (two runs share the two cores):

| bench | runs | median minutes a run | sum |
|---|---|---|---|
| linearity | 200 | 0.18 | 38.2 |
| startup | 5 | 6.64 | 33.0 |
| range_change | 5 | 3.80 | 19.0 |
| dac_steps | 5 | 3.20 | 18.3 |
| pulse | 5 | 3.22 | 16.9 |
| dac_sweep | 1 | 15.5 (four segments and the static core) | 15.5 |
| step | 5 | 3.00 | 15.2 |
| model | 5 | 1.27 | 8.4 |
| stability | 5 | 1.04 | 6.0 |
| flow, supply, model_units, fullscale, logic, compliance | 1, 1, 5, 5, 1, 5 | 1.08, 1.04, 0.15, 0.13, 0.63, 0.05 | 4.5 |

The sums count a run's wall time; dac_sweep runs five decks side by side, so its CPU time is larger than its sum.

The machine ran slow that day, as in the run of af81e42 (linearity 0.18 minutes a run against 0.12 in the run of b5704f9). The run is over the 75 minutes aimed at and under CI's 120.

## Unit 0 through the replica

The supply deck now reads codes 0 and 63 with a 10 ns step limit, the start-up deck runs both step-control windows at 83 ns, and the stability deck runs on KLU (doc/notes/out-code-zero-supply.md). The clean-clone CI of commit 9f8ff44, held to two cores (`taskset -c 0,1`) with an empty HOME and nothing else running, took 5,929 s (98.8 minutes), the spec check 5,742 s and the planted faults 103 s, SIGNOFF PASS for both configurations, with these medians of a run from the run folders' file times (two runs share the two cores):

| bench | runs | median minutes a run | sum |
|---|---|---|---|
| linearity | 200 | 0.21 | 44.0 |
| startup | 5 | 7.28 | 36.7 |
| pulse | 5 | 4.26 | 21.9 |
| range_change | 5 | 3.87 | 21.9 |
| dac_steps | 5 | 3.17 | 16.3 |
| step | 5 | 3.10 | 15.9 |
| dac_sweep | 1 | 15.3 (four segments and the static core) | 15.3 |
| model | 5 | 1.28 | 7.8 |
| stability | 5 | 0.68 | 3.5 |
| supply, model_units, flow, logic, fullscale, compliance | 1, 5, 1, 1, 5, 5 | 1.99, 0.30, 1.20, 0.73, 0.13, 0.05 | 5.9 |

Against the run of 8218dc5, start-up took 10 % longer a run and pulse 32 %, while dac_steps, step and range_change took about what they did, and stability less on KLU. The supply deck reads two codes over 5 us where it read one over 3 us, and took 1.99 minutes against 1.04. The whole run is 7 minutes longer, still under CI's 120 minutes and over the 75 aimed at.
