* two levels over kit devices, for the netlist flattening
.subckt leaf a b
XM1 a b 0 0 sg13_hv_nmos w=1u l=0.45u   $ size comment
XR1 a mid 0 rhigh w=0.5u
+ l=10u
.ends
.subckt top p q
X1 p q leaf
X2 q p leaf
XC1 p q cap_cmim w=5u l=5u ; other comment
.ends
