.subckt aalder_loadsw VSTORE VLOAD VSS PG READY PDH

* CONTROL GATES
XMNP PDHB PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u               $ minimum, static input
XMPP PDHB PDH VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u            $ twice the NMOS for a balanced edge
XMNA ENB PG NS1 VSS sg13_hv_nmos w=1.5u l=0.45u                 $ three in series, three times the inverter NMOS
XMNB NS1 READY NS2 VSS sg13_hv_nmos w=1.5u l=0.45u              $ same as XMNA
XMNC NS2 PDHB VSS VSS sg13_hv_nmos w=1.5u l=0.45u               $ same as XMNA
XMPA ENB PG VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u              $ any low input pulls ENB up alone
XMPB ENB READY VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u           $ same as XMPA
XMPC ENB PDHB VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u            $ same as XMPA
XMNE EN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u                   $ drives the driver gates
XMPE EN ENB VSTORE VSTORE sg13_hv_pmos w=2u l=0.4u              $ twice the NMOS for a balanced edge

* GATE DRIVER
XMND GATE EN VSS VSS sg13_hv_nmos w=2u l=0.45u                  $ pulls the 0.6 pF switch gate down in 20 ns at ss, -40 C
XMPD GATE EN VSTORE VSTORE sg13_hv_pmos w=4u l=0.4u             $ opens the switch about as fast as XMND closes it
Cw_gate GATE VSS 20f                                            $ wire load along the switch fingers

* SWITCH
XMSW VLOAD GATE VSTORE VSTORE sg13_hv_pmos w=280u l=0.4u ng=28  $ 45 mV at 1 mA, ss, -40 C, 1.4 V rail

.ends
