v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode 40/0.5, 4 um fingers: stays saturated with 0.18 V across it at 101.6 uA, ss_hot} 60 -60 0 0 0.2 0.2 {}
T {source 24/1.2, 28.8 um2 of gate: sized for the stretch INL row at ff_cold, see unit sizing} 60 140 0 0 0.2 0.2 {}
T {W/L 20 keeps V_ov near 0.15 V low range and 0.36 V high range at ss_hot} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2
l=0.5u
w=40u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M1
l=1.2u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {iopin.sym} 20 -30 0 0 {name=p1 lab=tail}
C {ipin.sym} -20 0 0 0 {name=p2 lab=vcas}
C {ipin.sym} -20 100 0 0 {name=p3 lab=vbn}
C {iopin.sym} 20 130 0 0 {name=p4 lab=avss}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=avss}
C {lab_pin.sym} 20 100 0 1 {name=l2 lab=avss}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 70 0 1 {name=l4 lab=mid}
