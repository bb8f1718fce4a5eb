* unit_array, extracted by Magic
.subckt unit_array vbn vcas avss tail0
X0 tail0 vcas mid avss sg13_hv_nmos w=4u l=0.5u pre_layout=0
X1 mid vcas tail0 avss sg13_hv_nmos w=4u l=0.5u pre_layout=0
Cw0 avss mid 1.2e-14
