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
