.subckt aalder_divider VSTORE VSS PDH PG VDIV

* STRING
* One instance a unit, so that every unit draws its own mismatch.
XR1 TOP UPPER1 VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string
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
XR25 LOWER9 VSS VSS rhigh w=1u l=54u ; 80 kohm unit, 2 Mohm string

* HYSTERESIS SWITCH
XMHYST UPPER4 PGBAR VSTORE VSTORE sg13_hv_pmos w=16u l=0.4u ; under 1 kohm at ss -40 C and 1.25 V, ratio moves 0.06%

* TOP SWITCH
* PDH opens the string at its top, so VDIV rests at VSS while asleep and rises at
* a release. With the switch at the foot VDIV rested at the rail, and its fall at
* a release pulled the comparator's tail to -0.5 V through the pair's gates.
XMTOP TOP PDH VSTORE VSTORE sg13_hv_pmos w=16u l=0.4u ; under 1 kohm at ss -40 C and 1.5 V, ratio moves 0.05%

* INVERTERS
XMPGP PGBAR PG VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u ; drives a gate only
XMPGN PGBAR PG VSS VSS sg13_hv_nmos w=1u l=0.45u ; drives a gate only

* WIRE LOAD
Cw_pgbar PGBAR VSS 5f ; wire load
.ends
