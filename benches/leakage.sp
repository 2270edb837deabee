AALDER off-state leakage per um of sg13_hv devices at 3.0 V
VD D 0 3.0
VSN SN 0 0
XN D SN SN SN sg13_hv_nmos w=100u l=0.45u ng=10
VS S 0 3.0
VDP DP 0 0
XP DP S S S sg13_hv_pmos w=100u l=0.4u ng=10
.control
op
let nmos_na_per_um = -i(VD)/100*1e9
let pmos_na_per_um = i(VDP)/100*1e9
print nmos_na_per_um pmos_na_per_um
.endc
.end
