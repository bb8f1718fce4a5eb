* fingers that differ in one net or in length
.subckt pairs vbn vcas avss tail
X0 mid vbn avss avss sg13_hv_nmos w=6u l=1.2u
X1 mid vcas avss avss sg13_hv_nmos w=6u l=1.2u
X2 mid vbn avss avss sg13_hv_nmos w=6u l=1.2u
X3 mid vcas avss avss sg13_hv_nmos w=6u l=1.2u
X4 tail vcas mid avss sg13_hv_nmos w=4u l=0.5u
X5 tail vcas mid avss sg13_hv_nmos w=4u l=1.2u
X6 tail vcas mid tail sg13_hv_nmos w=4u l=0.5u
.ends pairs
