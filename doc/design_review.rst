Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the locked limits and the plan. They worked cases by hand from
the kit's model files; nothing was simulated in the review itself. A second
round of cases came later, also worked by hand against the plan, a third
after the first landing and a fourth after the array was drawn. Each case
below names the testbench or run that now covers it. The status column says what stands in the last CI run, with the
pending key of a case still open; figures are in the README results table.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 16 10

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 1
     - Function rows that hold each code to code x nominal LSB fail a part
       whose full scale is 1 % off (codes 51 to 63), or 3 % off at a corner
       (every code above 16).
     - serious
     - Each code is held to code x (the run's own full scale / 63); full-scale
       error has rows of its own.
     - dac_sweep, dac_steps (scripts/code_errors.tcl)
     - met
   * - 2
     - A 9.5 um2 master diode gives a range-ratio sigma of 1.0 to 1.5 %, and up
       to a fifth of parts miss 2 %; low-range full-scale sigma 2.3 to 3 %. The
       locked rows run without mismatch.
     - serious
     - Master of at least 100 um2 at the unit's current density, PMOS legs
       sized for 0.3 %.
     - fullscale on 40 mismatch samples at tt: rows range_ratio_mismatch,
       fs_error_low_mismatch, fs_error_high_mismatch
     - met
   * - 3
     - The dumping tail rises to AVDD - VGS, and on a full-scale step the
       cascode Cgd pull VCAS down by about 0.21 V.
     - serious
     - Dump gate high level VGOFF = VSUM + VGS from a range-tracking replica.
     - step: rows tail_swing_low/high (0.2 V), vcas_kick_low/high and
       vbn_kick_low/high (20 mV)
     - met
   * - 4
     - A low crossing of the steering gates turns both switches off and the
       tail collapses.
     - serious
     - The driver crosses high (make-before-break), the polarity an NMOS pair
       needs. The specification's "low-crossing" driver is read as a driver
       that shapes its crossing, turned for NMOS.
     - step (tail_min_low/high printed), dac_steps
     - met
   * - 5
     - RANGE reached range_bias half a period before the codes, and the driver
       latches had no reset: 63 low to 16 high sank up to 6.4 mA for half a
       period, and reset with CLK parked left 1.6 mA flowing.
     - serious
     - RANGE passes a driver register on the same falling edge; RST_N clears
       every driver register to dump.
     - dac_steps: parked-clock reset sample; range_change: row
       range_change_peak
     - met
   * - 6
     - With AVDD and IREF up and DVDD at 0, the level shifters start at random
       and up to 6.4 mA reaches the LED.
     - serious
     - Power guard in range_bias holds every pair on dump and the range low
       until DVDD is valid.
     - startup: both supply orders, late reference, row led_unpowered
     - met
   * - 7
     - The level shifter's weakest case (slow NMOS from 1.08 V against a
       strong PMOS at 3.6 V and -20 C) was at no corner.
     - serious
     - Fifth corner sf_cold.
     - every row at sf_cold, function_steps in particular
     - met
   * - 8
     - Driver latches closed on the edge that launches the next code, an
       untimed race at the fast corner.
     - serious
     - Master-slave driver register on CLK falling, half a period of setup and
       of hold.
     - dac_steps at every corner
     - met
   * - 9
     - In moderate inversion gm/ID is about 10 /V, not 2/V_ov, so a profile
       check against the square-law curve fails about half the seed sets; at
       ff_cold sigma_u reaches 2.3 % for 24 um2.
     - serious
     - Prediction from each corner's operating-point gm/ID; unit sized at
       ff_cold for sigma_u of 1.73 % or less.
     - linearity on 40 samples at every corner; inl_low_stretch; rows
       inl_mid_k16, inl_mid_k32 and inl_mid_k48; `make profile`; the model
       bench's parameters through 1000 draws of the unit sigma
       (`make inl-yield`)
     - met
   * - 10
     - A free-running 20 MHz clock makes the whole-circuit sweep take 38 to
       71 minutes.
     - serious
     - One clock pulse per code change, stopped after the last load.
     - CI time per bench, in the run's report
     - met
   * - 11
     - Gates see 3.6 V where the model's safe-operating flags stop at 3.0 V.
     - minor
     - No change: the thick oxide is rated for a 3.3 V supply and the
       specification sets AVDD to 3.0 to 3.6 V. The dump gate swings only to
       VGOFF.
     - none
     - none needed
   * - 12
     - The headroom table used the typical overdrive; at ss_hot 45 mV of
       margin remains at IOUT = 1.0 V.
     - minor
     - Table redone at ss_hot.
     - compliance at ss_hot
     - met

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 16 10

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 1
     - The startup row compared the output with its own settled value, so a
       power guard that never releases (0 against 0), or one that leaves the
       range low (1.6 mA against 1.6 mA), passed.
     - serious
     - The settled value comes from a reference run at the same corner with
       supplies and reference present from the start, and that run must lie
       within 5 % of 6.4008 mA.
     - startup: row startup (error against the reference run), row
       startup_reference
     - met
   * - 2
     - A range bit inverted or stuck in driver_bank passed both function rows,
       because each range is judged against its own full scale.
     - serious
     - The function benches set the range through the RANGE pin and the logic,
       and the code-63 sample of each range must lie within 5 % of 1.6002 mA
       (RANGE = 0) or 6.4008 mA (RANGE = 1), or it counts as a code error.
     - dac_sweep, dac_steps (scripts/code_errors.tcl, tests scale-1 to scale-3)
     - met

Third round
-----------

A read of the first landing with probe simulations of single benches on the
schematic netlists, no mismatch, and a reading of the repairs proposed for it.
Each case is kept as a row of our own, or as a unit test of the measurement
scripts.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 16 12

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 1
     - At code 0 the output cascode carries nothing and the booster rails its
       gate (0.42 V low range, 0.70 V high, against 1.28 and 1.55 V at code
       63). On a 0 to 63 step SUM and the tails sit at 0 V for about 200 ns,
       VCAS moves 281 and 359 mV, VBN 52 and 77 mV, and the LED overshoots to
       2.05 mA and 7.23 mA at tt.
     - serious
     - At code 0 the booster senses the source of a replica of the output
       cascode, one LSB through MC / 63, instead of SUM, so it holds the
       full-scale gate level in its own loop with no switch on the gate.
       The replica's drain sits on a PMOS diode near the cascode's drain
       level, and VCAS gets 44 pF of MIM capacitance (48 pF since the fourth
       round, case 6). The step bench starts the step
       from the operating point at code 0.
     - step: vcas_kick_low/high, vbn_kick_low/high, step_peak_up_low/high
     - met
   * - 2
     - The SUM-side switch sends over 98 % of its channel charge to SUM, and
       the cascode passes it to the LED: a 63 to 0 step peaks at 2.09 mA at
       tt and 2.50 mA at ff_cold. This is the cause of range_change_peak.
     - serious
     - A dummy switch on SUM with the main switch's channel area and overlap,
       both ends on SUM, driven at the same instant by the level shifter that
       drives gon. gon stays at AVDD.
     - step: step_peak_down_low/high; dac_steps: range_change_peak
     - met; range_change_peak met since Rin is 11 kohm (doc/notes/bias-range-charge-packet.md)
   * - 3
     - After a range change VBN moves 0.76 to 0.94 V on 30 uA of added leg
       current, and the LED stays under 1.5 mA for 105 ns at tt. No document
       gave a settling time.
     - serious
     - An inverter on the range bit kicks 0.35 pF into VBN and 2.6 pF (now
       2.85 pF) into VCAS on the range edge, with no static current. It charges from the
       edge at AVDD swing rather than from capacitors precharged to the
       level difference; the bias loops correct the rest.
     - dac_steps: range_change_settle, dip printed; a range change at code
       63 (`make range-recovery`)
     - met
   * - 4
     - The unit cascode has 3.8 mV of saturation margin at ss_hot in the high
       range, the source 84 mV.
     - minor
     - VCAS lowered so that the two devices share the headroom.
     - compliance: unit_margin
     - met
   * - 5
     - The INL tests pass with the LSB hard-wired to 25.4 uA, code_errors
       gives 0 errors on a file of three samples, a lost sweep segment goes
       unseen, and both parsers accept nan and inf.
     - serious
     - High-range ramps with gain and offset, the expected (range, code) set
       of each bench, all four segments required, non-finite values fail
       naming file and line.
     - tcltest (tests/linearity.test, tests/code_errors.test)
     - met
   * - 6
     - The startup deck stopped with "timestep too small" in the bench LED at
       ss, 3.6 V, -20 C.
     - serious
     - The bench LED's 1 pF junction capacitance behind its 10 ohm made a
       10 ps pole; without it the run finished. After the step repairs the
       power-up runs (not the reference run) stopped while the supplies
       ramp. The bench LED now has 1 Gohm of junction leakage and the deck
       10 fF on every node for the wiring. At ss_hot the 63 level shifters
       came up in the state opposite to reset and flipped together when
       reset arrived; each level shifter now has 40 fF from b to AVSS and a
       hold transistor on b, so it powers up in its reset state, and the
       bench finishes at ss_hot. It still stops at ff_cold, in the DVDD-first
       run at an instant when nothing in the circuit moves; ten recorded
       trials of the bench and solver did not mend that
       (doc/notes/bench-led-junction.md,
       doc/notes/driver-level-shifter-power-up.md).
     - startup at ss_cold_high (doc/corners.md) and at every CI corner
     - met at every CI corner since the deck sets pivrel and abstol (fourth
       round, case 1)
   * - 7
     - The tails' wire load of 5 fF is low, because the steering pairs sit in
       the driver bank, and the reference sink had no pin capacitance.
     - minor
     - Each tail gets 30 fF for 150 um of Metal2 from the array to the driver
       bank, on top of the in-array runs that the extraction carries, and
       IREF gets 10 pF for the reference sink and its route.
     - every transient bench
     - met
   * - 8
     - README rows bound to the extracted array said "met" with only the
       schematic run; operating-point and unit-spread tables came from decks
       that are not committed; `make dac` needed gnuplot before CI had
       installed it.
     - minor
     - Each README figure names its netlist; the tables now come from
       `make corners` and `make profile`; `make dac` installs what it draws
       with.
     - README, doc/unit_sizing.md, doc/corners.md
     - met
   * - 9
     - The DC and small-signal benches replace the drivers and the range latch
       with sources, which the specification does not allow between blocks,
       and nothing in CI showed that the substitution holds.
     - serious
     - The whole-circuit sweep also sweeps the static core at tt and compares
       them code by code.
     - dac_sweep: static_core_difference; model: model_fs at every corner
       compares a model made from the static core's sweeps with the whole
       circuit's full scale at the bench LED
     - met since Rin is 11 kohm; it read 0.0605 LSB after a range change before, from the reference pin's slow return (doc/notes/bias-reference-range-tail.md)

Fourth round
------------

A read of the landing with the drawn array: its netlists and layout, a
clean-clone CI, 40 mismatch samples at three corners on seeds that CI does
not use, a third 200-sample profile set, the whole-circuit benches at five
corners the project had not run, and probe runs of pulses from code 0, of
the power-up bench with solver options and of a resistance in the array's
AVSS return. Every binding row held wherever it ran.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 16 12

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 1
     - The locked start-up rows were not measured at ff_cold. The stop was in
       the AVDD-first run, 1.534 us in with AVDD at 1.10 V, not in the
       DVDD-first run as the bench's note said, and the solution was nan at
       every retry: KLU's stale pivot order.
     - serious
     - The start-up deck sets pivrel=0.1 for the pivot order and abstol=1e-13
       for the LED junction's picoamperes, without which the late-reference
       run stopped at ss_cold. A 50 ns or 100 ns step limit still stops, so
       the 20 ns limit stays (doc/notes/bench-led-junction.md).
     - startup at every CI corner
     - met
   * - 2
     - The 200-sample profile of CI's seeds lies above the predicted mid-code
       profile (28 codes outside the band of one code), while other seed
       sets do not. The excess exists only in thermometer order.
     - serious
     - A whole-curve statistic, the mean over codes 8 to 55 of measured over
       predicted sigma, with a 99 % band from a Monte Carlo of 200 samples of
       independent units (0.915 to 1.080). Four seed sets at tt give 1.125,
       1.021, 0.980 and 1.038. The same samples switched in a shuffled order
       give 1.041, so the excess follows the draws of CI's set and not the
       code (doc/unit_sizing.md, doc/notes/profile-thermometer-draws.md).
     - make profile, make profile-order
     - open, mismatch_profile: CI's set lies above the band
   * - 3
     - Pulses from code 0 to mid codes after a stay at code 0 peaked 14.7 %
       (0 to 40 low) and 14.4 % (0 to 8 high) over the final level at tt,
       for about 20 ns, and no row saw steps other than 0 to 63.
     - minor (coverage)
     - No circuit change. The LED current rises from below; the peaks were
       the integration running past the LED's turn-on with a 10 ns step
       limit, and a 0.25 ns limit gives 0.41 % at most. The pulse bench
       (and now the step bench) makes the step control follow the LED
       current (doc/notes/bench-pulse-led-peak.md). The whole-circuit decks
       at 10 ns keep the plain control, so range_change_peak may read high.
     - pulse: pulse_peak_low/high, pulse_settle_low/high, charge and width
       printed
     - met
   * - 4
     - A resistance shared by the array's sources and the master diode's
       source moves both full scales and the range ratio while INL stays
       put, and capacitance-only extraction cannot show it.
     - serious (integration)
     - The floor plan returns the master's source through a sense line to
       the array's AVSS grid and limits the resistance the integration may
       add to 0.08 ohm. make avss-return records -1.62 %/ohm (low),
       -3.63 %/ohm (high) and -0.082/ohm on the range ratio at tt
       (doc/notes/bias-avss-return.md, doc/unit_array_layout.md).
     - make avss-return, doc/avss_return_tt.txt
     - recorded; the datasheet states the limit
   * - 5
     - The VCAS and VGOFF holding capacitors take more area than the array.
     - minor
     - The floor plan places them and counts their area: 41,124 um^2 of MIM
       with the range-edge packets, 1.75 times the array
       (doc/unit_array_layout.md).
     - doc/unit_array_layout.md
     - recorded
   * - 6
     - The VCAS kick of the high-range full-scale step was 21.3 mV at the
       crossing ff, 3.0 V, 85 C, over our 20 mV row.
     - minor
     - VCAS holds 48 pF and its range-edge packet is 2.85 pF; the kick reads
       19.8 mV at that crossing and at most 17.5 mV at the CI corners
       (doc/notes/bias-vcas-kick-crossing.md).
     - step at the crossings (make corners) and at every CI corner
     - met

Fifth round
-----------

A read of the model, logic and flow landing: a clean-clone CI held to two
cores, 40 mismatch samples at tt on seeds that CI does not use, the
whole-circuit transient benches and the short benches at five corners inside
the specification that the project had not run, the pulse bench without its
step control at a 0.25 ns limit, and the pulse and range-change benches with
an LED model written elsewhere. Its cases 7 to 11 came from a second read, of
the proposed repairs and of the plan beyond the specification, worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 16 12

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 1
     - At a corner CI does not run, the start-up bench's AVDD-first run
       stopped 1.90 us in with "timestep too small", the bench LED named, and
       a deck holding that run alone stopped at the same instant.
     - serious
     - The start-up deck runs with the LED's step control off (every row
       reads a settled level or a dark LED) and reads led_unpowered over
       every power-up run. The 1.90 us instant, rerun at 0.25 ns at two
       crossings, has the LED dark and every level shifter in its reset
       state. With the stack-node ties of case 3 the AVDD-first run stopped
       in that window at ss_cold and at fs, 3.6 V, -20 C; rerun at 0.25 ns,
       the LED stays dark there, and the deck now halves the step-control
       period of its first window (doc/notes/bench-startup-crossings.md).
     - startup in make corners (doc/corners.md)
     - met at every CI corner and crossing since both windows run at
       83 ns (doc/notes/bench-startup-crossings.md)
   * - 2
     - At another corner the step and pulse benches were void: the step
       control's seventh power of the LED current overflowed on a wild
       iterate of the operating point's gmin stepping.
     - serious (bench)
     - The step control lives in the bench LED subcircuit, its current
       clamped to 0 to 20 mA before the power, with a parameter that turns it
       off; every deck uses that subcircuit. With the stack-node ties the
       pulse deck's high-range run stopped at two 3.6 V crossings at its
       20 ns limit, and runs at 10 ns.
     - step and pulse in make corners
     - met
   * - 3
     - At a corner CI does not run, dac_steps stopped 0.764 us in after
       "singular matrix" at the power guard's lo_b, a node between two off
       devices.
     - serious
     - PSP 103 gives a channel only 1e-15 S, under ngspice's pivot
       threshold. Every stack node that floats between two off devices gets
       a tie transistor that conducts exactly when the stack is cut: the
       power guard's lo_a, lo_b and gh1, each driver's nd and gh, the range
       latch's rh and the registers' nm. A remaining stop at the first code
       load was the KLU pivot order; the sequence decks set pivrel=0.1 and
       abstol=1e-13 (doc/notes/bias-stack-node-ties.md).
     - dac_steps in make corners
     - met
   * - 4
     - At code 0 the output cascode's drain sits at the LED supply, above
       AVDD, and no document says which devices see the whole rail or what
       LED supply the output tolerates.
     - serious (integration)
     - A record of the output devices' voltages against the kit's hv MOS
       limits, and the datasheet's absolute maximum ratings.
     - not built yet
     - open, output_limits
   * - 5
     - The whole-circuit decks ran at 10 ns with the plain step control, so
       range_change_peak (1.678 of 1.7 mA) may have read high.
     - minor
     - The range-change rows moved to a plain deck (case 9).
     - range_change
     - met at the CI corners; missed at one crossing (case 9)
   * - 6
     - The review table called the first round's case 5 open on
       range_change_peak, which was met.
     - minor
     - Every status read again.
     - this table
     - met
   * - 7
     - A record at code 0 and full scale alone misses the states of most
       stress: with AVDD absent nothing holds the output cascode's gate, and
       it can carry the whole LED supply.
     - serious (integration)
     - The record covers code 0, code 63, the transient after 63 to 0 and
       AVDD at 0 with DVDD up and down, each figure against its named limit,
       with the LED-supply limit of each state and a sequencing rule.
     - not built yet
     - open, output_limits
   * - 8
     - The start-up stop fell in a window that led_unpowered did not read, so
       a bench option that carried the run past it could sign off a flash.
     - serious
     - led_unpowered reads every power-up run from 10 ns to its reset
       release. The window of the stop was rerun at 0.25 ns before any
       change: the LED stays within picoamperes. The same records show the
       power guard's sense node lagging AVDD in the first 2 us of the
       AVDD-first ramp, so the level shifters' reset-state power-up, not the
       guard, keeps the switches dumped there.
     - startup: led_unpowered at every corner
     - met; the guard's lag is recorded in doc/notes/bench-startup-crossings.md
   * - 9
     - dac_steps ran the logic at xtrtol=50, which cancels the LED's step
       control, so range_change_peak stood on an integration error of unknown
       size.
     - serious
     - The range-change rows moved to bench/range_change.sp, a plain deck on
       the driven core at the default trtol with the LED's step control, fine
       steps near the change proven against a 0.25 ns copy at tt and ff_cold
       (doc/notes/bench-range-change-deck.md). dac_steps keeps
       function_steps.
     - range_change at every CI corner and in make corners
     - met at the CI corners; range_change_peak missed at ss, 3.6 V, -20 C
       (open, range_change_peak_crossing)
   * - 10
     - A power-down that turns the bias and booster off loses the code-0
       hold of the cascode gate, and a wake with a code loaded races.
     - serious (planned mode)
     - The plan's power-down asserts hold and releases the drivers only after
       the replica hold has settled, with wake-up rows.
     - not built; a mode beyond the specification
     - planned
   * - 11
     - CI took 62.6 and 90.8 minutes on two cores against the 75-minute
       bound, and the repairs add density to the transient benches.
     - serious (budget)
     - The step and pulse decks seed the high range's operating point from
       the low range's; the range-change deck takes fine steps only near the
       change. Each bench's CPU time is in doc/notes/ci-time.md.
     - the clean-clone CI held to two cores
     - open: 98.8 minutes on two cores, under 120 and over the 75 aimed at
       (doc/notes/ci-time.md)

Sixth round
-----------

A read of the supply row at every code, with probe runs of the analog core at
the CI corners.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 16 12

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 1
     - At code 0 a replica unit drew one more LSB from AVDD: 229 uA against
       170 uA, high range, tt.
     - serious
     - Driver 0 dumps unit 0 through the replica.
     - supply: codes 0 and 63, dump current apart
     - met
