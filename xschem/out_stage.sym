v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -100 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=sum dir=inout}
L 7 -120 -60 -100 -60 {}
T {sum} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=iout dir=inout}
L 7 -120 -20 -100 -20 {}
T {iout} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vsum dir=in}
L 7 -120 20 -100 20 {}
T {vsum} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ibo dir=in}
L 7 -120 60 -100 60 {}
T {ibo} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=gb dir=out}
L 7 100 -60 120 -60 {}
T {gb} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=gc dir=in}
L 7 100 -20 120 -20 {}
T {gc} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=avdd dir=inout}
L 7 100 20 120 20 {}
T {avdd} 95 14 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=avss dir=inout}
L 7 100 60 120 60 {}
T {avss} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=rep dir=inout}
L 7 -120 100 -100 100 {}
T {rep} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=dump dir=inout}
L 7 -120 140 -100 140 {}
T {dump} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=on dir=in}
L 7 -120 180 -100 180 {}
T {on} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=off dir=in}
L 7 -120 220 -100 220 {}
T {off} -95 214 0 0 0.2 0.2 {}
T {@name} -100 -125 0 0 0.25 0.25 {}
T {@symname} -100 185 0 0 0.2 0.2 {}
