v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -190 100 -190 {}
L 4 100 -190 100 190 {}
L 4 100 190 -100 190 {}
L 4 -100 190 -100 -190 {}
B 5 -122.5 -172.5 -117.5 -167.5 {name=d dir=in}
L 7 -120 -170 -100 -170 {}
T {d} -95 -176 0 0 0.2 0.2 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=ck dir=in}
L 7 -120 -130 -100 -130 {}
T {ck} -95 -136 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=ckb dir=in}
L 7 -120 -90 -100 -90 {}
T {ckb} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=rst_n dir=in}
L 7 -120 -50 -100 -50 {}
T {rst_n} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=hold dir=in}
L 7 -120 -10 -100 -10 {}
T {hold} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vgoff dir=in}
L 7 -120 30 -100 30 {}
T {vgoff} -95 24 0 0 0.2 0.2 {}
B 5 117.5 -172.5 122.5 -167.5 {name=tail dir=inout}
L 7 100 -170 120 -170 {}
T {tail} 95 -176 0 1 0.2 0.2 {}
B 5 117.5 -132.5 122.5 -127.5 {name=sum dir=inout}
L 7 100 -130 120 -130 {}
T {sum} 95 -136 0 1 0.2 0.2 {}
B 5 117.5 -92.5 122.5 -87.5 {name=dump dir=inout}
L 7 100 -90 120 -90 {}
T {dump} 95 -96 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=avdd dir=inout}
L 7 100 -50 120 -50 {}
T {avdd} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=dvdd dir=inout}
L 7 100 -10 120 -10 {}
T {dvdd} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=dvss dir=inout}
L 7 100 30 120 30 {}
T {dvss} 95 24 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=avss dir=inout}
L 7 100 70 120 70 {}
T {avss} 95 64 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=gon dir=inout}
L 7 100 110 120 110 {}
T {gon} 95 104 0 1 0.2 0.2 {}
B 5 117.5 147.5 122.5 152.5 {name=goff dir=inout}
L 7 100 150 120 150 {}
T {goff} 95 144 0 1 0.2 0.2 {}
T {@name} -100 -215 0 0 0.25 0.25 {}
T {@symname} -100 195 0 0 0.2 0.2 {}
