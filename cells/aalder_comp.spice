.subckt aalder_comp INP INN PG VSTORE VSS PDH IBC

* BIAS MIRROR
XMBIAS IBC IBC VSTORE VSTORE sg13_hv_pmos w=8u l=4u ; 250 nA reference, wide for a low V_SG at a 1.2 V rail
XMTAIL TAIL IBC VSTORE VSTORE sg13_hv_pmos w=8u l=4u ; 1:1, 250 nA tail
XMLOAD SECOND IBC VSTORE VSTORE sg13_hv_pmos w=8u l=4u ; 1:1, 250 nA second stage
XMSENSE ALIVE IBC VSTORE VSTORE sg13_hv_pmos w=8u l=4u ; 1:1, 250 nA into XRALIVE lifts ALIVE near the rail

* INPUT PAIR
* Each well is tied to the common source, so the pair has no body effect at a low rail.
XMINP MIRROR INP TAIL TAIL sg13_hv_pmos w=80u l=2u ng=8 ; weak inversion, V_SG 0.68 V at ss -40 C, 160 um2 for offset
XMINN FIRST INN TAIL TAIL sg13_hv_pmos w=80u l=2u ng=8 ; matched to XMINP

* MIRROR LOAD
XMDIODE MIRROR MIRROR VSS VSS sg13_hv_nmos w=4u l=20u ; long, so its gm and offset stay small against the pair
XMCOPY FIRST MIRROR VSS VSS sg13_hv_nmos w=4u l=20u ; matched to XMDIODE

* HYSTERESIS
* While PG is high a tenth of the diode current is diverted, so PG only falls a few mV below the rising trip.
* The rising trip itself is left unshifted.
XMSTEAL STEAL MIRROR VSS VSS sg13_hv_nmos w=0.4u l=20u ; a tenth of XMDIODE
XMSTEALSW MIRROR PG STEAL VSS sg13_hv_nmos w=1u l=0.45u ; switch, negligible drop at 12 nA

* SECOND STAGE
XMGAIN1 SECOND FIRST VSS VSS sg13_hv_nmos w=4u l=20u ; same density as XMCOPY at twice its current
XMGAIN2 SECOND FIRST VSS VSS sg13_hv_nmos w=4u l=20u ; second half of the gain device

* BIAS DETECT
* ALIVE is the sense current times an rhigh resistor, so it stands high only while
* IBC flows and falls within two microseconds once IBC stops. The bias current
* is set by rhigh too, so the level holds over process.
XRALIVE ALIVE VSS VSS rhigh w=0.5u l=100u b=24 ; 8 Mohm, ALIVE within 0.2 V of a 1.6 V rail at ss -40 C
XMDEADP DEAD ALIVE VSTORE VSTORE sg13_hv_pmos w=0.5u l=4u ; weak, so DEAD trips with ALIVE near 0.6 V
XMDEADN DEAD ALIVE VSS VSS sg13_hv_nmos w=1u l=0.45u ; logic

* TAIL BOOST
* The tail and the pair's wells (about 1.2 pF) start from VSS after a release.
* Eight extra units charge them while DEAD is high, since 250 nA alone took 8 us.
XMLIVEP LIVE DEAD VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u ; logic
XMLIVEN LIVE DEAD VSS VSS sg13_hv_nmos w=1u l=0.45u ; logic
XMBOOST BOOST IBC VSTORE VSTORE sg13_hv_pmos w=64u l=4u ; 8:1, 2 uA
XMBOOSTSW TAIL LIVE BOOST VSTORE sg13_hv_pmos w=1u l=0.4u ; on while DEAD is high

* SETTLING HOLD
* For about 1.5 us after DEAD falls, FIRST is tied to MIRROR and SECOND held high.
* Without it the settling tail kicked VDIV and PG rose on a rail below the
* threshold, which the divider's hysteresis then held.
XMDLY DLY IBC VSTORE VSTORE sg13_hv_pmos w=1u l=4u ; 1:8, 31 nA
XCDLY DLY VSS cap_cmim w=6.5u l=6.5u ; 63 fF
XMDLYRST DLY DEAD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum reset while DEAD is high
XMHOLDP HOLD DLY VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u ; logic
XMHOLDN HOLD DLY VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; logic
XMHOLDBP HOLDB HOLD VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u ; logic
XMHOLDBN HOLDB HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; logic
XMEQN FIRST HOLD MIRROR VSS sg13_hv_nmos w=1u l=0.45u ; with XMEQP a transmission gate, since MIRROR sits mid-rail
XMEQP FIRST HOLDB MIRROR VSTORE sg13_hv_pmos w=1u l=0.4u ; see XMEQN
XMSECHOLD SECOND HOLDB VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u ; holds PG low while FIRST is tied

* OUTPUT NOR
XMNORP1 NORMID SECOND VSTORE VSTORE sg13_hv_pmos w=2u l=0.4u ; logic, two in series
XMNORP2 PG DEAD NORMID VSTORE sg13_hv_pmos w=2u l=0.4u ; logic, two in series
XMNORN1 PG SECOND VSS VSS sg13_hv_nmos w=1u l=0.45u ; logic
XMNORN2 PG DEAD VSS VSS sg13_hv_nmos w=1u l=0.45u ; logic

* POWER-DOWN
XMPDHP PDHBAR PDH VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u ; logic
XMPDHN PDHBAR PDH VSS VSS sg13_hv_nmos w=1u l=0.45u ; logic
XMBIASOFF IBC PDHBAR VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u ; turns every mirror copy off
XMFIRSTOFF FIRST PDH VSS VSS sg13_hv_nmos w=1u l=0.45u ; holds the gain device off
XMSECONDOFF SECOND PDHBAR VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u ; holds PG low
* The tail is held at VSS while asleep, so every wake starts from one state.
XMTAILOFF TAIL PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum reset, pA through XMTAIL while asleep

* WIRE LOAD
Cw_ibc IBC VSS 10f ; wire load
Cw_tail TAIL VSS 5f ; wire load
Cw_first FIRST VSS 5f ; wire load
Cw_second SECOND VSS 5f ; wire load
.ends
