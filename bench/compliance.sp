kohl-sink compliance: code 63 high range, IOUT swept from 1.0 V to 3.0 V
.include ../spice/dac_analog.spice
.include fixture.spice
* A 1 Tohm shunt on every node lets the operating point converge at code 0, where SUM
* floats and the booster rails; it moves the output by less than 1e-7 LSB.
.option rshunt=1e12 klu
.param vddl=1.2

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
xref iref ref_sink

vcode code 0 63
vrange range 0 1
vout iout 0 2.0
xdut code range iout iref avdd dvdd gate gate static_core

* UNIT PROBE
* A copy of the unit stack on the array's VBN and VCAS, its drain held at a steered
* tail's voltage by a buffer, so that it carries no current of the DAC's. Its devices
* keep their names when the array is extracted, where the array's own are renumbered.
eprobe probe_drain 0 xdut.tail0 0 1
xprobe_source probe_mid xdut.xanalog.vbn 0 0 sg13_hv_nmos w=24u l=1.2u ng=4
xprobe_cascode probe_drain xdut.xanalog.vcas probe_mid 0 sg13_hv_nmos w=40u l=0.5u ng=10

.control
* SATURATION MARGIN, ONE UNIT
save all @n.xprobe_cascode.nsg13_hv_nmos[vds] @n.xprobe_cascode.nsg13_hv_nmos[vdss]
+ @n.xprobe_source.nsg13_hv_nmos[vds] @n.xprobe_source.nsg13_hv_nmos[vdss]
dc vout 0.95 3.05 0.05
let sink = -i(vout)
meas dc sink_max max sink from=1.0 to=3.0
meas dc sink_min min sink from=1.0 to=3.0
meas dc sink_mid find sink at=2.0
let fs_change_pct = 100 * (sink_max - sink_min) / sink_mid
meas dc sum_low find v(xdut.sum) at=1.0
meas dc sum_high find v(xdut.sum) at=3.0
let sum_shift_mv = 1e3 * (sum_high - sum_low)
let cascode_margin = @n.xprobe_cascode.nsg13_hv_nmos[vds] - @n.xprobe_cascode.nsg13_hv_nmos[vdss]
let source_margin = @n.xprobe_source.nsg13_hv_nmos[vds] - @n.xprobe_source.nsg13_hv_nmos[vdss]
meas dc cascode_low find cascode_margin at=1.0
meas dc source_low find source_margin at=1.0
let cascode_margin_mv = 1e3 * cascode_low
let source_margin_mv = 1e3 * source_low
let unit_margin_mv = min(cascode_margin_mv, source_margin_mv)
print fs_change_pct
print sum_shift_mv
print cascode_margin_mv
print source_margin_mv
print unit_margin_mv
.endc
.end
