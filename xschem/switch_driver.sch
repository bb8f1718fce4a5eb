v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 30 0 0 {name=p2 lab=clk}
C {ipin.sym} -400 60 0 0 {name=p3 lab=rst_n}
C {ipin.sym} -400 90 0 0 {name=p4 lab=hold}
C {ipin.sym} -400 120 0 0 {name=p5 lab=vgoff}
C {iopin.sym} -400 150 0 0 {name=p6 lab=tail}
C {iopin.sym} -400 180 0 0 {name=p7 lab=sum}
C {iopin.sym} -400 210 0 0 {name=p8 lab=avdd}
C {iopin.sym} -400 240 0 0 {name=p9 lab=dvdd}
C {iopin.sym} -400 270 0 0 {name=p10 lab=dvss}
C {iopin.sym} -400 300 0 0 {name=p11 lab=avss}
T {LOCAL CLOCK PHASES} 0 -90 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mk1p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=dvdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=dvdd}
T {ckb drives six gates; short L keeps DC sweep steps from overshooting} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=Mk1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=dvss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=dvss}
T {pull-down of ckb, minimum length} 300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=Mk2p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=dvdd}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=ck}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=dvdd}
T {both phases come from this chain, so master and slave switch together} 620 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=Mk2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=dvss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=dvss}
T {pull-down of ck, minimum length} 940 45 0 0 0.2 0.2 {}
T {MASTER, TRANSPARENT WHILE CLK HIGH} 0 170 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Mt1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=d}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=m}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=dvss}
T {input gate, d comes from a driven logic output} -20 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=Mt1p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 230 0 1 {name=l21 lab=m}
C {lab_pin.sym} 300 260 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 340 290 0 1 {name=l23 lab=d}
C {lab_pin.sym} 340 260 0 1 {name=l24 lab=dvdd}
T {passes the high level of d} 300 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=Mm1p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 230 0 1 {name=l25 lab=dvdd}
C {lab_pin.sym} 620 260 0 0 {name=l26 lab=m}
C {lab_pin.sym} 660 290 0 1 {name=l27 lab=mo}
C {lab_pin.sym} 660 260 0 1 {name=l28 lab=dvdd}
T {master output, NAND with rst_n} 620 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=Mm2p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 230 0 1 {name=l29 lab=dvdd}
C {lab_pin.sym} 940 260 0 0 {name=l30 lab=rst_n}
C {lab_pin.sym} 980 290 0 1 {name=l31 lab=mo}
C {lab_pin.sym} 980 260 0 1 {name=l32 lab=dvdd}
T {reset forces mo high, the dump value} 940 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=Mm1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 230 0 1 {name=l33 lab=mo}
C {lab_pin.sym} 1260 260 0 0 {name=l34 lab=m}
C {lab_pin.sym} 1300 290 0 1 {name=l35 lab=nm}
C {lab_pin.sym} 1300 260 0 1 {name=l36 lab=dvss}
T {NAND pull-down} 1260 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=Mm2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 230 0 1 {name=l37 lab=nm}
C {lab_pin.sym} 1580 260 0 0 {name=l38 lab=rst_n}
C {lab_pin.sym} 1620 290 0 1 {name=l39 lab=dvss}
C {lab_pin.sym} 1620 260 0 1 {name=l40 lab=dvss}
T {cut by reset} 1580 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 260 0 0 {name=Mf1p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 230 0 1 {name=l41 lab=dvdd}
C {lab_pin.sym} 1900 260 0 0 {name=l42 lab=mo}
C {lab_pin.sym} 1940 290 0 1 {name=l43 lab=pf}
C {lab_pin.sym} 1940 260 0 1 {name=l44 lab=dvdd}
T {minimum keeper, clocked so that a write never fights it} 1900 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 260 0 0 {name=Mf2p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2260 230 0 1 {name=l45 lab=pf}
C {lab_pin.sym} 2220 260 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 2260 290 0 1 {name=l47 lab=m}
C {lab_pin.sym} 2260 260 0 1 {name=l48 lab=dvdd}
T {keeper enable while clk low} 2220 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 260 0 0 {name=Mf2n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 230 0 1 {name=l49 lab=m}
C {lab_pin.sym} 2540 260 0 0 {name=l50 lab=ckb}
C {lab_pin.sym} 2580 290 0 1 {name=l51 lab=nf}
C {lab_pin.sym} 2580 260 0 1 {name=l52 lab=dvss}
T {keeper enable while clk low} 2540 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 260 0 0 {name=Mf1n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2900 230 0 1 {name=l53 lab=nf}
C {lab_pin.sym} 2860 260 0 0 {name=l54 lab=mo}
C {lab_pin.sym} 2900 290 0 1 {name=l55 lab=dvss}
C {lab_pin.sym} 2900 260 0 1 {name=l56 lab=dvss}
T {minimum keeper} 2860 305 0 0 0.2 0.2 {}
T {SLAVE, TRANSPARENT WHILE CLK LOW} 0 430 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=Mi1p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l57 lab=dvdd}
C {lab_pin.sym} -20 520 0 0 {name=l58 lab=mo}
C {lab_pin.sym} 20 550 0 1 {name=l59 lab=pi}
C {lab_pin.sym} 20 520 0 1 {name=l60 lab=dvdd}
T {clocked inverter input: the master reaches the slave only through gates} -20 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=Mi2p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 490 0 1 {name=l61 lab=pi}
C {lab_pin.sym} 300 520 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 340 550 0 1 {name=l63 lab=s}
C {lab_pin.sym} 340 520 0 1 {name=l64 lab=dvdd}
T {input enable while clk low} 300 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=Mi2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 490 0 1 {name=l65 lab=s}
C {lab_pin.sym} 620 520 0 0 {name=l66 lab=ckb}
C {lab_pin.sym} 660 550 0 1 {name=l67 lab=ni}
C {lab_pin.sym} 660 520 0 1 {name=l68 lab=dvss}
T {input enable while clk low} 620 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=Mi1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 490 0 1 {name=l69 lab=ni}
C {lab_pin.sym} 940 520 0 0 {name=l70 lab=mo}
C {lab_pin.sym} 980 550 0 1 {name=l71 lab=dvss}
C {lab_pin.sym} 980 520 0 1 {name=l72 lab=dvss}
T {clocked inverter input} 940 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=Ms1p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 490 0 1 {name=l73 lab=dvdd}
C {lab_pin.sym} 1260 520 0 0 {name=l74 lab=s}
C {lab_pin.sym} 1300 550 0 1 {name=l75 lab=so}
C {lab_pin.sym} 1300 520 0 1 {name=l76 lab=dvdd}
T {slave output, NAND with rst_n} 1260 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=Ms2p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 490 0 1 {name=l77 lab=dvdd}
C {lab_pin.sym} 1580 520 0 0 {name=l78 lab=rst_n}
C {lab_pin.sym} 1620 550 0 1 {name=l79 lab=so}
C {lab_pin.sym} 1620 520 0 1 {name=l80 lab=dvdd}
T {reset forces so high whatever the clock, so high is dump} 1580 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 520 0 0 {name=Ms1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 490 0 1 {name=l81 lab=so}
C {lab_pin.sym} 1900 520 0 0 {name=l82 lab=s}
C {lab_pin.sym} 1940 550 0 1 {name=l83 lab=ns}
C {lab_pin.sym} 1940 520 0 1 {name=l84 lab=dvss}
T {NAND pull-down} 1900 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 520 0 0 {name=Ms2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 490 0 1 {name=l85 lab=ns}
C {lab_pin.sym} 2220 520 0 0 {name=l86 lab=rst_n}
C {lab_pin.sym} 2260 550 0 1 {name=l87 lab=dvss}
C {lab_pin.sym} 2260 520 0 1 {name=l88 lab=dvss}
T {cut by reset} 2220 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 520 0 0 {name=Mg1p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2580 490 0 1 {name=l89 lab=dvdd}
C {lab_pin.sym} 2540 520 0 0 {name=l90 lab=so}
C {lab_pin.sym} 2580 550 0 1 {name=l91 lab=pg}
C {lab_pin.sym} 2580 520 0 1 {name=l92 lab=dvdd}
T {minimum keeper} 2540 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 520 0 0 {name=Mg2p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2900 490 0 1 {name=l93 lab=pg}
C {lab_pin.sym} 2860 520 0 0 {name=l94 lab=ckb}
C {lab_pin.sym} 2900 550 0 1 {name=l95 lab=s}
C {lab_pin.sym} 2900 520 0 1 {name=l96 lab=dvdd}
T {keeper enable while clk high} 2860 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 520 0 0 {name=Mg2n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 490 0 1 {name=l97 lab=s}
C {lab_pin.sym} 3180 520 0 0 {name=l98 lab=ck}
C {lab_pin.sym} 3220 550 0 1 {name=l99 lab=ng}
C {lab_pin.sym} 3220 520 0 1 {name=l100 lab=dvss}
T {keeper enable while clk high} 3180 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 520 0 0 {name=Mg1n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3540 490 0 1 {name=l101 lab=ng}
C {lab_pin.sym} 3500 520 0 0 {name=l102 lab=so}
C {lab_pin.sym} 3540 550 0 1 {name=l103 lab=dvss}
C {lab_pin.sym} 3540 520 0 1 {name=l104 lab=dvss}
T {minimum keeper} 3500 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 520 0 0 {name=Mbp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3860 490 0 1 {name=l105 lab=dvdd}
C {lab_pin.sym} 3820 520 0 0 {name=l106 lab=so}
C {lab_pin.sym} 3860 550 0 1 {name=l107 lab=sb}
C {lab_pin.sym} 3860 520 0 1 {name=l108 lab=dvdd}
T {buffer: the level shifter gates never hang on a latch node} 3820 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 520 0 0 {name=Mbn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4180 490 0 1 {name=l109 lab=sb}
C {lab_pin.sym} 4140 520 0 0 {name=l110 lab=so}
C {lab_pin.sym} 4180 550 0 1 {name=l111 lab=dvss}
C {lab_pin.sym} 4180 520 0 1 {name=l112 lab=dvss}
T {pull-down of sb} 4140 565 0 0 0.2 0.2 {}
T {LEVEL SHIFTER} 0 690 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=Mpa
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l113 lab=avdd}
C {lab_pin.sym} -20 780 0 0 {name=l114 lab=b}
C {lab_pin.sym} 20 810 0 1 {name=l115 lab=a}
C {lab_pin.sym} 20 780 0 1 {name=l116 lab=avdd}
T {minimum pull-up, the weakest the legs must beat} -20 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 780 0 0 {name=Mpb
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 750 0 1 {name=l117 lab=avdd}
C {lab_pin.sym} 300 780 0 0 {name=l118 lab=a}
C {lab_pin.sym} 340 810 0 1 {name=l119 lab=b}
C {lab_pin.sym} 340 780 0 1 {name=l120 lab=avdd}
T {minimum pull-up} 300 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 780 0 0 {name=Mca
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 750 0 1 {name=l121 lab=a}
C {lab_pin.sym} 620 780 0 0 {name=l122 lab=dvdd}
C {lab_pin.sym} 660 810 0 1 {name=l123 lab=xa}
C {lab_pin.sym} 660 780 0 1 {name=l124 lab=avss}
T {cascode at DVDD: keeps xa under DVDD, wide for 1.08 V of gate drive at sf_cold} 620 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 780 0 0 {name=Mcb
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 750 0 1 {name=l125 lab=b}
C {lab_pin.sym} 940 780 0 0 {name=l126 lab=dvdd}
C {lab_pin.sym} 980 810 0 1 {name=l127 lab=xb}
C {lab_pin.sym} 980 780 0 1 {name=l128 lab=avss}
T {cascode at DVDD} 940 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=Mda
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 750 0 1 {name=l129 lab=xa}
C {lab_pin.sym} 1260 780 0 0 {name=l130 lab=sb}
C {lab_pin.sym} 1300 810 0 1 {name=l131 lab=dvss}
C {lab_pin.sym} 1300 780 0 1 {name=l132 lab=dvss}
T {thin input, never sees more than DVDD} 1260 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=Mdb
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 750 0 1 {name=l133 lab=xb}
C {lab_pin.sym} 1580 780 0 0 {name=l134 lab=so}
C {lab_pin.sym} 1620 810 0 1 {name=l135 lab=dvss}
C {lab_pin.sym} 1620 780 0 1 {name=l136 lab=dvss}
T {thin input} 1580 825 0 0 0.2 0.2 {}
T {SUM GATE, RISES FAST AND FALLS SLOW} 0 950 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=Mhp
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1010 0 1 {name=l137 lab=avdd}
C {lab_pin.sym} -20 1040 0 0 {name=l138 lab=hold}
C {lab_pin.sym} 20 1070 0 1 {name=l139 lab=gh}
C {lab_pin.sym} 20 1040 0 1 {name=l140 lab=avdd}
T {hold cuts the pull-up, so hold never fights it} -20 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1040 0 0 {name=Msp
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 1010 0 1 {name=l141 lab=gh}
C {lab_pin.sym} 300 1040 0 0 {name=l142 lab=a}
C {lab_pin.sym} 340 1070 0 1 {name=l143 lab=gon}
C {lab_pin.sym} 340 1040 0 1 {name=l144 lab=avdd}
T {fast rise: a falls first when the unit is steered to SUM} 300 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1040 0 0 {name=Msn
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 1010 0 1 {name=l145 lab=gon}
C {lab_pin.sym} 620 1040 0 0 {name=l146 lab=a}
C {lab_pin.sym} 660 1070 0 1 {name=l147 lab=avss}
C {lab_pin.sym} 660 1040 0 1 {name=l148 lab=avss}
T {weak pull-down, the SUM gate lets go after the dump gate is up} 620 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1040 0 0 {name=Mhn
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1010 0 1 {name=l149 lab=gon}
C {lab_pin.sym} 940 1040 0 0 {name=l150 lab=hold}
C {lab_pin.sym} 980 1070 0 1 {name=l151 lab=avss}
C {lab_pin.sym} 980 1040 0 1 {name=l152 lab=avss}
T {hold pulls the SUM gate low with DVDD at 0} 940 1085 0 0 0.2 0.2 {}
T {DUMP GATE FROM VGOFF} 0 1210 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=Mdp1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1270 0 1 {name=l153 lab=vgoff}
C {lab_pin.sym} -20 1300 0 0 {name=l154 lab=b}
C {lab_pin.sym} 20 1330 0 1 {name=l155 lab=goff}
C {lab_pin.sym} 20 1300 0 1 {name=l156 lab=vgoff}
T {fast rise from vgoff: b falls first when the unit is dumped; own n-well at vgoff} -20 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1300 0 0 {name=Mdp2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 1270 0 1 {name=l157 lab=vgoff}
C {lab_pin.sym} 300 1300 0 0 {name=l158 lab=gon}
C {lab_pin.sym} 340 1330 0 1 {name=l159 lab=goff}
C {lab_pin.sym} 340 1300 0 1 {name=l160 lab=vgoff}
T {a low SUM gate raises the dump gate, which carries hold through} 300 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1300 0 0 {name=Mdn1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 1270 0 1 {name=l161 lab=goff}
C {lab_pin.sym} 620 1300 0 0 {name=l162 lab=b}
C {lab_pin.sym} 660 1330 0 1 {name=l163 lab=nd}
C {lab_pin.sym} 660 1300 0 1 {name=l164 lab=avss}
T {weak pull-down} 620 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1300 0 0 {name=Mdn2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1270 0 1 {name=l165 lab=nd}
C {lab_pin.sym} 940 1300 0 0 {name=l166 lab=gon}
C {lab_pin.sym} 980 1330 0 1 {name=l167 lab=avss}
C {lab_pin.sym} 980 1300 0 1 {name=l168 lab=avss}
T {the dump gate falls only once the SUM gate is high} 940 1345 0 0 0.2 0.2 {}
T {STEERING PAIR} 600 1410 0 0 0.35 0.35 {}
C {steer_pair.sym} 700 1560 0 0 {name=xpair}
C {lab_pin.sym} 640 1540 0 0 {name=lp1 lab=gon}
C {lab_pin.sym} 640 1580 0 0 {name=lp2 lab=goff}
C {lab_pin.sym} 700 1640 0 1 {name=lp3 lab=tail}
C {lab_pin.sym} 680 1480 0 0 {name=lp4 lab=sum}
C {lab_pin.sym} 720 1480 0 1 {name=lp5 lab=avdd}
C {lab_pin.sym} 760 1560 0 1 {name=lp6 lab=avss}
