* extracted core in the form Magic writes it, four fingers and a lone device
.subckt core rf fg vss out
X0 rf fg vss vss sg13_hv_nmos w=20u l=0.45u as=4p ad=6p ps=41u pd=42u
X1 vss fg rf vss sg13_hv_nmos w=20u l=0.45u as=5p ad=7p
+ ps=43u pd=44u
X2 rf fg vss vss sg13_hv_nmos w=20u l=0.45u as=4p ad=6p ps=41u pd=42u
X3 vss fg rf vss sg13_hv_nmos w=20u l=0.45u as=5p ad=7p ps=43u pd=44u
X4 out fg vss vss sg13_hv_nmos w=20u l=0.45u
X5 rf fg vss vss sg13_hv_nmos w=20u l=0.9u
C0 fg vss 12.5f
X6 fg out cap_cmim w=10u l=20u
.ends
