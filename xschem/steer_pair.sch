v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SUM switch: gate at AVDD puts it in deep triode, about 50 mV at 101.6 uA} 60 -60 0 0 0.2 0.2 {}
T {dump switch: gate at VGOFF holds the dumping tail near its steered level; same size as the VGOFF replica scales from} 300 60 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=gon}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=goff}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=tail}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=sum}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=dump}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Ms
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=sum}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gon}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=Md
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=dump}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=goff}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=avss}
