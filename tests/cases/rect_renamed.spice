* flat core whose floating gates lost their names
.subckt aalder_rect RF_P RF_N VSTORE VSS VBN VCN VBP VCP
X0 RF_P net7 VSTORE VSTORE sg13_hv_pmos w=1000u l=0.4u ng=50
X1 RF_N net9 VSTORE VSTORE sg13_hv_pmos w=1000u l=0.4u ng=50
C0 net7 VSS 12.5f
.ends
