* a finger whose width is no number
.subckt unit vcas avss tail
X0 tail vcas mid avss sg13_hv_nmos w=4u l=0.5u
X1 tail vcas mid avss sg13_hv_nmos w=four l=0.5u
.ends unit
