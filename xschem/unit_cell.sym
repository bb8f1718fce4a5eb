v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=tail dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vcas dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=vbn dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=avss dir=inout}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {tail} 5 -55 0 0 0.15 0.15 {}
T {vcas} -36 -26 0 0 0.15 0.15 {}
T {vbn} -36 14 0 0 0.15 0.15 {}
T {avss} 5 45 0 0 0.15 0.15 {}
