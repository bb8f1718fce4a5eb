kohl-sink step: zero to full scale and back into the bench LED, both ranges
.include ../spice/dac_core.spice
.include fixture.spice
.param vddl=1.2 rangebit=0
.include seed.spice
.option method=gear reltol=1e-3 klu

* SUPPLIES AND LOAD
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
xled iout led_load
xref iref ref_sink

* SEQUENCE
* The run starts from the operating point at code 0 in the selected range, where SUM has
* drifted furthest from VSUM; a range change would take the place of that wait. The
* registers hold state that the operating point cannot choose, so every master latch gets
* an initial condition on both of its nodes: every driver dumps, and the range register
* holds rangebit. A node set is not enough, because the operating point let the range
* register fall back to the low range. Code 63 is clocked in at 30 ns (drivers switch on
* the falling edge at 55 ns), code 0 again at 1.25 us (falling edge 1.285 us), end at
* 2.5 us; each level is read 50 ns before the next change, more than ten times the
* settling time after either step.
vreset reset 0 0
vcode code 0 pwl(0 0 20n 0 20.1n 63 1.25u 63 1.2501u 0)
vrange range 0 {rangebit}
vclock clock 0 pwl(0 0 30n 0 30.1n 1 55n 1 55.1n 0
+ 1.26u 0 1.2601u 1 1.285u 1 1.2851u 0)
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

* The bench LED's step control holds the LED current where it changes fast. At tt every
* figure of this deck with it and a 5 ns limit lies within 3 % of the figure with a 1 ns
* limit and no control, in less than half the time; with 50 ns the run stopped with
* "timestep too small" after the step down.
.tran 0.5n 2.5u 0 5n
.control
run
let lsb = 25.4e-6
let led = i(v.xled.vdiode)
meas tran final find led at=1.2u
meas tran rest find led at=2.45u
let band = abs(led - final) - lsb / 2
meas tran last_out when band=0 cross=last from=55n to=1.2u
let settle_low_us = 1e6 * (last_out - 55n)
meas tran tail_dump find v(xdut.xcore.tail0) at=50n
meas tran tail_steer find v(xdut.xcore.tail0) at=1.2u
meas tran tail_min_up min v(xdut.xcore.tail0) from=50n to=250n
meas tran tail_min_down min v(xdut.xcore.tail0) from=1.28u to=1.45u
meas tran vcas_rest find v(xdut.xcore.xanalog.vcas) at=50n
meas tran vcas_top max v(xdut.xcore.xanalog.vcas) from=50n to=1.15u
meas tran vcas_bottom min v(xdut.xcore.xanalog.vcas) from=50n to=1.15u
meas tran vbn_rest find v(xdut.xcore.xanalog.vbn) at=50n
meas tran vbn_top max v(xdut.xcore.xanalog.vbn) from=50n to=1.15u
meas tran vbn_bottom min v(xdut.xcore.xanalog.vbn) from=50n to=1.15u
meas tran up_top max led from=55n to=1.2u
meas tran down_top max led from=1.285u to=2.45u
let up_error = led - final
let down_error = led - rest
meas tran up_area integ up_error from=55n to=1.2u
meas tran down_area integ down_error from=1.285u to=2.45u
let tail_swing_low_v = abs(tail_steer - tail_dump)
let tail_min_low_v = min(tail_min_up, tail_min_down)
let vcas_kick_low_mv = 1e3 * max(vcas_top - vcas_rest, vcas_rest - vcas_bottom)
let vbn_kick_low_mv = 1e3 * max(vbn_top - vbn_rest, vbn_rest - vbn_bottom)
let up_peak_low_pct = 100 * (up_top - final) / final
let down_peak_low_pct = 100 * (down_top - final) / final
let up_glitch_low_lsbus = 1e6 * up_area / lsb
let down_glitch_low_lsbus = 1e6 * down_area / lsb
print settle_low_us
print tail_swing_low_v
print tail_min_low_v
print vcas_kick_low_mv
print vbn_kick_low_mv
print up_peak_low_pct
print down_peak_low_pct
print up_glitch_low_lsbus
print down_glitch_low_lsbus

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
reset
run
let lsb = 101.6e-6
let led = i(v.xled.vdiode)
meas tran final find led at=1.2u
meas tran rest find led at=2.45u
let band = abs(led - final) - lsb / 2
meas tran last_out when band=0 cross=last from=55n to=1.2u
let settle_high_us = 1e6 * (last_out - 55n)
meas tran tail_dump find v(xdut.xcore.tail0) at=50n
meas tran tail_steer find v(xdut.xcore.tail0) at=1.2u
meas tran tail_min_up min v(xdut.xcore.tail0) from=50n to=250n
meas tran tail_min_down min v(xdut.xcore.tail0) from=1.28u to=1.45u
meas tran vcas_rest find v(xdut.xcore.xanalog.vcas) at=50n
meas tran vcas_top max v(xdut.xcore.xanalog.vcas) from=50n to=1.15u
meas tran vcas_bottom min v(xdut.xcore.xanalog.vcas) from=50n to=1.15u
meas tran vbn_rest find v(xdut.xcore.xanalog.vbn) at=50n
meas tran vbn_top max v(xdut.xcore.xanalog.vbn) from=50n to=1.15u
meas tran vbn_bottom min v(xdut.xcore.xanalog.vbn) from=50n to=1.15u
meas tran up_top max led from=55n to=1.2u
meas tran down_top max led from=1.285u to=2.45u
let up_error = led - final
let down_error = led - rest
meas tran up_area integ up_error from=55n to=1.2u
meas tran down_area integ down_error from=1.285u to=2.45u
let tail_swing_high_v = abs(tail_steer - tail_dump)
let tail_min_high_v = min(tail_min_up, tail_min_down)
let vcas_kick_high_mv = 1e3 * max(vcas_top - vcas_rest, vcas_rest - vcas_bottom)
let vbn_kick_high_mv = 1e3 * max(vbn_top - vbn_rest, vbn_rest - vbn_bottom)
let up_peak_high_pct = 100 * (up_top - final) / final
let down_peak_high_pct = 100 * (down_top - final) / final
let up_glitch_high_lsbus = 1e6 * up_area / lsb
let down_glitch_high_lsbus = 1e6 * down_area / lsb
print settle_high_us
print tail_swing_high_v
print tail_min_high_v
print vcas_kick_high_mv
print vbn_kick_high_mv
print up_peak_high_pct
print down_peak_high_pct
print up_glitch_high_lsbus
print down_glitch_high_lsbus
.endc
.end
