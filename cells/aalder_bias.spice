.subckt aalder_bias VSTORE VSS PDH READY IBC IBG

* BETA MULTIPLIER
XMN1 nbias nbias VSS VSS sg13_hv_nmos w=4u l=4u $ unit device, long for matching and output resistance
XMN2 pbias nbias degeneration VSS sg13_hv_nmos w=16u l=4u $ four units, weak inversion at 250 nA
XR1 degeneration VSS VSS rhigh w=0.5u l=13u b=4 $ five legs, 220 kohm for 250 nA a branch at tt
XMP3 nbias pbias VSTORE VSTORE sg13_hv_pmos w=16u l=2u $ wide for low VSG at ss and -40 C, 2u against rail sensitivity
XMP4 pbias pbias VSTORE VSTORE sg13_hv_pmos w=16u l=2u $ matches XMP3
Cw_nbias nbias VSS 5f $ wire load
Cw_pbias pbias VSS 5f $ wire load

* OUTPUTS
XMN5 IBC nbias VSS VSS sg13_hv_nmos w=4u l=4u $ one unit, 250 nA
XMN6 IBG nbias VSS VSS sg13_hv_nmos w=3.2u l=4u $ 0.8 unit, 200 nA

* POWER-DOWN
XMP7 pdhb PDH VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u $ minimum inverter
XMN8 pdhb PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum inverter
XMN9 nbias PDH VSS VSS sg13_hv_nmos w=1u l=0.45u $ short, clears nbias within the PDH edge
XMP10 pbias pdhb VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u $ short, clears pbias within the PDH edge

* START-UP
* The injection is limited by XR3 and not by XMP12, because a PMOS that still conducts
* at a 0.9 V rail at ss and -40 C would inject tens of uA at 3.0 V and ff.
XMP11 inject PDH VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u $ minimum series switch
XMP12 limit armed inject VSTORE sg13_hv_pmos w=2u l=0.4u $ short, conducts near threshold, small gate against rail coupling
XR3 limit nbias VSS rhigh w=0.5u l=50u b=21 $ 3.6 Mohm, about 0.2 uA of injection at 2.0 V
XMP13 armed pbias VSTORE VSTORE sg13_hv_pmos w=16u l=2u $ copy of the core current, stops the injection about 1 us after it starts at tt, 3 us on a ramp at ss_cold
* XC1 is large because the rail couples about 8 fF onto armed. With 37 fF armed
* rose to 0.15 V at a 0.8 V rail, where XMP12 is near its threshold at ss and
* -40 C, and on a 100 us ramp the core could not run before a 0.87 V rail.
XC1 armed VSS cap_cmim w=10u l=10u $ 150 fF holds armed near 0.05 V on a ramp

* RELEASE START-UP
* The injection flows through XMN1, so IBC follows it, and at a 2 V rail it alone
* is about 1.5 times the final current. After a PD release the injection goes
* through XMP12R instead, and nbias stops it: sensed falls once XMNS sinks more
* than XR5 passes with one PMOS threshold across it, near 130 nA at tt, and XMPC
* then sets rearm. On a rail ramp the same cut comes before the core can hold
* its current, so XMP12 is not reset by PDH and keeps the ramp's start to itself.
XMP12R limit rearm inject VSTORE sg13_hv_pmos w=2u l=0.4u $ same as XMP12
XMN14 rearm PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum reset
XMNS sensed nbias VSS VSS sg13_hv_nmos w=8u l=4u $ twice XMN1, trips near half the final current at tt
XR5 sensed load VSS rhigh w=0.5u l=50u b=13 $ fourteen legs, 2.3 Mohm
XMPL load rearm VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u $ minimum switch, no sense current once set
XMPC rearm sensed VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u $ short, sets rearm within the injection's rise
XMPSR sensed pdhb VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u $ minimum reset, holds XMPC off while asleep

* READY DETECTORS
* The balance detector checks the core's loop, which holds only once the start-up
* overshoot has decayed. On a starved rail the loop balances at a lower current,
* so a level detector checks the current itself too: XMN24 copies what XMN1
* carries, which the outputs copy, and XMN25 with XR4 solves the core's equation
* against it, so level rises only once the output current is near its value on
* a rail that no longer starves the core. Its margin at the final current is
* set wide: with twelve legs and half these areas, 4 of 60 mismatch samples
* (readylevel, tt, ss_cold, ff_hot) left level just under its trip and READY
* low for good, which holds the whole macro off.
XMP15 balance pbias VSTORE VSTORE sg13_hv_pmos w=16u l=2u $ copy of XMP4
XMN16 balance nbias replica VSS sg13_hv_nmos w=16u l=4u $ replica of XMN2
XR2 replica VSS VSS rhigh w=0.5u l=13u b=5 $ six legs against five in XR1, trips near 83 % of the core current
XMN17 balance PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum reset
XC4 balance VSS cap_cmim w=3u l=3u $ 14 fF holds READY until the start-up overshoot has decayed
XMN24 copy nbias VSS VSS sg13_hv_nmos w=4u l=8u $ half the W/L of XMN1, 32 um2 so that the copy matches to about 1.2 mV
XMP25 copy copy VSTORE VSTORE sg13_hv_pmos w=16u l=4u $ half of XMP4 at the same density, 64 um2 for matching
XMP26 copy pdhb VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u $ holds the copies off while asleep
XMP27 level copy VSTORE VSTORE sg13_hv_pmos w=16u l=4u $ copy of XMP25
XMN25 level nbias replica2 VSS sg13_hv_nmos w=16u l=8u $ twice XMN24, 128 um2 for matching
XR4 replica2 VSS VSS rhigh w=0.5u l=13u b=13 $ fourteen legs against five in XR1, so level trips near 71 % of the final current
XMN28 level PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum reset
XC5 level VSS cap_cmim w=3u l=3u $ 14 fF, same as XC4

* READY LOGIC
XMP18 readyb balance VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u $ strong pull-up for a trip point near the rail
XMP19 readyb armed VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u $ strong pull-up for a trip point near the rail
XMP29 readyb level VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u $ strong pull-up for a trip point near the rail
XMN20 readyb balance stack VSS sg13_hv_nmos w=0.5u l=4u $ weak, see XMP18
XMN21 stack armed stack2 VSS sg13_hv_nmos w=0.5u l=4u $ weak, see XMP19
XMN30 stack2 level VSS VSS sg13_hv_nmos w=0.5u l=4u $ weak, see XMP29
* The stack's inner nodes are held at VSS while PDH is high. Left floating, the
* gates' fall at PD entry kicked them below VSS and put 3.71 V across XMN20.
XMN31 stack PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum reset, on before the gates fall
XMN32 stack2 PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum reset, on before the gates fall
XC2 VSTORE readyb cap_cmim w=4u l=4u $ 24 fF keeps readyb at the rail while the logic cannot switch
XMP22 READY readyb VSTORE VSTORE sg13_hv_pmos w=0.5u l=1u $ weaker than XMN23, so READY stays low on a low rail
XMN23 READY readyb VSS VSS sg13_hv_nmos w=1u l=1u $ see XMP22
XC3 READY VSS cap_cmim w=4u l=4u $ 24 fF keeps READY low while the logic cannot switch

.ends
