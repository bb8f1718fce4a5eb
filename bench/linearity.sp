kohl-sink linearity: code ramp in both ranges, IOUT held at 2.0 V
.include ../spice/dac_analog.spice
.include fixture.spice
* A 1 Tohm shunt on every node lets the operating point converge at code 0, where SUM
* floats and the booster rails; it moves the output by less than 1e-7 LSB. The first point
* of each sweep goes straight to gmin stepping (noopiter): the plain Newton attempt
* before it never converged here and cost 1.3 s of each sweep.
.option rshunt=1e12 klu noopiter
.param vddl=1.2

* SUPPLIES AND LOAD
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
vout iout 0 2.0
xref iref ref_sink

* CODE RAMP
* The ramp runs down from code 63, whose operating point is well defined, one whole code
* a step (x = 0 to 62 for codes 63 to 1), so each point starts from the last. From code 1
* it goes to code 0 in eighths (x = 70): code 0, where SUM floats, took gmin stepping
* again when reached in one step (1,900 iterations, against about 70 for the eighths).
* It ends at code -1 (x = 71), which the static core takes as code 0: that last point
* serves the probe below. Only whole codes from 63 to 0 are written to the sweep file.
vx x 0 0
bcode code 0 v = pwl(v(x), 0, 63, 62, 1, 70, 0, 71, -1)
vrange range 0 0
xdut code range iout iref avdd dvdd gate gate static_core

* UNIT GM/ID PROBE
* A copy of the unit stack outside the DAC, on the array's own VBN and VCAS, gives gm/ID of
* the unit source at this corner for the predicted INL spread. Its gate sits on VBN and
* steps 1 mV above it at the sweep's last point, so the ramp's own solution gives the
* step and no operating point of its own is needed.
bgmstep probe_gate xdut.xanalog.vbn v = 'v(code) < -0.5 ? 1m : 0'
xprobe_source probe_mid probe_gate 0 0 sg13_hv_nmos w=24u l=1.2u ng=4
xprobe_cascode probe_drain xdut.xanalog.vcas probe_mid 0 sg13_hv_nmos w=40u l=0.5u ng=10
vprobe probe_drain 0 0.65

.control
* Each range's sweep file gets codes 63 to 0, picked by their step numbers, from a plot of
* its own whose scale is the code. gm/ID = d ln(I) / dVGS over the 1 mV step between code
* 0 and code -1.
dc vx 0 71 1
let gmid_low = ln(i(vprobe)[71] / i(vprobe)[70]) / 1e-3
print gmid_low
echo "$&gmid_low" > gmid_low.txt
let codes = vector(64)
let sink = vector(64)
let k = 0
while k < 63
  let sink[k] = -i(vout)[k]
  let codes[k] = 63 - k
  let k = k + 1
end
let codes[63] = 0
let sink[63] = -i(vout)[70]
set lowplot = $curplot
setplot new
let code = {$lowplot}.codes
let sink = {$lowplot}.sink
setscale code
wrdata sweep_low.txt sink
let fs_low = sink[0]
set fs_low = "$&fs_low"

alter vrange dc=1
dc vx 0 71 1
let gmid_high = ln(i(vprobe)[71] / i(vprobe)[70]) / 1e-3
print gmid_high
let codes = vector(64)
let sink = vector(64)
let k = 0
while k < 63
  let sink[k] = -i(vout)[k]
  let codes[k] = 63 - k
  let k = k + 1
end
let codes[63] = 0
let sink[63] = -i(vout)[70]
set highplot = $curplot
setplot new
let code = {$highplot}.codes
let sink = {$highplot}.sink
setscale code
wrdata sweep_high.txt sink

* Full scale of each range, code 63 at 2.0 V, as the full-scale bench gives it; the
* mismatch rows read it here, from the same samples as the linearity.
let fs_high = sink[0]
let range_ratio = fs_high / $fs_low
let fs_error_low_pct = 100 * ($fs_low / 1.6002e-3 - 1)
let fs_error_high_pct = 100 * (fs_high / 6.4008e-3 - 1)
print range_ratio
print fs_error_low_pct
print fs_error_high_pct
.endc
.end
