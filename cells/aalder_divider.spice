.subckt aalder_divider VSTORE VSS PDH PG VDIV

* STRING
* One instance a unit, so that every unit draws its own mismatch.
XR1 VSTORE UPPER1 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR2 UPPER1 UPPER2 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR3 UPPER2 UPPER3 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR4 UPPER3 UPPER4 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR5 UPPER4 UPPER5 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR6 UPPER5 UPPER6 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR7 UPPER6 UPPER7 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR8 UPPER7 UPPER8 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR9 UPPER8 UPPER9 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR10 UPPER9 UPPER10 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR11 UPPER10 UPPER11 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR12 UPPER11 UPPER12 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR13 UPPER12 UPPER13 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR14 UPPER13 UPPER14 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR15 UPPER14 VDIV VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR16 VDIV LOWER1 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR17 LOWER1 LOWER2 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR18 LOWER2 LOWER3 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR19 LOWER3 LOWER4 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR20 LOWER4 LOWER5 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR21 LOWER5 LOWER6 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR22 LOWER6 LOWER7 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR23 LOWER7 LOWER8 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR24 LOWER8 LOWER9 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
XR25 LOWER9 FOOT VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string

* HYSTERESIS SWITCH
XMHYST UPPER3 PGBAR VSTORE VSTORE sg13_hv_pmos w=16u l=0.4u ; under 1 kohm at ss -40 C and 1.3 V, ratio moves 0.05%

* FOOT SWITCH
XMFOOT FOOT PDHBAR VSS VSS sg13_hv_nmos w=8u l=0.45u ; about 0.5 kohm, ratio moves 0.04%

* INVERTERS
XMPGP PGBAR PG VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u ; drives a gate only
XMPGN PGBAR PG VSS VSS sg13_hv_nmos w=1u l=0.45u ; drives a gate only
XMPDP PDHBAR PDH VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u ; drives a gate only
XMPDN PDHBAR PDH VSS VSS sg13_hv_nmos w=1u l=0.45u ; drives a gate only

* WIRE LOAD
Cw_pgbar PGBAR VSS 5f ; wire load
Cw_pdhbar PDHBAR VSS 5f ; wire load
.ends
