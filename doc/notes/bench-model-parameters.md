# Model bench: high-range run and dead units

## High-range full scale

The first model bench read the high range's full scale from a single whole-circuit run: code 63 low from reset, then a range change to code 63 high, read 0.3 to 0.4 us after the change. At tt that reading fell more than 1 % under the model's full scale, so model_fs failed. That version of the deck was not kept.

- Cause: after a range change at full scale the high range's current comes back over microseconds, not within the 0.12 us that the range_settle row (code 63 low to code 16 high) shows. `make range-recovery` records it at the five CI corners (doc/notes/bias-vcas-range-recovery.md): 1 us after the change the LED is still 0.12 to 0.39 LSB under its level 4.6 us later. The reading was taken on that tail.
- A run that started at code 63 high from initial conditions on every register did not finish its first 0.25 us in ten minutes at tt and was stopped. It was not looked into further.
- Fix: the high range has a run of its own, bench/model_step_high.sp, from the operating point at code 0 high with the registers set by initial conditions as in the step testbench, and a step to code 63. The low range's run starts in reset instead, which needs no initial conditions; its operating point took 25 s at tt against 52 s for one with the registers' initial conditions (both ngspice's own `rusage` over a 25 ns run).

## Dead unit under the planted fault

With the planted fault (tail 40 wired onto tail 39), unit 40 sinks nothing, and the step from code 40 to 41 in the static sweep is what the 1 Tohm shunts leave: +3e-13 A at tt and -4e-13 A at ss_hot (`signoff run signoff/kohl_sink.toml --only faults` on commit cd65e6a). The bench then stopped at ss_hot, because both the parameter script and the model refused a unit that was not above zero, and a stopped bench is no catch for the fault's row.

- Fix: a unit is taken as measured, zero or negative, since a dead unit is what the transistors show under such a fault. The model still refuses a range whose units sum to zero or less, and a full scale or time constant that is not above zero. With the fault, model_dnl_low reads 1 LSB at every CI corner.
