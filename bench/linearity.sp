kohl-sink linearity: code ramp in both ranges, IOUT held at 2.0 V
.include ../spice/dac_analog.spice
.include fixture.spice
* A 1 Tohm shunt on every node lets the operating point converge at code 0, where SUM
* floats and the booster rails; it moves the output by less than 1e-7 LSB. The first
* point of each sweep goes straight to gmin stepping (noopiter): the plain Newton attempt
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
* a point; a unit's gates move over one code step, so each point starts from the last.
* It ends at code -1, which the static core takes as code 0: that last point serves the
* probe below and is not written to the sweep file.
vcode code 0 0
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
* gm/ID = d ln(I) / dVGS over the 1 mV step between code 0 and code -1. The sweep file
* gets codes 63 to 0 only, from a plot of its own whose scale is the code.
dc vcode 63 -1 -1
let last = length(v(code)) - 2
let gmid_low = ln(i(vprobe)[last + 1] / i(vprobe)[last]) / 1e-3
let codes_low = v(code)[0, last]
let sink_low = -i(vout)[0, last]
print gmid_low
echo "$&gmid_low" > gmid_low.txt
set lowplot = $curplot
setplot new
let code = {$lowplot}.codes_low
let sink = {$lowplot}.sink_low
setscale code
wrdata sweep_low.txt sink
let fs_low = sink[0]
set fs_low = "$&fs_low"

alter vrange dc=1
dc vcode 63 -1 -1
let last = length(v(code)) - 2
let gmid_high = ln(i(vprobe)[last + 1] / i(vprobe)[last]) / 1e-3
let codes_high = v(code)[0, last]
let sink_high = -i(vout)[0, last]
print gmid_high
set highplot = $curplot
setplot new
let code = {$highplot}.codes_high
let sink = {$highplot}.sink_high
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
