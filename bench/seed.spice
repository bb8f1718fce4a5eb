* OPERATING-POINT SEED
* The step and pulse decks overwrite each seed with the node's level at code 0 in their
* low-range run before they rebuild the circuit for the high range, and the nodeset adds
* the step between the ranges at tt. Plain Newton then finds the high range in about 100
* iterations instead of some 1,700 of gmin stepping. The defaults are the low-range levels
* at tt. ngspice only warns of a nodeset on a node that the netlist does not have at the
* first parse, but stops the run on it once alterparam rebuilds the circuit, so this list
* must follow the netlist (doc/notes/bench-step-pulse-cost.md).
.param seed_hold=0.000
.param seed_off0=1.392
.param seed_on0=0.000
.param seed_rep=0.471
.param seed_rng=0.000
.param seed_rng_b=3.300
.param seed_sum=1.148
.param seed_vgoff=1.392
.param seed_ibo=0.818
.param seed_vbn=0.764
.param seed_vcas=0.976
.param seed_vsum=0.471
.param seed_xbias_ca0=3.017
.param seed_xbias_ca1=3.300
.param seed_xbias_ca2=3.300
.param seed_xbias_ca3=3.300
.param seed_xbias_cas_low=0.278
.param seed_xbias_casw=3.300
.param seed_xbias_fix=3.016
.param seed_xbias_gh1=2.133
.param seed_xbias_gu1=3.044
.param seed_xbias_gu2=2.740
.param seed_xbias_gu3=2.345
.param seed_xbias_hi=0.000
.param seed_xbias_ibosrc=3.017
.param seed_xbias_insrc=3.018
.param seed_xbias_kick=0.000
.param seed_xbias_leg1=3.016
.param seed_xbias_leg2=3.300
.param seed_xbias_leg3=3.300
.param seed_xbias_leg4=3.300
.param seed_xbias_lo=3.300
.param seed_xbias_lo_a=0.048
.param seed_xbias_lo_b=0.000
.param seed_xbias_mst0=0.252
.param seed_xbias_mst1=0.081
.param seed_xbias_mst2=0.045
.param seed_xbias_mst3=0.020
.param seed_xbias_nb=0.000
.param seed_xbias_rsum=0.418
.param seed_xbias_sense=0.007
.param seed_xbias_sum0=3.017
.param seed_xbias_sum1=3.300
.param seed_xbias_sum2=3.300
.param seed_xbias_sum3=3.300
.param seed_xbias_valid=3.300
.param seed_xbias_vbp=2.211
.param seed_xout_f1=0.427
.param seed_xout_f2=0.435
.param seed_xout_nc=1.286
.param seed_xout_pb=2.352
.param seed_xout_pc=1.915
.param seed_xout_rd=2.250
.param seed_xout_sense=0.471
.param seed_xout_tail=1.795
.param seed_xout_x=2.380
.param seed_xout_y1=2.905
.param seed_xout_y2=2.906
.param seed_tail=0.491

* NODESETS
.nodeset v(xdut.xcore.hold)={seed_hold}
.nodeset v(xdut.xcore.off0)={seed_off0+0.361*rangebit}
.nodeset v(xdut.xcore.on0)={seed_on0}
.nodeset v(xdut.xcore.rep)={seed_rep+0.121*rangebit}
.nodeset v(xdut.xcore.rng)={seed_rng+3.300*rangebit}
.nodeset v(xdut.xcore.rng_b)={seed_rng_b-3.300*rangebit}
.nodeset v(xdut.xcore.sum)={seed_sum+0.238*rangebit}
.nodeset v(xdut.xcore.vgoff)={seed_vgoff+0.361*rangebit}
.nodeset v(xdut.xcore.xanalog.ibo)={seed_ibo}
.nodeset v(xdut.xcore.xanalog.vbn)={seed_vbn+0.176*rangebit}
.nodeset v(xdut.xcore.xanalog.vcas)={seed_vcas+0.187*rangebit}
.nodeset v(xdut.xcore.xanalog.vsum)={seed_vsum+0.121*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.ca0)={seed_xbias_ca0}
.nodeset v(xdut.xcore.xanalog.xbias.ca1)={seed_xbias_ca1-0.283*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.ca2)={seed_xbias_ca2-0.283*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.ca3)={seed_xbias_ca3-0.283*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.cas_low)={seed_xbias_cas_low+0.095*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.casw)={seed_xbias_casw-1.198*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.fix)={seed_xbias_fix}
.nodeset v(xdut.xcore.xanalog.xbias.gh1)={seed_xbias_gh1}
.nodeset v(xdut.xcore.xanalog.xbias.gu1)={seed_xbias_gu1}
.nodeset v(xdut.xcore.xanalog.xbias.gu2)={seed_xbias_gu2}
.nodeset v(xdut.xcore.xanalog.xbias.gu3)={seed_xbias_gu3}
.nodeset v(xdut.xcore.xanalog.xbias.hi)={seed_xbias_hi+3.300*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.ibosrc)={seed_xbias_ibosrc}
.nodeset v(xdut.xcore.xanalog.xbias.insrc)={seed_xbias_insrc}
.nodeset v(xdut.xcore.xanalog.xbias.kick)={seed_xbias_kick+3.300*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.leg1)={seed_xbias_leg1}
.nodeset v(xdut.xcore.xanalog.xbias.leg2)={seed_xbias_leg2-0.283*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.leg3)={seed_xbias_leg3-0.283*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.leg4)={seed_xbias_leg4-0.283*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.lo)={seed_xbias_lo-3.300*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.lo_a)={seed_xbias_lo_a-0.048*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.lo_b)={seed_xbias_lo_b}
.nodeset v(xdut.xcore.xanalog.xbias.mst0)={seed_xbias_mst0+0.082*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.mst1)={seed_xbias_mst1+0.052*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.mst2)={seed_xbias_mst2+0.030*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.mst3)={seed_xbias_mst3+0.014*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.nb)={seed_xbias_nb+3.300*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.rsum)={seed_xbias_rsum-0.037*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.sense)={seed_xbias_sense}
.nodeset v(xdut.xcore.xanalog.xbias.sum0)={seed_xbias_sum0}
.nodeset v(xdut.xcore.xanalog.xbias.sum1)={seed_xbias_sum1-0.283*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.sum2)={seed_xbias_sum2-0.283*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.sum3)={seed_xbias_sum3-0.283*rangebit}
.nodeset v(xdut.xcore.xanalog.xbias.valid)={seed_xbias_valid}
.nodeset v(xdut.xcore.xanalog.xbias.vbp)={seed_xbias_vbp}
.nodeset v(xdut.xcore.xanalog.xout.f1)={seed_xout_f1+0.002*rangebit}
.nodeset v(xdut.xcore.xanalog.xout.f2)={seed_xout_f2}
.nodeset v(xdut.xcore.xanalog.xout.nc)={seed_xout_nc}
.nodeset v(xdut.xcore.xanalog.xout.pb)={seed_xout_pb}
.nodeset v(xdut.xcore.xanalog.xout.pc)={seed_xout_pc}
.nodeset v(xdut.xcore.xanalog.xout.rd)={seed_xout_rd-0.421*rangebit}
.nodeset v(xdut.xcore.xanalog.xout.sense)={seed_xout_sense+0.121*rangebit}
.nodeset v(xdut.xcore.xanalog.xout.tail)={seed_xout_tail+0.091*rangebit}
.nodeset v(xdut.xcore.xanalog.xout.x)={seed_xout_x}
.nodeset v(xdut.xcore.xanalog.xout.y1)={seed_xout_y1}
.nodeset v(xdut.xcore.xanalog.xout.y2)={seed_xout_y2}
.nodeset v(xdut.xcore.tail0)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail1)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail2)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail3)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail4)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail5)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail6)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail7)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail8)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail9)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail10)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail11)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail12)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail13)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail14)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail15)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail16)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail17)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail18)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail19)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail20)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail21)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail22)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail23)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail24)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail25)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail26)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail27)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail28)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail29)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail30)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail31)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail32)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail33)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail34)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail35)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail36)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail37)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail38)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail39)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail40)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail41)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail42)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail43)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail44)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail45)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail46)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail47)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail48)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail49)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail50)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail51)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail52)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail53)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail54)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail55)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail56)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail57)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail58)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail59)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail60)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail61)={seed_tail+0.116*rangebit}
.nodeset v(xdut.xcore.tail62)={seed_tail+0.116*rangebit}
