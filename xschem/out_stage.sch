v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=sum}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=iout}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=vsum}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ibo}
C {opin.sym} -400 -240 0 0 {name=p5 lab=gb}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=gc}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=avdd}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=avss}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=rep}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=dump}
C {ipin.sym} -400 0 0 0 {name=p11 lab=on}
C {ipin.sym} -400 40 0 0 {name=p12 lab=off}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 0 0 0 {name=MC
l=0.45u
w=800u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3520 -30 0 1 {name=l1 lab=iout}
C {lab_pin.sym} 3520 30 0 1 {name=l2 lab=sum}
C {lab_pin.sym} 3480 0 0 0 {name=l3 lab=gc}
C {lab_pin.sym} 3520 0 0 1 {name=l4 lab=avss}
T {6.4 mA at 0.35 V Vds in ss_hot with gm ro near 13, 20 um fingers} 3560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNB
l=2u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l5 lab=ibo}
C {lab_pin.sym} 20 630 0 1 {name=l6 lab=avss}
C {lab_pin.sym} -20 600 0 0 {name=l7 lab=ibo}
C {lab_pin.sym} 20 600 0 1 {name=l8 lab=avss}
T {ibo diode, 2.5 uA per finger, long L for matching} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=pb}
C {lab_pin.sym} 20 430 0 1 {name=l10 lab=avss}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=ibo}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=avss}
T {one diode finger, 2.5 uA into pb} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPB
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=avdd}
C {lab_pin.sym} 20 230 0 1 {name=l14 lab=pb}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=pb}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=avdd}
T {pmos unit at 2.5 uA} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 400 0 0 {name=MN2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 370 0 1 {name=l17 lab=pc}
C {lab_pin.sym} 770 430 0 1 {name=l18 lab=avss}
C {lab_pin.sym} 730 400 0 0 {name=l19 lab=ibo}
C {lab_pin.sym} 770 400 0 1 {name=l20 lab=avss}
T {one diode finger, 2.5 uA into pc} 810 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 200 0 0 {name=MPC
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 770 170 0 1 {name=l21 lab=avdd}
C {lab_pin.sym} 770 230 0 1 {name=l22 lab=pc}
C {lab_pin.sym} 730 200 0 0 {name=l23 lab=pc}
C {lab_pin.sym} 770 200 0 1 {name=l24 lab=avdd}
T {weak diode sets pc so that MP1 and MP2 keep 0.3 V} 810 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=MPN
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 170 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} 1520 230 0 1 {name=l26 lab=nc}
C {lab_pin.sym} 1480 200 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 1520 200 0 1 {name=l28 lab=avdd}
T {one pmos unit, 2.5 uA into nc} 1560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MNC
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 370 0 1 {name=l29 lab=nc}
C {lab_pin.sym} 1520 430 0 1 {name=l30 lab=avss}
C {lab_pin.sym} 1480 400 0 0 {name=l31 lab=nc}
C {lab_pin.sym} 1520 400 0 1 {name=l32 lab=avss}
T {weak diode puts the folding nodes near 0.43 V, twice the sink V_dsat} 1560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 0 0 0 {name=MT
l=2u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2270 -30 0 1 {name=l33 lab=avdd}
C {lab_pin.sym} 2270 30 0 1 {name=l34 lab=tail}
C {lab_pin.sym} 2230 0 0 0 {name=l35 lab=pb}
C {lab_pin.sym} 2270 0 0 1 {name=l36 lab=avdd}
T {four pmos units, 10 uA tail} 2310 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=M1
l=1u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 170 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 2020 230 0 1 {name=l38 lab=f1}
C {lab_pin.sym} 1980 200 0 0 {name=l39 lab=sense}
C {lab_pin.sym} 2020 200 0 1 {name=l40 lab=avdd}
T {weak inversion for gm, offset sigma near 1 mV} 2060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 200 0 0 {name=M2
l=1u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 170 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 2520 230 0 1 {name=l42 lab=f2}
C {lab_pin.sym} 2480 200 0 0 {name=l43 lab=vsum}
C {lab_pin.sym} 2520 200 0 1 {name=l44 lab=avdd}
T {matches M1} 2560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MS1
l=2u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 570 0 1 {name=l45 lab=f1}
C {lab_pin.sym} 2020 630 0 1 {name=l46 lab=avss}
C {lab_pin.sym} 1980 600 0 0 {name=l47 lab=ibo}
C {lab_pin.sym} 2020 600 0 1 {name=l48 lab=avss}
T {four diode fingers, 10 uA, so no branch starves at full slew} 2060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 600 0 0 {name=MS2
l=2u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 570 0 1 {name=l49 lab=f2}
C {lab_pin.sym} 2520 630 0 1 {name=l50 lab=avss}
C {lab_pin.sym} 2480 600 0 0 {name=l51 lab=ibo}
C {lab_pin.sym} 2520 600 0 1 {name=l52 lab=avss}
T {same as MS1} 2560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=MK1
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 370 0 1 {name=l53 lab=gb}
C {lab_pin.sym} 2020 430 0 1 {name=l54 lab=f1}
C {lab_pin.sym} 1980 400 0 0 {name=l55 lab=nc}
C {lab_pin.sym} 2020 400 0 1 {name=l56 lab=avss}
T {5 uA, L of 1 um for output resistance} 2060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 400 0 0 {name=MK2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 370 0 1 {name=l57 lab=x}
C {lab_pin.sym} 2520 430 0 1 {name=l58 lab=f2}
C {lab_pin.sym} 2480 400 0 0 {name=l59 lab=nc}
C {lab_pin.sym} 2520 400 0 1 {name=l60 lab=avss}
T {same as MK1} 2560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -400 0 0 {name=MP1
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -430 0 1 {name=l61 lab=avdd}
C {lab_pin.sym} 2020 -370 0 1 {name=l62 lab=y1}
C {lab_pin.sym} 1980 -400 0 0 {name=l63 lab=x}
C {lab_pin.sym} 2020 -400 0 1 {name=l64 lab=avdd}
T {two pmos units, 5 uA} 2060 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -400 0 0 {name=MP2
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -430 0 1 {name=l65 lab=avdd}
C {lab_pin.sym} 2520 -370 0 1 {name=l66 lab=y2}
C {lab_pin.sym} 2480 -400 0 0 {name=l67 lab=x}
C {lab_pin.sym} 2520 -400 0 1 {name=l68 lab=avdd}
T {same as MP1} 2560 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=MQ1
l=1u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -230 0 1 {name=l69 lab=y1}
C {lab_pin.sym} 2020 -170 0 1 {name=l70 lab=gb}
C {lab_pin.sym} 1980 -200 0 0 {name=l71 lab=pc}
C {lab_pin.sym} 2020 -200 0 1 {name=l72 lab=avdd}
T {lets gb reach 2.7 V at AVDD 3.0 V} 2060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -200 0 0 {name=MQ2
l=1u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -230 0 1 {name=l73 lab=y2}
C {lab_pin.sym} 2520 -170 0 1 {name=l74 lab=x}
C {lab_pin.sym} 2480 -200 0 0 {name=l75 lab=pc}
C {lab_pin.sym} 2520 -200 0 1 {name=l76 lab=avdd}
T {same as MQ1} 2560 -220 0 0 0.2 0.2 {}
T {OUTPUT CASCODE} 3460 -120 0 0 0.3 0.3 {}
T {BIAS} -40 60 0 0 0.3 0.3 {}
T {FOLDED CASCODE BOOSTER} 1960 -540 0 0 0.3 0.3 {}
T {COMPENSATION} 3460 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -300 0 0 {name=C1
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3500 -330 0 1 {name=l77 lab=gb}
C {lab_pin.sym} 3500 -270 0 1 {name=l78 lab=avss}
T {1 pF sets the loop UGF to 4 to 7 MHz with 76 degrees or more at code 1} 3560 -320 0 0 0.2 0.2 {}
T {CODE ZERO: THE BOOSTER HOLDS THE FULL-SCALE GATE LEVEL ON A REPLICA} 0 910 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MXs
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 1 {name=l79 lab=sense}
C {lab_pin.sym} -20 1100 0 0 {name=l80 lab=on}
C {lab_pin.sym} 20 1130 0 1 {name=l81 lab=sum}
C {lab_pin.sym} 20 1100 0 1 {name=l82 lab=avss}
T {booster input on SUM while the code is not zero, gate at AVDD} 40 1080 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 1100 0 0 {name=MXr
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 1070 0 1 {name=l83 lab=sense}
C {lab_pin.sym} 730 1100 0 0 {name=l84 lab=off}
C {lab_pin.sym} 770 1130 0 1 {name=l85 lab=rep}
C {lab_pin.sym} 770 1100 0 1 {name=l86 lab=avss}
T {booster input on the replica source at code 0, gate at VGOFF} 790 1080 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1100 0 0 {name=MR
l=0.45u
w=12.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1070 0 1 {name=l87 lab=rd}
C {lab_pin.sym} 1480 1100 0 0 {name=l88 lab=gc}
C {lab_pin.sym} 1520 1130 0 1 {name=l89 lab=rep}
C {lab_pin.sym} 1520 1100 0 1 {name=l90 lab=avss}
T {MC over 63: unit 0, dumped into rep at code 0, gives it the full-scale gate voltage} 1540 1080 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1100 0 0 {name=MRd
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 1070 0 1 {name=l95 lab=dump}
C {lab_pin.sym} 2980 1100 0 0 {name=l96 lab=rd}
C {lab_pin.sym} 3020 1130 0 1 {name=l97 lab=rd}
C {lab_pin.sym} 3020 1100 0 1 {name=l98 lab=dump}
T {diode load on the dump line: MR drain near 2.25 V low, 1.83 V high, as MC's at IOUT = 2.3 V; with MR's drain at AVDD the held gate sat 26 to 29 mV low} 3040 1080 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3750 1100 0 0 {name=MLk
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3770 1070 0 1 {name=l91 lab=rep}
C {lab_pin.sym} 3730 1100 0 0 {name=l92 lab=avss}
C {lab_pin.sym} 3770 1130 0 1 {name=l93 lab=avss}
C {lab_pin.sym} 3770 1100 0 1 {name=l94 lab=avss}
T {always off: its leakage holds rep while both replica switches are off, where the models leave it almost floating} 3790 1080 0 0 0 0.2 0.2 {}
