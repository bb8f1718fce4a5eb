kohl-sink model parameters: unit currents and output conductance in both ranges
.include $ROOT/spice/dac_analog.spice
.include $ROOT/bench/fixture.spice
* The shunt and noopiter serve as in the linearity deck: code 0 floats SUM, and the
* sweep's first point goes straight to gmin stepping.
.option rshunt=1e12 klu noopiter
.param vddl=1.2

* SUPPLIES AND LOAD
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
xref iref ref_sink

* CODE RAMP AND OUTPUT POINTS
* One source sets both code and output voltage. The sweep starts at code 63 with IOUT at
* 2.5 V (x = -2), steps IOUT to 2.25 V and 2.0 V, then runs down one whole code a step at
* 2.0 V to code 1 (x = 62) and reaches code 0 in eighths (x = 70), as the linearity
* deck does. The two ends of the output points bound the bench LED's cathode voltage at
* full scale in both ranges, so the conductance taken between them holds there.
vx x 0 0
bcode code 0 v = pwl(v(x), -2, 63, 0, 63, 62, 1, 70, 0)
bout out 0 v = pwl(v(x), -2, 2.5, 0, 2.0, 70, 2.0)
vout iout out 0
vrange range 0 0
xdut code range iout iref avdd dvdd gate gate static_core

.control
dc vx -2 70 1
let sink = -i(vout)
let gout_low = (sink[0] - sink[2]) / 0.5
echo "$&gout_low" > gout_low.txt
let codes = vector(64)
let currents = vector(64)
let k = 0
while k < 63
  let currents[k] = sink[k + 2]
  let codes[k] = 63 - k
  let k = k + 1
end
let codes[63] = 0
let currents[63] = sink[72]
set lowplot = $curplot
setplot new
let code = {$lowplot}.codes
let current = {$lowplot}.currents
setscale code
wrdata sweep_low.txt current

alter vrange dc=1
dc vx -2 70 1
let sink = -i(vout)
let gout_high = (sink[0] - sink[2]) / 0.5
echo "$&gout_high" > gout_high.txt
let codes = vector(64)
let currents = vector(64)
let k = 0
while k < 63
  let currents[k] = sink[k + 2]
  let codes[k] = 63 - k
  let k = k + 1
end
let codes[63] = 0
let currents[63] = sink[72]
set highplot = $curplot
setplot new
let code = {$highplot}.codes
let current = {$highplot}.currents
setscale code
wrdata sweep_high.txt current
print gout_low gout_high
.endc
.end
