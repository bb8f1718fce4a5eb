kohl-sink unit array alone: full scale with every tail at 0.8 V
* VBN comes from a copy of the unit wired as a cascoded diode at the high-range unit
* current and VCAS from one long diode, so the ratio holds the array to its own unit.
.param iunit=101.6u

* BIAS
iunit 0 vbn {iunit}
xreplica_cascode vbn vcas mid 0 sg13_hv_nmos w=40u l=0.5u ng=10 m=1
xreplica_source mid vbn 0 0 sg13_hv_nmos w=24u l=1.2u ng=4 m=1
icas 0 vcas 10u
xcas vcas vcas 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=1

* ARRAY
vdrain drain 0 0.8
xdut vbn vcas 0
+ drain drain drain drain drain drain drain drain
+ drain drain drain drain drain drain drain drain
+ drain drain drain drain drain drain drain drain
+ drain drain drain drain drain drain drain drain
+ drain drain drain drain drain drain drain drain
+ drain drain drain drain drain drain drain drain
+ drain drain drain drain drain drain drain drain
+ drain drain drain drain drain drain drain
+ unit_array

.control
op
let fs_ma = -1e3 * i(vdrain)
let fs_ratio = fs_ma / (63e3 * 101.6e-6)
let vbn_v = v(vbn)
let vcas_v = v(vcas)
let mid_v = v(mid)
print fs_ma fs_ratio vbn_v vcas_v mid_v
.endc
.end
