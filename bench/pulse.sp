kohl-sink pulse: steps from code 0 to mid codes into the bench LED, both ranges
.include ../spice/dac_core.spice
.include fixture.spice
.param vddl=1.2 rangebit=0 first=8 second=40
.include seed.spice
.option method=gear reltol=1e-3 klu

* SUPPLIES AND LOAD
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
xled iout led_load
xref iref ref_sink

* SEQUENCE
* Each range starts from the operating point at code 0 with every register set as in
* the step testbench. The first code is clocked in at 30 ns (drivers switch on the
* falling edge at 55 ns) and held 1.2 us, code 0 follows for 2 us, and the second code
* is clocked in at 3.23 us (falling edge 3.255 us) and held 1.2 us. Each level is read
* 50 ns before the next change. The low range goes to 8 from the operating point and
* to 40 after the stay, the high range the other way round, so that each range sees
* both codes and both starting states.
vreset reset 0 0
vcode code 0 pwl(0 0 20n 0 20.1n {first} 1.22u {first} 1.2201u 0 3.22u 0 3.2201u {second})
vrange range 0 {rangebit}
vclock clock 0 pwl(0 0 30n 0 30.1n 1 55n 1 55.1n 0
+ 1.23u 0 1.2301u 1 1.255u 1 1.2551u 0 3.23u 0 3.2301u 1 3.255u 1 3.2551u 0)
.ic v(xdut.xcore.xbank.xrng.m)={vddl*rangebit} v(xdut.xcore.xbank.xrng.mo)={vddl*(1-rangebit)}
.ic v(xdut.xcore.xbank.xdrv0.m)=0 v(xdut.xcore.xbank.xdrv0.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv1.m)=0 v(xdut.xcore.xbank.xdrv1.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv2.m)=0 v(xdut.xcore.xbank.xdrv2.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv3.m)=0 v(xdut.xcore.xbank.xdrv3.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv4.m)=0 v(xdut.xcore.xbank.xdrv4.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv5.m)=0 v(xdut.xcore.xbank.xdrv5.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv6.m)=0 v(xdut.xcore.xbank.xdrv6.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv7.m)=0 v(xdut.xcore.xbank.xdrv7.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv8.m)=0 v(xdut.xcore.xbank.xdrv8.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv9.m)=0 v(xdut.xcore.xbank.xdrv9.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv10.m)=0 v(xdut.xcore.xbank.xdrv10.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv11.m)=0 v(xdut.xcore.xbank.xdrv11.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv12.m)=0 v(xdut.xcore.xbank.xdrv12.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv13.m)=0 v(xdut.xcore.xbank.xdrv13.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv14.m)=0 v(xdut.xcore.xbank.xdrv14.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv15.m)=0 v(xdut.xcore.xbank.xdrv15.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv16.m)=0 v(xdut.xcore.xbank.xdrv16.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv17.m)=0 v(xdut.xcore.xbank.xdrv17.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv18.m)=0 v(xdut.xcore.xbank.xdrv18.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv19.m)=0 v(xdut.xcore.xbank.xdrv19.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv20.m)=0 v(xdut.xcore.xbank.xdrv20.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv21.m)=0 v(xdut.xcore.xbank.xdrv21.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv22.m)=0 v(xdut.xcore.xbank.xdrv22.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv23.m)=0 v(xdut.xcore.xbank.xdrv23.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv24.m)=0 v(xdut.xcore.xbank.xdrv24.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv25.m)=0 v(xdut.xcore.xbank.xdrv25.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv26.m)=0 v(xdut.xcore.xbank.xdrv26.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv27.m)=0 v(xdut.xcore.xbank.xdrv27.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv28.m)=0 v(xdut.xcore.xbank.xdrv28.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv29.m)=0 v(xdut.xcore.xbank.xdrv29.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv30.m)=0 v(xdut.xcore.xbank.xdrv30.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv31.m)=0 v(xdut.xcore.xbank.xdrv31.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv32.m)=0 v(xdut.xcore.xbank.xdrv32.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv33.m)=0 v(xdut.xcore.xbank.xdrv33.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv34.m)=0 v(xdut.xcore.xbank.xdrv34.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv35.m)=0 v(xdut.xcore.xbank.xdrv35.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv36.m)=0 v(xdut.xcore.xbank.xdrv36.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv37.m)=0 v(xdut.xcore.xbank.xdrv37.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv38.m)=0 v(xdut.xcore.xbank.xdrv38.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv39.m)=0 v(xdut.xcore.xbank.xdrv39.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv40.m)=0 v(xdut.xcore.xbank.xdrv40.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv41.m)=0 v(xdut.xcore.xbank.xdrv41.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv42.m)=0 v(xdut.xcore.xbank.xdrv42.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv43.m)=0 v(xdut.xcore.xbank.xdrv43.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv44.m)=0 v(xdut.xcore.xbank.xdrv44.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv45.m)=0 v(xdut.xcore.xbank.xdrv45.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv46.m)=0 v(xdut.xcore.xbank.xdrv46.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv47.m)=0 v(xdut.xcore.xbank.xdrv47.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv48.m)=0 v(xdut.xcore.xbank.xdrv48.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv49.m)=0 v(xdut.xcore.xbank.xdrv49.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv50.m)=0 v(xdut.xcore.xbank.xdrv50.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv51.m)=0 v(xdut.xcore.xbank.xdrv51.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv52.m)=0 v(xdut.xcore.xbank.xdrv52.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv53.m)=0 v(xdut.xcore.xbank.xdrv53.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv54.m)=0 v(xdut.xcore.xbank.xdrv54.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv55.m)=0 v(xdut.xcore.xbank.xdrv55.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv56.m)=0 v(xdut.xcore.xbank.xdrv56.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv57.m)=0 v(xdut.xcore.xbank.xdrv57.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv58.m)=0 v(xdut.xcore.xbank.xdrv58.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv59.m)=0 v(xdut.xcore.xbank.xdrv59.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv60.m)=0 v(xdut.xcore.xbank.xdrv60.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv61.m)=0 v(xdut.xcore.xbank.xdrv61.mo)={vddl}
+ v(xdut.xcore.xbank.xdrv62.m)=0 v(xdut.xcore.xbank.xdrv62.mo)={vddl}

xdut code range clock reset iout iref avdd dvdd gate gate driven_core

* With the bench LED's step control, a 20 ns limit read the high-range peak 7 to 11 % over
* its value at 1 ns, and the low-range peak several times its value at 1 ns (0.44 %
* against 0.06 % at tt); that over-estimate was kept, because 1 ns doubles the run
* (doc/notes/bench-pulse-led-peak.md). With the stack-node ties the high-range run
* stopped 40 ns after its first edge at 20 ns, the bench LED named, at the crossings
* fs, 3.6 V, -20 C and tt, 3.6 V, 1.32 V; pivrel=0.1 and abstol=1e-13 did not mend it,
* and a 10 ns limit did (doc/notes/bench-step-pulse-cost.md).
.tran 0.5n 4.455u 0 10n
.control
run
let lsb = 25.4e-6
let led = i(v.xled.vdiode)
meas tran final1 find led at=1.205u
let band = abs(led - final1) - lsb / 2
meas tran out1 when band=0 cross=last from=55n to=1.205u
let excess = led - final1
let over = (excess + abs(excess)) / 2
meas tran rise1 max over from=55n to=1.205u
meas tran area1 integ over from=55n to=1.205u
let above = excess gt (rise1 / 2)
meas tran time1 integ above from=55n to=1.205u
let peak1 = 100 * rise1 / final1
let settle1 = 1e6 * (out1 - 55n)
let charge1 = 1e6 * area1 / lsb
let width1 = 1e9 * time1
let peak_8_op_low_pct = peak1
meas tran final2 find led at=4.405u
let band = abs(led - final2) - lsb / 2
meas tran out2 when band=0 cross=last from=3.255u to=4.405u
let excess = led - final2
let over = (excess + abs(excess)) / 2
meas tran rise2 max over from=3.255u to=4.405u
meas tran area2 integ over from=3.255u to=4.405u
let above = excess gt (rise2 / 2)
meas tran time2 integ above from=3.255u to=4.405u
let peak2 = 100 * rise2 / final2
let settle2 = 1e6 * (out2 - 3.255u)
let charge2 = 1e6 * area2 / lsb
let width2 = 1e9 * time2
let peak_40_stay_low_pct = peak2
let pulse_peak_low_pct = peak1
let pulse_charge_low_lsbus = charge1
let pulse_width_low_ns = width1
if peak2 gt pulse_peak_low_pct
  let pulse_peak_low_pct = peak2
  let pulse_charge_low_lsbus = charge2
  let pulse_width_low_ns = width2
end
let pulse_settle_low_us = max(settle1, settle2)
print pulse_peak_low_pct
print pulse_settle_low_us
print pulse_charge_low_lsbus
print pulse_width_low_ns
print peak_8_op_low_pct
print peak_40_stay_low_pct

* Seed the high range's operating point from this one
alterparam seed_hold = $&v(xdut.xcore.hold)[0]
alterparam seed_off0 = $&v(xdut.xcore.off0)[0]
alterparam seed_on0 = $&v(xdut.xcore.on0)[0]
alterparam seed_rep = $&v(xdut.xcore.rep)[0]
alterparam seed_rng = $&v(xdut.xcore.rng)[0]
alterparam seed_rng_b = $&v(xdut.xcore.rng_b)[0]
alterparam seed_sum = $&v(xdut.xcore.sum)[0]
alterparam seed_vgoff = $&v(xdut.xcore.vgoff)[0]
alterparam seed_ibo = $&v(xdut.xcore.xanalog.ibo)[0]
alterparam seed_vbn = $&v(xdut.xcore.xanalog.vbn)[0]
alterparam seed_vcas = $&v(xdut.xcore.xanalog.vcas)[0]
alterparam seed_vsum = $&v(xdut.xcore.xanalog.vsum)[0]
alterparam seed_xbias_ca0 = $&v(xdut.xcore.xanalog.xbias.ca0)[0]
alterparam seed_xbias_ca1 = $&v(xdut.xcore.xanalog.xbias.ca1)[0]
alterparam seed_xbias_ca2 = $&v(xdut.xcore.xanalog.xbias.ca2)[0]
alterparam seed_xbias_ca3 = $&v(xdut.xcore.xanalog.xbias.ca3)[0]
alterparam seed_xbias_cas_low = $&v(xdut.xcore.xanalog.xbias.cas_low)[0]
alterparam seed_xbias_casw = $&v(xdut.xcore.xanalog.xbias.casw)[0]
alterparam seed_xbias_fix = $&v(xdut.xcore.xanalog.xbias.fix)[0]
alterparam seed_xbias_gh1 = $&v(xdut.xcore.xanalog.xbias.gh1)[0]
alterparam seed_xbias_gu1 = $&v(xdut.xcore.xanalog.xbias.gu1)[0]
alterparam seed_xbias_gu2 = $&v(xdut.xcore.xanalog.xbias.gu2)[0]
alterparam seed_xbias_gu3 = $&v(xdut.xcore.xanalog.xbias.gu3)[0]
alterparam seed_xbias_hi = $&v(xdut.xcore.xanalog.xbias.hi)[0]
alterparam seed_xbias_ibosrc = $&v(xdut.xcore.xanalog.xbias.ibosrc)[0]
alterparam seed_xbias_insrc = $&v(xdut.xcore.xanalog.xbias.insrc)[0]
alterparam seed_xbias_kick = $&v(xdut.xcore.xanalog.xbias.kick)[0]
alterparam seed_xbias_leg1 = $&v(xdut.xcore.xanalog.xbias.leg1)[0]
alterparam seed_xbias_leg2 = $&v(xdut.xcore.xanalog.xbias.leg2)[0]
alterparam seed_xbias_leg3 = $&v(xdut.xcore.xanalog.xbias.leg3)[0]
alterparam seed_xbias_leg4 = $&v(xdut.xcore.xanalog.xbias.leg4)[0]
alterparam seed_xbias_lo = $&v(xdut.xcore.xanalog.xbias.lo)[0]
alterparam seed_xbias_lo_a = $&v(xdut.xcore.xanalog.xbias.lo_a)[0]
alterparam seed_xbias_lo_b = $&v(xdut.xcore.xanalog.xbias.lo_b)[0]
alterparam seed_xbias_mst0 = $&v(xdut.xcore.xanalog.xbias.mst0)[0]
alterparam seed_xbias_mst1 = $&v(xdut.xcore.xanalog.xbias.mst1)[0]
alterparam seed_xbias_mst2 = $&v(xdut.xcore.xanalog.xbias.mst2)[0]
alterparam seed_xbias_mst3 = $&v(xdut.xcore.xanalog.xbias.mst3)[0]
alterparam seed_xbias_nb = $&v(xdut.xcore.xanalog.xbias.nb)[0]
alterparam seed_xbias_rsum = $&v(xdut.xcore.xanalog.xbias.rsum)[0]
alterparam seed_xbias_sense = $&v(xdut.xcore.xanalog.xbias.sense)[0]
alterparam seed_xbias_sum0 = $&v(xdut.xcore.xanalog.xbias.sum0)[0]
alterparam seed_xbias_sum1 = $&v(xdut.xcore.xanalog.xbias.sum1)[0]
alterparam seed_xbias_sum2 = $&v(xdut.xcore.xanalog.xbias.sum2)[0]
alterparam seed_xbias_sum3 = $&v(xdut.xcore.xanalog.xbias.sum3)[0]
alterparam seed_xbias_valid = $&v(xdut.xcore.xanalog.xbias.valid)[0]
alterparam seed_xbias_vbp = $&v(xdut.xcore.xanalog.xbias.vbp)[0]
alterparam seed_xout_f1 = $&v(xdut.xcore.xanalog.xout.f1)[0]
alterparam seed_xout_f2 = $&v(xdut.xcore.xanalog.xout.f2)[0]
alterparam seed_xout_nc = $&v(xdut.xcore.xanalog.xout.nc)[0]
alterparam seed_xout_pb = $&v(xdut.xcore.xanalog.xout.pb)[0]
alterparam seed_xout_pc = $&v(xdut.xcore.xanalog.xout.pc)[0]
alterparam seed_xout_rd = $&v(xdut.xcore.xanalog.xout.rd)[0]
alterparam seed_xout_sense = $&v(xdut.xcore.xanalog.xout.sense)[0]
alterparam seed_xout_tail = $&v(xdut.xcore.xanalog.xout.tail)[0]
alterparam seed_xout_x = $&v(xdut.xcore.xanalog.xout.x)[0]
alterparam seed_xout_y1 = $&v(xdut.xcore.xanalog.xout.y1)[0]
alterparam seed_xout_y2 = $&v(xdut.xcore.xanalog.xout.y2)[0]
alterparam seed_tail = $&v(xdut.xcore.tail0)[0]
alterparam rangebit=1
alterparam first=40
alterparam second=8
reset
run
let lsb = 101.6e-6
let led = i(v.xled.vdiode)
meas tran final1 find led at=1.205u
let band = abs(led - final1) - lsb / 2
meas tran out1 when band=0 cross=last from=55n to=1.205u
let excess = led - final1
let over = (excess + abs(excess)) / 2
meas tran rise1 max over from=55n to=1.205u
meas tran area1 integ over from=55n to=1.205u
let above = excess gt (rise1 / 2)
meas tran time1 integ above from=55n to=1.205u
let peak1 = 100 * rise1 / final1
let settle1 = 1e6 * (out1 - 55n)
let charge1 = 1e6 * area1 / lsb
let width1 = 1e9 * time1
let peak_40_op_high_pct = peak1
meas tran final2 find led at=4.405u
let band = abs(led - final2) - lsb / 2
meas tran out2 when band=0 cross=last from=3.255u to=4.405u
let excess = led - final2
let over = (excess + abs(excess)) / 2
meas tran rise2 max over from=3.255u to=4.405u
meas tran area2 integ over from=3.255u to=4.405u
let above = excess gt (rise2 / 2)
meas tran time2 integ above from=3.255u to=4.405u
let peak2 = 100 * rise2 / final2
let settle2 = 1e6 * (out2 - 3.255u)
let charge2 = 1e6 * area2 / lsb
let width2 = 1e9 * time2
let peak_8_stay_high_pct = peak2
let pulse_peak_high_pct = peak1
let pulse_charge_high_lsbus = charge1
let pulse_width_high_ns = width1
if peak2 gt pulse_peak_high_pct
  let pulse_peak_high_pct = peak2
  let pulse_charge_high_lsbus = charge2
  let pulse_width_high_ns = width2
end
let pulse_settle_high_us = max(settle1, settle2)
print pulse_peak_high_pct
print pulse_settle_high_us
print pulse_charge_high_lsbus
print pulse_width_high_ns
print peak_40_op_high_pct
print peak_8_stay_high_pct
.endc
.end
