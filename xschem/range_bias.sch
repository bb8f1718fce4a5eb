v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 30 0 0 {name=p2 lab=rng}
C {ipin.sym} -400 60 0 0 {name=p3 lab=rng_b}
C {iopin.sym} -400 90 0 0 {name=p4 lab=dvdd}
C {iopin.sym} -400 120 0 0 {name=p5 lab=dvss}
C {opin.sym} -400 150 0 0 {name=p6 lab=hold}
C {opin.sym} -400 180 0 0 {name=p7 lab=vbn}
C {opin.sym} -400 210 0 0 {name=p8 lab=vcas}
C {opin.sym} -400 240 0 0 {name=p9 lab=vsum}
C {opin.sym} -400 270 0 0 {name=p10 lab=vgoff}
C {opin.sym} -400 300 0 0 {name=p11 lab=ibo}
C {iopin.sym} -400 330 0 0 {name=p12 lab=avdd}
C {iopin.sym} -400 360 0 0 {name=p13 lab=avss}
T {REFERENCE INPUT} 0 -80 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Min
l=6u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=insrc}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
T {24/6: gm/ID 4.5 /V, mirror pair sigma 0.24 % (0.28 % ff_cold)} -40 50 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=Mincas
l=1u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=insrc}
C {lab_pin.sym} 380 30 0 1 {name=l6 lab=vbp}
C {lab_pin.sym} 340 0 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=avdd}
T {cascode gate taken 0.11 V below vbp by Rin} 320 50 0 0 0.17 0.17 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=Rin
w=0.5u
l=21u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 720 30 0 1 {name=l10 lab=iref}
T {11 kohm, iref pin near AVDD - 1.2 V; the IREF node settles 2.5 times faster than with 22 kohm} 680 50 0 0 0.17 0.17 {}
T {MASTER LEGS AND IBO} 0 340 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=Mleg1
l=6u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 390 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 20 450 0 1 {name=l12 lab=leg1}
C {lab_pin.sym} -20 420 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 20 420 0 1 {name=l14 lab=avdd}
T {leg 1 always on} -40 470 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 420 0 0 {name=Mleg1cas
l=1u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 390 0 1 {name=l15 lab=leg1}
C {lab_pin.sym} 380 450 0 1 {name=l16 lab=vbn}
C {lab_pin.sym} 340 420 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 380 420 0 1 {name=l18 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 420 0 0 {name=Mleg2
l=6u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 390 0 1 {name=l19 lab=avdd}
C {lab_pin.sym} 740 450 0 1 {name=l20 lab=leg2}
C {lab_pin.sym} 700 420 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 740 420 0 1 {name=l22 lab=avdd}
T {legs 2 to 4 switched at the cascode gate, no series switch} 680 470 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 420 0 0 {name=Mleg2cas
l=1u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 390 0 1 {name=l23 lab=leg2}
C {lab_pin.sym} 1100 450 0 1 {name=l24 lab=vbn}
C {lab_pin.sym} 1060 420 0 0 {name=l25 lab=casw}
C {lab_pin.sym} 1100 420 0 1 {name=l26 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 420 0 0 {name=Mleg3
l=6u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 390 0 1 {name=l27 lab=avdd}
C {lab_pin.sym} 1460 450 0 1 {name=l28 lab=leg3}
C {lab_pin.sym} 1420 420 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 1460 420 0 1 {name=l30 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 420 0 0 {name=Mleg3cas
l=1u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 390 0 1 {name=l31 lab=leg3}
C {lab_pin.sym} 1820 450 0 1 {name=l32 lab=vbn}
C {lab_pin.sym} 1780 420 0 0 {name=l33 lab=casw}
C {lab_pin.sym} 1820 420 0 1 {name=l34 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 680 0 0 {name=Mleg4
l=6u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 650 0 1 {name=l35 lab=avdd}
C {lab_pin.sym} 20 710 0 1 {name=l36 lab=leg4}
C {lab_pin.sym} -20 680 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 20 680 0 1 {name=l38 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 680 0 0 {name=Mleg4cas
l=1u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 650 0 1 {name=l39 lab=leg4}
C {lab_pin.sym} 380 710 0 1 {name=l40 lab=vbn}
C {lab_pin.sym} 340 680 0 0 {name=l41 lab=casw}
C {lab_pin.sym} 380 680 0 1 {name=l42 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 680 0 0 {name=Mibo
l=6u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 650 0 1 {name=l43 lab=avdd}
C {lab_pin.sym} 740 710 0 1 {name=l44 lab=ibosrc}
C {lab_pin.sym} 700 680 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 740 680 0 1 {name=l46 lab=avdd}
T {10 uA for the out_stage bias diode} 680 730 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 680 0 0 {name=Miboc
l=1u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 650 0 1 {name=l47 lab=ibosrc}
C {lab_pin.sym} 1100 710 0 1 {name=l48 lab=ibo}
C {lab_pin.sym} 1060 680 0 0 {name=l49 lab=iref}
C {lab_pin.sym} 1100 680 0 1 {name=l50 lab=avdd}
T {MASTER DIODE} 0 1020 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=Mmcas
l=0.5u
w=15.75u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 1 {name=l51 lab=vbn}
C {lab_pin.sym} 20 1130 0 1 {name=l52 lab=mst0}
C {lab_pin.sym} -20 1100 0 0 {name=l53 lab=vcas}
C {lab_pin.sym} 20 1100 0 1 {name=l54 lab=avss}
T {unit cascode density, 10 uA per 15.75 um} -40 1150 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1100 0 0 {name=Mm1
l=1.3u
w=39.47u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1070 0 1 {name=l55 lab=mst0}
C {lab_pin.sym} 380 1130 0 1 {name=l56 lab=mst1}
C {lab_pin.sym} 340 1100 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} 380 1100 0 1 {name=l58 lab=avss}
T {four in series, 205 um2: ratio sigma about 0.3 %} 320 1150 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1100 0 0 {name=Mm2
l=1.3u
w=39.47u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 1070 0 1 {name=l59 lab=mst1}
C {lab_pin.sym} 740 1130 0 1 {name=l60 lab=mst2}
C {lab_pin.sym} 700 1100 0 0 {name=l61 lab=vbn}
C {lab_pin.sym} 740 1100 0 1 {name=l62 lab=avss}
T {1.3 um fingers offset the DIBL that the stack lacks} 680 1150 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1100 0 0 {name=Mm3
l=1.3u
w=39.47u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 1070 0 1 {name=l63 lab=mst2}
C {lab_pin.sym} 1100 1130 0 1 {name=l64 lab=mst3}
C {lab_pin.sym} 1060 1100 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 1100 1100 0 1 {name=l66 lab=avss}
T {W trimmed for full scale at tt} 1040 1150 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1100 0 0 {name=Mm4
l=1.3u
w=39.47u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 1070 0 1 {name=l67 lab=mst3}
C {lab_pin.sym} 1460 1130 0 1 {name=l68 lab=avss}
C {lab_pin.sym} 1420 1100 0 0 {name=l69 lab=vbn}
C {lab_pin.sym} 1460 1100 0 1 {name=l70 lab=avss}
T {WIDE-SWING VCAS} 0 1440 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1520 0 0 {name=Mca0
l=6u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1490 0 1 {name=l71 lab=avdd}
C {lab_pin.sym} 20 1550 0 1 {name=l72 lab=ca0}
C {lab_pin.sym} -20 1520 0 0 {name=l73 lab=vbp}
C {lab_pin.sym} 20 1520 0 1 {name=l74 lab=avdd}
T {2.5 uA base} -40 1570 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1520 0 0 {name=Mca0cas
l=1u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 1490 0 1 {name=l75 lab=ca0}
C {lab_pin.sym} 380 1550 0 1 {name=l76 lab=vcas}
C {lab_pin.sym} 340 1520 0 0 {name=l77 lab=iref}
C {lab_pin.sym} 380 1520 0 1 {name=l78 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1520 0 0 {name=Mca1
l=6u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 1490 0 1 {name=l79 lab=avdd}
C {lab_pin.sym} 740 1550 0 1 {name=l80 lab=ca1}
C {lab_pin.sym} 700 1520 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 740 1520 0 1 {name=l82 lab=avdd}
T {3 x 2.5 uA in the high range} 680 1570 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1520 0 0 {name=Mca1cas
l=1u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 1490 0 1 {name=l83 lab=ca1}
C {lab_pin.sym} 1100 1550 0 1 {name=l84 lab=vcas}
C {lab_pin.sym} 1060 1520 0 0 {name=l85 lab=casw}
C {lab_pin.sym} 1100 1520 0 1 {name=l86 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1520 0 0 {name=Mca2
l=6u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 1490 0 1 {name=l87 lab=avdd}
C {lab_pin.sym} 1460 1550 0 1 {name=l88 lab=ca2}
C {lab_pin.sym} 1420 1520 0 0 {name=l89 lab=vbp}
C {lab_pin.sym} 1460 1520 0 1 {name=l90 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1520 0 0 {name=Mca2cas
l=1u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1490 0 1 {name=l91 lab=ca2}
C {lab_pin.sym} 1820 1550 0 1 {name=l92 lab=vcas}
C {lab_pin.sym} 1780 1520 0 0 {name=l93 lab=casw}
C {lab_pin.sym} 1820 1520 0 1 {name=l94 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1780 0 0 {name=Mca3
l=6u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1750 0 1 {name=l95 lab=avdd}
C {lab_pin.sym} 20 1810 0 1 {name=l96 lab=ca3}
C {lab_pin.sym} -20 1780 0 0 {name=l97 lab=vbp}
C {lab_pin.sym} 20 1780 0 1 {name=l98 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1780 0 0 {name=Mca3cas
l=1u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 1750 0 1 {name=l99 lab=ca3}
C {lab_pin.sym} 380 1810 0 1 {name=l100 lab=vcas}
C {lab_pin.sym} 340 1780 0 0 {name=l101 lab=casw}
C {lab_pin.sym} 380 1780 0 1 {name=l102 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1780 0 0 {name=Mfix
l=6u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 1750 0 1 {name=l103 lab=avdd}
C {lab_pin.sym} 740 1810 0 1 {name=l104 lab=fix}
C {lab_pin.sym} 700 1780 0 0 {name=l105 lab=vbp}
C {lab_pin.sym} 740 1780 0 1 {name=l106 lab=avdd}
T {fixed 10 uA into cas_low flattens its range step} 680 1830 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1780 0 0 {name=Mfixcas
l=1u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 1750 0 1 {name=l107 lab=fix}
C {lab_pin.sym} 1100 1810 0 1 {name=l108 lab=cas_low}
C {lab_pin.sym} 1060 1780 0 0 {name=l109 lab=iref}
C {lab_pin.sym} 1100 1780 0 1 {name=l110 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1780 0 0 {name=Mctop
l=0.5u
w=8.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 1750 0 1 {name=l111 lab=vcas}
C {lab_pin.sym} 1460 1810 0 1 {name=l112 lab=cas_low}
C {lab_pin.sym} 1420 1780 0 0 {name=l113 lab=vcas}
C {lab_pin.sym} 1460 1780 0 1 {name=l114 lab=avss}
T {0.46 of the unit cascode density: VCAS about 45 mV lower, so the unit cascode and source share the headroom} 1400 1830 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1780 0 0 {name=Mcbot
l=2u
w=5.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1750 0 1 {name=l115 lab=cas_low}
C {lab_pin.sym} 1820 1810 0 1 {name=l116 lab=avss}
C {lab_pin.sym} 1780 1780 0 0 {name=l117 lab=vcas}
C {lab_pin.sym} 1820 1780 0 1 {name=l118 lab=avss}
T {triode: unit source drain near 0.28 V low, 0.37 V high at tt} 1760 1830 0 0 0.17 0.17 {}
T {VSUM AND VGOFF} 0 2120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=Msum0
l=6u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2170 0 1 {name=l119 lab=avdd}
C {lab_pin.sym} 20 2230 0 1 {name=l120 lab=sum0}
C {lab_pin.sym} -20 2200 0 0 {name=l121 lab=vbp}
C {lab_pin.sym} 20 2200 0 1 {name=l122 lab=avdd}
T {5 uA base} -40 2250 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2200 0 0 {name=Msum0cas
l=1u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 2170 0 1 {name=l123 lab=sum0}
C {lab_pin.sym} 380 2230 0 1 {name=l124 lab=vgoff}
C {lab_pin.sym} 340 2200 0 0 {name=l125 lab=iref}
C {lab_pin.sym} 380 2200 0 1 {name=l126 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2200 0 0 {name=Msum1
l=6u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 2170 0 1 {name=l127 lab=avdd}
C {lab_pin.sym} 740 2230 0 1 {name=l128 lab=sum1}
C {lab_pin.sym} 700 2200 0 0 {name=l129 lab=vbp}
C {lab_pin.sym} 740 2200 0 1 {name=l130 lab=avdd}
T {3 x 5 uA in the high range} 680 2250 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2200 0 0 {name=Msum1cas
l=1u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 2170 0 1 {name=l131 lab=sum1}
C {lab_pin.sym} 1100 2230 0 1 {name=l132 lab=vgoff}
C {lab_pin.sym} 1060 2200 0 0 {name=l133 lab=casw}
C {lab_pin.sym} 1100 2200 0 1 {name=l134 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 2200 0 0 {name=Msum2
l=6u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 2170 0 1 {name=l135 lab=avdd}
C {lab_pin.sym} 1460 2230 0 1 {name=l136 lab=sum2}
C {lab_pin.sym} 1420 2200 0 0 {name=l137 lab=vbp}
C {lab_pin.sym} 1460 2200 0 1 {name=l138 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2200 0 0 {name=Msum2cas
l=1u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 2170 0 1 {name=l139 lab=sum2}
C {lab_pin.sym} 1820 2230 0 1 {name=l140 lab=vgoff}
C {lab_pin.sym} 1780 2200 0 0 {name=l141 lab=casw}
C {lab_pin.sym} 1820 2200 0 1 {name=l142 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2460 0 0 {name=Msum3
l=6u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2430 0 1 {name=l143 lab=avdd}
C {lab_pin.sym} 20 2490 0 1 {name=l144 lab=sum3}
C {lab_pin.sym} -20 2460 0 0 {name=l145 lab=vbp}
C {lab_pin.sym} 20 2460 0 1 {name=l146 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2460 0 0 {name=Msum3cas
l=1u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 2430 0 1 {name=l147 lab=sum3}
C {lab_pin.sym} 380 2490 0 1 {name=l148 lab=vgoff}
C {lab_pin.sym} 340 2460 0 0 {name=l149 lab=casw}
C {lab_pin.sym} 380 2460 0 1 {name=l150 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2460 0 0 {name=Mrep
l=0.5u
w=0.79u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 2430 0 1 {name=l151 lab=vgoff}
C {lab_pin.sym} 740 2490 0 1 {name=l152 lab=vsum}
C {lab_pin.sym} 700 2460 0 0 {name=l153 lab=vgoff}
C {lab_pin.sym} 740 2460 0 1 {name=l154 lab=avss}
T {steering switch 4/0.5 at one unit current, scaled to 5 or 20 uA} 680 2510 0 0 0.17 0.17 {}
C {sg13g2_pr/rppd.sym} 1080 2460 0 0 {name=Rsum1
w=0.5u
l=20.5u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1080 2430 0 1 {name=l155 lab=vsum}
C {lab_pin.sym} 1080 2490 0 1 {name=l156 lab=rsum}
T {10.6 kohm: 0.22 V at 20 uA} 1040 2510 0 0 0.17 0.17 {}
C {sg13g2_pr/rppd.sym} 1440 2460 0 0 {name=Rsum2
w=0.5u
l=55u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1440 2430 0 1 {name=l157 lab=rsum}
C {lab_pin.sym} 1440 2490 0 1 {name=l158 lab=cas_low}
T {28.4 kohm more in the low range: 0.2 V at 5 uA} 1400 2510 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2460 0 0 {name=Mrshort
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 2430 0 1 {name=l159 lab=rsum}
C {lab_pin.sym} 1820 2490 0 1 {name=l160 lab=cas_low}
C {lab_pin.sym} 1780 2460 0 0 {name=l161 lab=hi}
C {lab_pin.sym} 1820 2460 0 1 {name=l162 lab=avss}
T {shorts Rsum2 in the high range} 1760 2510 0 0 0.17 0.17 {}
T {RANGE SWITCH AND LOGIC} 0 2800 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2880 0 0 {name=Mpass
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2850 0 1 {name=l163 lab=iref}
C {lab_pin.sym} 20 2910 0 1 {name=l164 lab=casw}
C {lab_pin.sym} -20 2880 0 0 {name=l165 lab=lo}
C {lab_pin.sym} 20 2880 0 1 {name=l166 lab=avdd}
T {high range: switched cascodes see iref; 1/2 softens the kick on iref} -40 2930 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2880 0 0 {name=Mpullup
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 2850 0 1 {name=l167 lab=avdd}
C {lab_pin.sym} 380 2910 0 1 {name=l168 lab=casw}
C {lab_pin.sym} 340 2880 0 0 {name=l169 lab=hi}
C {lab_pin.sym} 380 2880 0 1 {name=l170 lab=avdd}
T {low range: switched cascodes off, mirror gates left on vbp} 320 2930 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2880 0 0 {name=Mnbp
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 2850 0 1 {name=l171 lab=avdd}
C {lab_pin.sym} 740 2910 0 1 {name=l172 lab=nb}
C {lab_pin.sym} 700 2880 0 0 {name=l173 lab=rng_b}
C {lab_pin.sym} 740 2880 0 1 {name=l174 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2880 0 0 {name=Mnbn
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 2850 0 1 {name=l175 lab=nb}
C {lab_pin.sym} 1100 2910 0 1 {name=l176 lab=avss}
C {lab_pin.sym} 1060 2880 0 0 {name=l177 lab=rng_b}
C {lab_pin.sym} 1100 2880 0 1 {name=l178 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 2880 0 0 {name=Mlo1
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 2850 0 1 {name=l179 lab=avdd}
C {lab_pin.sym} 1460 2910 0 1 {name=l180 lab=lo}
C {lab_pin.sym} 1420 2880 0 0 {name=l181 lab=rng}
C {lab_pin.sym} 1460 2880 0 1 {name=l182 lab=avdd}
T {lo = nand(rng, not rng_b, valid)} 1400 2930 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2880 0 0 {name=Mlo2
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 2850 0 1 {name=l183 lab=avdd}
C {lab_pin.sym} 1820 2910 0 1 {name=l184 lab=lo}
C {lab_pin.sym} 1780 2880 0 0 {name=l185 lab=nb}
C {lab_pin.sym} 1820 2880 0 1 {name=l186 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3140 0 0 {name=Mlo3
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3110 0 1 {name=l187 lab=avdd}
C {lab_pin.sym} 20 3170 0 1 {name=l188 lab=lo}
C {lab_pin.sym} -20 3140 0 0 {name=l189 lab=valid}
C {lab_pin.sym} 20 3140 0 1 {name=l190 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 3140 0 0 {name=Mlo4
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 3110 0 1 {name=l191 lab=lo}
C {lab_pin.sym} 380 3170 0 1 {name=l192 lab=lo_a}
C {lab_pin.sym} 340 3140 0 0 {name=l193 lab=rng}
C {lab_pin.sym} 380 3140 0 1 {name=l194 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 3140 0 0 {name=Mlo5
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 3110 0 1 {name=l195 lab=lo_a}
C {lab_pin.sym} 740 3170 0 1 {name=l196 lab=lo_b}
C {lab_pin.sym} 700 3140 0 0 {name=l197 lab=nb}
C {lab_pin.sym} 740 3140 0 1 {name=l198 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 3140 0 0 {name=Mlo6
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 3110 0 1 {name=l199 lab=lo_b}
C {lab_pin.sym} 1100 3170 0 1 {name=l200 lab=avss}
C {lab_pin.sym} 1060 3140 0 0 {name=l201 lab=valid}
C {lab_pin.sym} 1100 3140 0 1 {name=l202 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 3140 0 0 {name=Mhip
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 3110 0 1 {name=l203 lab=avdd}
C {lab_pin.sym} 1460 3170 0 1 {name=l204 lab=hi}
C {lab_pin.sym} 1420 3140 0 0 {name=l205 lab=lo}
C {lab_pin.sym} 1460 3140 0 1 {name=l206 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3140 0 0 {name=Mhin
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 3110 0 1 {name=l207 lab=hi}
C {lab_pin.sym} 1820 3170 0 1 {name=l208 lab=avss}
C {lab_pin.sym} 1780 3140 0 0 {name=l209 lab=lo}
C {lab_pin.sym} 1820 3140 0 1 {name=l210 lab=avss}
T {POWER GUARD} 0 3480 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3560 0 0 {name=Mgu1
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3530 0 1 {name=l211 lab=avdd}
C {lab_pin.sym} 20 3590 0 1 {name=l212 lab=gu1}
C {lab_pin.sym} -20 3560 0 0 {name=l213 lab=avss}
C {lab_pin.sym} 20 3560 0 1 {name=l214 lab=avdd}
T {four 0.5/10 in series: about 1 uA pull-up} -40 3610 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 3560 0 0 {name=Mgu2
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 3530 0 1 {name=l215 lab=gu1}
C {lab_pin.sym} 380 3590 0 1 {name=l216 lab=gu2}
C {lab_pin.sym} 340 3560 0 0 {name=l217 lab=avss}
C {lab_pin.sym} 380 3560 0 1 {name=l218 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 3560 0 0 {name=Mgu3
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 3530 0 1 {name=l219 lab=gu2}
C {lab_pin.sym} 740 3590 0 1 {name=l220 lab=gu3}
C {lab_pin.sym} 700 3560 0 0 {name=l221 lab=avss}
C {lab_pin.sym} 740 3560 0 1 {name=l222 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 3560 0 0 {name=Mgu4
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 3530 0 1 {name=l223 lab=gu3}
C {lab_pin.sym} 1100 3590 0 1 {name=l224 lab=sense}
C {lab_pin.sym} 1060 3560 0 0 {name=l225 lab=avss}
C {lab_pin.sym} 1100 3560 0 1 {name=l226 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 3560 0 0 {name=Mgh1
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 3530 0 1 {name=l227 lab=avdd}
C {lab_pin.sym} 1460 3590 0 1 {name=l228 lab=gh1}
C {lab_pin.sym} 1420 3560 0 0 {name=l229 lab=valid}
C {lab_pin.sym} 1460 3560 0 1 {name=l230 lab=avdd}
T {extra pull-up until valid: 70 mV hysteresis} 1400 3610 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3560 0 0 {name=Mgh2
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 3530 0 1 {name=l231 lab=gh1}
C {lab_pin.sym} 1820 3590 0 1 {name=l232 lab=sense}
C {lab_pin.sym} 1780 3560 0 0 {name=l233 lab=valid}
C {lab_pin.sym} 1820 3560 0 1 {name=l234 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3820 0 0 {name=Mgd
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3790 0 1 {name=l235 lab=sense}
C {lab_pin.sym} 20 3850 0 1 {name=l236 lab=dvss}
C {lab_pin.sym} -20 3820 0 0 {name=l237 lab=dvdd}
C {lab_pin.sym} 20 3820 0 1 {name=l238 lab=avss}
T {2/1: hold falls near DVDD 0.73 to 0.82 V} -40 3870 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 3820 0 0 {name=Mgi1
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 3790 0 1 {name=l239 lab=avdd}
C {lab_pin.sym} 380 3850 0 1 {name=l240 lab=valid}
C {lab_pin.sym} 340 3820 0 0 {name=l241 lab=sense}
C {lab_pin.sym} 380 3820 0 1 {name=l242 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 3820 0 0 {name=Mgi2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 3790 0 1 {name=l243 lab=valid}
C {lab_pin.sym} 740 3850 0 1 {name=l244 lab=avss}
C {lab_pin.sym} 700 3820 0 0 {name=l245 lab=sense}
C {lab_pin.sym} 740 3820 0 1 {name=l246 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 3820 0 0 {name=Mgo1
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 3790 0 1 {name=l247 lab=avdd}
C {lab_pin.sym} 1100 3850 0 1 {name=l248 lab=hold}
C {lab_pin.sym} 1060 3820 0 0 {name=l249 lab=valid}
C {lab_pin.sym} 1100 3820 0 1 {name=l250 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 3820 0 0 {name=Mgo2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 3790 0 1 {name=l251 lab=hold}
C {lab_pin.sym} 1460 3850 0 1 {name=l252 lab=avss}
C {lab_pin.sym} 1420 3820 0 0 {name=l253 lab=valid}
C {lab_pin.sym} 1460 3820 0 1 {name=l254 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 2200 2400 0 0 {name=Cgoff
model=cap_cmim
w=82e-6
l=82e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2200 2370 0 1 {name=l255 lab=vgoff}
C {lab_pin.sym} 2200 2430 0 1 {name=l256 lab=avss}
T {10 pF holds VGOFF within about 0.13 V while 63 dump gates (about 1.3 pC) rise at once} 2260 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 2700 0 0 {name=Ccas
model=cap_cmim
w=179.6e-6
l=179.6e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2200 2670 0 1 {name=l257 lab=vcas}
C {lab_pin.sym} 2200 2730 0 1 {name=l258 lab=avss}
T {48 pF takes the kick of 63 cascode gate-drain capacitances when the tails step from their code-zero level; a buffer is too slow for it; 44 pF gave 21.3 mV at ff, 3.0 V, 85 C} 2260 2690 0 0 0.2 0.2 {}
T {RANGE-EDGE CHARGE PACKET} 0 4200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4340 0 0 {name=Mkp
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 4310 0 1 {name=l259 lab=avdd}
C {lab_pin.sym} 20 4370 0 1 {name=l260 lab=kick}
C {lab_pin.sym} -20 4340 0 0 {name=l261 lab=rng_b}
C {lab_pin.sym} 20 4340 0 1 {name=l262 lab=avdd}
T {kick follows rng rail to rail; edges of a few ns into 3 pF} -40 4390 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 4340 0 0 {name=Mkn
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 4310 0 1 {name=l263 lab=kick}
C {lab_pin.sym} 380 4370 0 1 {name=l264 lab=avss}
C {lab_pin.sym} 340 4340 0 0 {name=l265 lab=rng_b}
C {lab_pin.sym} 380 4340 0 1 {name=l266 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 720 4340 0 0 {name=Ckbn
model=cap_cmim
w=15.3e-6
l=15.3e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 720 4310 0 1 {name=l267 lab=vbn}
C {lab_pin.sym} 720 4370 0 1 {name=l268 lab=kick}
T {0.35 pF: AVDD x 0.35 pF over 6.5 pF moves VBN by its 0.18 V range step at tt} 680 4390 0 0 0.17 0.17 {}
C {sg13g2_pr/cap_cmim.sym} 1080 4340 0 0 {name=Ckcas
model=cap_cmim
w=43.7e-6
l=43.7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1080 4310 0 1 {name=l269 lab=vcas}
C {lab_pin.sym} 1080 4370 0 1 {name=l270 lab=kick}
T {2.85 pF: the same for VCAS, 0.19 V on 47 pF, which its 7.5 uA of leg current would take 1 us to slew} 1040 4390 0 0 0.17 0.17 {}
T {STACK NODE TIES} 0 4590 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4680 0 0 {name=Mtla
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 4650 0 1 {name=l271 lab=lo_a}
C {lab_pin.sym} -20 4680 0 0 {name=l272 lab=rng_b}
C {lab_pin.sym} 20 4710 0 1 {name=l273 lab=lo_b}
C {lab_pin.sym} 20 4680 0 1 {name=l274 lab=avss}
T {ties lo_a to lo_b in the low range, when Mlo4 and Mlo5 are off; the path to AVSS still passes Mlo6} -20 4725 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 4680 0 0 {name=Mtlb
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 4650 0 1 {name=l275 lab=lo}
C {lab_pin.sym} 300 4680 0 0 {name=l276 lab=valid}
C {lab_pin.sym} 340 4710 0 1 {name=l277 lab=lo_b}
C {lab_pin.sym} 340 4680 0 1 {name=l278 lab=avdd}
T {ties lo_b to lo while DVDD is not valid, when Mlo5 and Mlo6 may both be off; never on with Mlo6} 300 4725 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 4680 0 0 {name=Mtgh1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 4650 0 1 {name=l279 lab=gh1}
C {lab_pin.sym} 620 4680 0 0 {name=l280 lab=valid}
C {lab_pin.sym} 660 4710 0 1 {name=l281 lab=avss}
C {lab_pin.sym} 660 4680 0 1 {name=l282 lab=avss}
T {ties gh1 low once DVDD is valid, when Mgh1 and Mgh2 are off; never on with them} 620 4725 0 0 0 0.2 0.2 {}
