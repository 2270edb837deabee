* flat core as an extraction writes it: renumbered devices, leg 1 in separate
* fingers with drain and source swapped on one, leg 2 merged, a dummy
.subckt aalder_rect RF_P RF_N VSTORE VSS VBN VCN VBP VCP
X0 RF_P FGP1 VSTORE VSTORE sg13_hv_pmos w=20u l=0.4u
X1 VSTORE FGP1 RF_P VSTORE sg13_hv_pmos w=20u l=0.4u
X2 RF_P FGP1 VSTORE VSTORE sg13_hv_pmos ad=4p as=4p pd=41u ps=41u
+ w=20u l=0.4u
X3 VSTORE FGP2 RF_N VSTORE sg13_hv_pmos w=60u l=0.4u ng=3
X4 VSTORE VSTORE VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u
X5 RF_P FGN1 VSS VSS sg13_hv_nmos w=400u l=0.45u ng=20
X6 RF_N FGN2 VSS VSS sg13_hv_nmos w=400u l=0.45u ng=20
X7 FGP1 RF_N cap_cmim w=10u l=20u
X8 FGP2 RF_P cap_cmim w=10u l=20u
X9 FGP1 VBP VSS rhigh w=0.5u l=340u
X10 FGP2 VBP VSS rhigh w=0.5u l=340u
C0 FGP1 VSS 12.5f
C1 FGP2 RF_P 3.1f
.ends
