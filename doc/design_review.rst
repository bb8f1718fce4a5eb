Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the locked limits and the plan. They worked cases by hand from
the kit's model files; nothing was simulated in the review itself. A second
round of cases came later, also worked by hand against the plan. Each case
below names the testbench or run that now covers it. The status column says
what stands today; figures are in the README results table.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Function rows that hold each code to code x nominal LSB fail a part
       whose full scale is 1 % off (codes 51 to 63), or 3 % off at a corner
       (every code above 16).
     - serious
     - Each code is held to code x (the run's own full scale / 63); full-scale
       error has rows of its own.
     - dac_sweep, dac_steps (scripts/code_errors.tcl)
   * - 2
     - A 9.5 um2 master diode gives a range-ratio sigma of 1.0 to 1.5 %, and up
       to a fifth of parts miss 2 %; low-range full-scale sigma 2.3 to 3 %. The
       locked rows run without mismatch.
     - serious
     - Master of at least 100 um2 at the unit's current density, PMOS legs
       sized for 0.3 %.
     - fullscale on 40 mismatch samples at tt: rows range_ratio_mismatch,
       fs_error_low_mismatch, fs_error_high_mismatch
   * - 3
     - The dumping tail rises to AVDD - VGS, and on a full-scale step the
       cascode Cgd pull VCAS down by about 0.21 V.
     - serious
     - Dump gate high level VGOFF = VSUM + VGS from a range-tracking replica.
     - step: rows tail_swing_low/high (0.2 V), vcas_kick_low/high and
       vbn_kick_low/high (20 mV)
   * - 4
     - A low crossing of the steering gates turns both switches off and the
       tail collapses.
     - serious
     - The driver crosses high (make-before-break), the polarity an NMOS pair
       needs. The specification's "low-crossing" driver is read as a driver
       that shapes its crossing, turned for NMOS.
     - step (tail_min_low/high printed), dac_steps
   * - 5
     - RANGE reached range_bias half a period before the codes, and the driver
       latches had no reset: 63 low to 16 high sank up to 6.4 mA for half a
       period, and reset with CLK parked left 1.6 mA flowing.
     - serious
     - RANGE passes a driver register on the same falling edge; RST_N clears
       every driver register to dump.
     - dac_steps: parked-clock reset sample, row range_change_peak
   * - 6
     - With AVDD and IREF up and DVDD at 0, the level shifters start at random
       and up to 6.4 mA reaches the LED.
     - serious
     - Power guard in range_bias holds every pair on dump and the range low
       until DVDD is valid.
     - startup: both supply orders, late reference, row led_unpowered
   * - 7
     - The level shifter's weakest case (slow NMOS from 1.08 V against a
       strong PMOS at 3.6 V and -20 C) was at no corner.
     - serious
     - Fifth corner sf_cold.
     - every row at sf_cold, function_steps in particular
   * - 8
     - Driver latches closed on the edge that launches the next code, an
       untimed race at the fast corner.
     - serious
     - Master-slave driver register on CLK falling, half a period of setup and
       of hold.
     - dac_steps at every corner
   * - 9
     - In moderate inversion gm/ID is about 10 /V, not 2/V_ov, so a profile
       check against the square-law curve fails about half the seed sets; at
       ff_cold sigma_u reaches 2.3 % for 24 um2.
     - serious
     - Prediction from each corner's operating-point gm/ID; unit sized at
       ff_cold for sigma_u of 1.73 % or less.
     - linearity on 40 samples at every corner; inl_low_stretch; mismatch
       profile record (not built yet, listed in signoff/pending)
   * - 10
     - A free-running 20 MHz clock makes the whole-circuit sweep take 38 to
       71 minutes.
     - serious
     - One clock pulse per code change, stopped after the last load.
     - CI time per bench, in the run's report
   * - 11
     - Gates see 3.6 V where the model's safe-operating flags stop at 3.0 V.
     - minor
     - No change: the thick oxide is rated for a 3.3 V supply and the
       specification sets AVDD to 3.0 to 3.6 V. The dump gate swings only to
       VGOFF.
     - none
   * - 12
     - The headroom table used the typical overdrive; at ss_hot 45 mV of
       margin remains at IOUT = 1.0 V.
     - minor
     - Table redone at ss_hot.
     - compliance at ss_hot

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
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
   * - 2
     - A range bit inverted or stuck in driver_bank passed both function rows,
       because each range is judged against its own full scale.
     - serious
     - The function benches set the range through the RANGE pin and the logic,
       and the code-63 sample of each range must lie within 5 % of 1.6002 mA
       (RANGE = 0) or 6.4008 mA (RANGE = 1), or it counts as a code error.
     - dac_sweep, dac_steps (scripts/code_errors.tcl, tests scale-1 to scale-3)
