* four fingers of one source device, alternate ones turned round
.subckt unit vbn avss tail
X0 mid vbn avss avss sg13_hv_nmos ad=0.5p pd=2u as=1p ps=4u w=6u l=1.2u pre_layout=0
Cw0 avss mid 1.2e-14
X1 avss vbn mid avss sg13_hv_nmos ad=2p pd=8u as=0.25p ps=1u w=6u l=1.2u pre_layout=0
R0 tail mid 100
X2 mid vbn avss avss sg13_hv_nmos ad=0.5p pd=2u as=1p ps=4u w=6u l=1.2u pre_layout=0
Xprobe tail mid probe_cell
X3 avss vbn mid avss sg13_hv_nmos ad=2p pd=8u as=0.25p ps=1u
+ w=6u l=1.2u pre_layout=0
Cw1 mid vbn 3e-16
.ends unit
