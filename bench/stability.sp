kohl-sink booster stability: loop gain by Tian's method at codes 1, 8 and 63 in each range
.include ../spice/dac_analog.spice
.include fixture.spice
* A 1 Tohm shunt on every node lets the operating point converge at code 0, where SUM
* floats and the booster rails; it moves the output by less than 1e-7 LSB.
* The operating point at code 1 of the low range has failed at one cold corner or another
* with each solver setting as the circuit changed (doc/notes/bench-stability-klu.md).
* KLU without the first plain Newton attempt, as the linearity deck runs, finds it at all
* twelve corners of make corners since unit 0 dumps through the output stage's replica.
.option rshunt=1e12 klu noopiter
.param vddl=1.2 rangebit=0 codev=1 u=1

* SUPPLIES AND LOAD
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
vout iout 0 2.0
xref iref ref_sink

vcode code 0 {codev}
vrange range 0 {rangebit}
xdut code range iout iref avdd dvdd gb gc static_core

* TIAN PROBE
* The loop opens between the booster output gb and the cascode gate gc. The first run
* injects voltage (u = 1), the second current (u = 0).
vi gc gb dc 0 ac {u}
ii 0 gc dc 0 ac {1 - u}

.control
set pm_low = 360
set pm_high = 360
foreach rb 0 1
  foreach cv 1 8 63
    alterparam rangebit=$rb
    alterparam codev=$cv
    alterparam u=1
    reset
    ac dec 20 10 1g
    set voltage_run = $curplot
    alterparam u=0
    reset
    ac dec 20 10 1g
    let iv1 = {$voltage_run}.i(vi)
    let vx1 = {$voltage_run}.v(gc)
    let iv2 = i(vi)
    let vx2 = v(gc)
    let loop = -1 / (1 - 1 / (2 * (iv1 * vx2 - vx1 * iv2) + vx1 + iv2))
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    meas ac unity when loop_db=0 fall=1
    meas ac phase_at_unity find loop_deg at=unity
    let pm = 180 + phase_at_unity
    let gain_db = loop_db[0]
    let ugf_mhz = unity / 1e6
    echo "booster loop, range $rb code $cv: phase margin $&pm deg, unity gain $&ugf_mhz MHz, dc gain $&gain_db dB"
    if $rb eq 0
      if pm lt $pm_low
        set pm_low = "$&pm"
      end
    else
      if pm lt $pm_high
        set pm_high = "$&pm"
      end
    end
  end
end
let pm_low_deg = $pm_low
let pm_high_deg = $pm_high
print pm_low_deg
print pm_high_deg
.endc
.end
