kohl-sink linearity: code ramp in both ranges, IOUT held at 2.0 V
.include ../spice/dac_analog.spice
.include fixture.spice
* A 1 Tohm shunt on every node lets the operating point converge at code 0, where SUM
* floats and the booster rails; it moves the output by less than 1e-7 LSB.
.option rshunt=1e12 klu
.param vddl=1.2 rangebit=0

* SUPPLIES AND LOAD
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
vout iout 0 2.0
xref iref ref_sink

* CODE RAMP
* The ramp runs down from code 63, whose operating point is well defined, one whole code
* a point; a unit's gates move over one code step, so each point starts from the last.
vcode code 0 0
vrange range 0 {rangebit}
xdut code range iout iref avdd dvdd gate gate static_core

* UNIT GM/ID PROBE
* A copy of the unit stack outside the DAC, on the array's own VBN and VCAS, gives gm/ID of
* the unit source at this corner for the predicted INL spread. Its gate reaches VBN through
* a 0 V source that the control block steps by 1 mV.
vgmstep probe_gate xdut.xanalog.vbn 0
xprobe_source probe_mid probe_gate 0 0 sg13_hv_nmos w=24u l=1.2u ng=4
xprobe_cascode probe_drain xdut.xanalog.vcas probe_mid 0 sg13_hv_nmos w=40u l=0.5u ng=10
vprobe probe_drain 0 0.65

.control
dc vcode 63 0 -1
let sink = -i(vout)
wrdata sweep_low.txt sink

* gm/ID = d ln(I) / dVGS over a 1 mV step. Each op starts a new plot, so the first
* current is kept in a variable.
op
let probe_base = i(vprobe)
set probe_base = $&probe_base
alter vgmstep dc=1m
op
let gmid_low = ln(i(vprobe) / $probe_base) / 1e-3
alter vgmstep dc=0
print gmid_low
echo "$&gmid_low" > gmid_low.txt

alterparam rangebit=1
reset
dc vcode 63 0 -1
let sink = -i(vout)
wrdata sweep_high.txt sink

op
let probe_base = i(vprobe)
set probe_base = $&probe_base
alter vgmstep dc=1m
op
let gmid_high = ln(i(vprobe) / $probe_base) / 1e-3
print gmid_high
.endc
.end
