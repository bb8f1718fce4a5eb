# Model bench: high-range run and dead units

## High-range full scale

The first model bench read the high range's full scale from a single whole-circuit run: code 63 low from reset, then a range change to code 63 high, read 0.3 to 0.4 us after the change. At tt that reading fell more than 1 % under the model's full scale, so model_fs failed. That version of the deck was not kept.

- Cause: after a range change at full scale the high range's current comes back over microseconds, not within the 0.12 us that the range_settle row (code 63 low to code 16 high) shows. `make range-recovery` records it at the five CI corners (doc/notes/bias-vcas-range-recovery.md): 1 us after the change the LED is still 0.12 to 0.39 LSB under its level 4.6 us later. The reading was taken on that tail.
- A run that started at code 63 high from initial conditions on every register did not finish its first 0.25 us in ten minutes at tt and was stopped. It was not looked into further.
- A second version gave the high range a run of its own, from the operating point at code 0 high with the registers set by initial conditions as in the step testbench. It agreed, but its operating point took 52 s at tt against 25 s for one that starts in reset with no initial conditions (ngspice's own `rusage` over a 25 ns run), and with the fault's reruns the bench cost about 21 CPU minutes of CI.
- Fix: one run, bench/model_step.sp, from reset. It reads the low range 0.25 to 0.35 us after the step and the high range 3.5 us after the range change, by when the tail is below 0.07 LSB at every CI corner (it is so 2 us after the change). The step control on the LED current holds the step where the current moves, so the limit is 20 ns. At tt the bench takes about 1 CPU minute a corner against about 2.

## Code step

Stepping the code from 0 to 63 at one instant, which spares the start-up testbench the ramp's 63 threshold crossings, made this run crawl at tt (it was stopped after more than ten minutes), and the step and pulse testbenches stopped with the step control's seventh power out of range. These decks keep the 0.1 ns code ramp of the step testbench.

## Dead unit under the planted fault

With the planted fault (tail 40 wired onto tail 39), unit 40 sinks nothing, and the step from code 40 to 41 in the static sweep is what the 1 Tohm shunts leave: +3e-13 A at tt and -4e-13 A at ss_hot (`signoff run signoff/kohl_sink.toml --only faults` on commit cd65e6a). The bench then stopped at ss_hot, because both the parameter script and the model refused a unit that was not above zero, and a stopped bench is no catch for the fault's row.

- Fix: a unit is taken as measured, zero or negative, since a dead unit is what the transistors show under such a fault. The model still refuses a range whose units sum to zero or less, and a full scale or time constant that is not above zero. With the fault, model_dnl_low reads 1 LSB at every CI corner.
