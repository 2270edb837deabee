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
* The switch is turned on by a limited current, and XCM1 and XCM2 hold VLOAD to a
* ramp of a few microseconds while the gate rests on its plateau. VLOAD's capacitor
* is then charged over the ramp rather than shared with the store at once.
* Turn-off through XMPD stays fast.
XMND GATE EN SLOW VSS sg13_hv_nmos w=2u l=0.45u                 $ source-degenerated pull-down
XRG SLOW VSS VSS rhigh w=0.5u l=80u b=3                         $ 0.9 Mohm, about 1.4 uA at a 2.0 V rail
XMPD GATE EN VSTORE VSTORE sg13_hv_pmos w=4u l=0.4u             $ opens the switch within 20 ns
XCM1 GATE VLOAD cap_cmim w=18u l=18u                            $ 0.5 pF, with XRG a VLOAD ramp of about 2.4 us at tt, 4 us at ss -40 C
XCM2 GATE VLOAD cap_cmim w=18u l=18u                            $ same as XCM1
Cw_gate GATE VSS 20f                                            $ wire load along the switch fingers

* FAST PULL TO THE PLATEAU
* Before the limited current takes over, the gate is pulled quickly from the rail
* until XMCOPY, a copy of the switch's fingers, conducts more than XMSINK. SENSE
* then flips FAST low, which cuts both the fast pull and XMSINK, so nothing flows
* once the switch is on. XMCLEAR holds SENSE low while EN is low.
XMCOPY SENSE GATE VSTORE VSTORE sg13_hv_pmos w=80u l=0.4u ng=8  $ eight switch fingers, stops the pull 60 to 130 mV short of the plateau
XMSINK SENSE FAST VSS VSS sg13_hv_nmos w=0.3u l=10u             $ about 1 uA at ss -40 C, small gate so that FAST falls at once
XMCLEAR SENSE ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u           $ minimum, static reset
XMFP FAST SENSE VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u          $ drives two small gates
XMFN FAST SENSE VSS VSS sg13_hv_nmos w=0.5u l=0.45u             $ drives two small gates
XMFEN GATE EN FASTA VSS sg13_hv_nmos w=0.5u l=0.45u             $ keeps the pull off while EN is low
XMFAST FASTA FAST FASTB VSS sg13_hv_nmos w=0.5u l=0.45u         $ current set by XRF
XRF FASTB VSS VSS rhigh w=0.5u l=50u                            $ 160 kohm, 3 uA at ss -40 C and 1.5 V; limits the overshoot at a 3.0 V rail
Cw_sense SENSE VSS 5f                                           $ wire load
Cw_fast FAST VSS 5f                                             $ wire load

* SWITCH
XMSW VLOAD GATE VSTORE VSTORE sg13_hv_pmos w=280u l=0.4u ng=28  $ 45 mV at 1 mA, ss, -40 C, 1.4 V rail

.ends
