v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 0 60 0 80 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 60 0 40 0 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=gon dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=goff dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=tail dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=sum dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=dump dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=avss dir=inout}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} 45 -75 0 0 0.2 0.2 {}
T {gon} -36 -26 0 0 0.15 0.15 {}
T {goff} -36 14 0 0 0.15 0.15 {}
T {tail} 5 45 0 0 0.15 0.15 {}
T {sum} -25 -55 0 0 0.15 0.15 {}
T {dump} 10 -55 0 0 0.15 0.15 {}
T {avss} 20 -6 0 0 0.15 0.15 {}
