v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -60 -80 -60 {}
T {iref} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {rng} -75 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {rng_b} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {dvdd} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {dvss} -75 14 0 0 0.15 0.15 {}
L 4 80 -60 100 -60 {}
T {hold} 75 -66 0 1 0.15 0.15 {}
L 4 80 -40 100 -40 {}
T {vbn} 75 -46 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {vcas} 75 -26 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
T {vsum} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {vgoff} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {ibo} 75 34 0 1 0.15 0.15 {}
L 4 0 -110 0 -90 {}
T {avdd} 5 -88 0 0 0.15 0.15 {}
L 4 0 90 0 110 {}
T {avss} 5 76 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=iref dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rng dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rng_b dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=dvdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=dvss dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=hold dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=vbn dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=vcas dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=vsum dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vgoff dir=out}
B 5 97.5 37.5 102.5 42.5 {name=ibo dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=avdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=avss dir=inout}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 85 -110 0 0 0.2 0.2 {}
