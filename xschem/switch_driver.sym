v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -130 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=d dir=in}
L 7 -120 -100 -100 -100 {}
T {d} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=clk dir=in}
L 7 -120 -60 -100 -60 {}
T {clk} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=rst_n dir=in}
L 7 -120 -20 -100 -20 {}
T {rst_n} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=hold dir=in}
L 7 -120 20 -100 20 {}
T {hold} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vgoff dir=in}
L 7 -120 60 -100 60 {}
T {vgoff} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=tail dir=inout}
L 7 100 -100 120 -100 {}
T {tail} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=sum dir=inout}
L 7 100 -60 120 -60 {}
T {sum} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=avdd dir=inout}
L 7 100 -20 120 -20 {}
T {avdd} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=dvdd dir=inout}
L 7 100 20 120 20 {}
T {dvdd} 95 14 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=dvss dir=inout}
L 7 100 60 120 60 {}
T {dvss} 95 54 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=avss dir=inout}
L 7 100 100 120 100 {}
T {avss} 95 94 0 1 0.2 0.2 {}
T {@name} -100 -155 0 0 0.25 0.25 {}
T {@symname} -100 135 0 0 0.2 0.2 {}
