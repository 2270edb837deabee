.subckt aalder_compgen VSTORE VSS READY IBG VBN VCN VBP VCP RF PDH

* ENABLE
XMRI1 READYB READY VSS VSS sg13_hv_nmos w=0.5u l=0.45u       $ static gate, leakage only
XMRI2 READYB READY VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u   $ static gate, leakage only

* REFERENCE MIRROR
XMPD IBG IBG VSTORE VSTORE sg13_hv_pmos w=4u l=4u             $ 200 nA from the bias, long for matching
XMPN VCN IBG VSTORE VSTORE sg13_hv_pmos w=3u l=4u             $ 150 nA into the NMOS replica and its divider
XMPM NDP IBG VSTORE VSTORE sg13_hv_pmos w=3u l=4u             $ 150 nA for the sink of the PMOS side
XMND NDP NDP VSS VSS sg13_hv_nmos w=2u l=4u                   $ diode for the PMOS-side sink, long for matching
XMNP VCP NDP VSS VSS sg13_hv_nmos w=2u l=4u                   $ 150 nA out of the PMOS replica and its divider

* NMOS REPLICA
XMRN VCN VBN VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8          $ pass-device length, VB at about 1 nA/um
XR1N1 VCN RN1 VSS rhigh w=0.5u l=800u                         $ two units above the tap, three below: w_c = 0.6
XR1N2 RN1 VBN VSS rhigh w=0.5u l=800u                         $ unit
XR2N1 VBN RN2 VSS rhigh w=0.5u l=800u                         $ unit
XR2N2 RN2 RN3 VSS rhigh w=0.5u l=800u                         $ unit
XR2N3 RN3 VSS VSS rhigh w=0.5u l=800u                         $ unit, 62 nA through five at tt
XCDN VCN VSS cap_cmim w=70u l=70u                             $ 7 pF against the second harmonic from both C_c
Cw_vcn VCN VSS 20f                                            $ wire load

* PMOS REPLICA
XMRP VCP VBP VSTORE VSTORE sg13_hv_pmos w=100u l=0.4u ng=10   $ pass-device length, VB at about 1 nA/um
XR1P1 VCP RP1 VSS rhigh w=0.5u l=800u                         $ two units below the tap, three above: w_c = 0.6
XR1P2 RP1 VBP VSS rhigh w=0.5u l=800u                         $ unit
XR2P1 VBP RP2 VSS rhigh w=0.5u l=800u                         $ unit
XR2P2 RP2 RP3 VSS rhigh w=0.5u l=800u                         $ unit
XR2P3 RP3 VSTORE VSS rhigh w=0.5u l=800u                      $ unit
XCDP VCP VSTORE cap_cmim w=70u l=70u                          $ 7 pF against the second harmonic from both C_c
Cw_vcp VCP VSS 20f                                            $ wire load

* START-UP BOOST, NMOS SIDE
* At ss and -40 C the string takes about 60 % of the mirror's current, so each
* replica carries under 30 nA. The pull-ups are long to stay well under that.
* At l=4u the stops sat only 10 and 16 mV under VB there (loopgen, schematic
* generator), and 0.1 mV in one of 20 mismatch samples, where the NMOS boost
* sat at its trip at rest and the loop kept 17 degrees of phase margin.
XMSN SNN VBN VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8          $ replica copy, stops the boost 30 to 125 mV under VB
XMSNL SNN IBG VSTORE VSTORE sg13_hv_pmos w=0.5u l=8u          $ 15 nA pull-up, under a third of XMRN's current at ss -40 C
XMSNR SNN READYB VSS VSS sg13_hv_nmos w=0.5u l=0.45u          $ holds the boost off while disabled
XMBNI BNG SNN VSS VSS sg13_hv_nmos w=0.5u l=0.45u             $ minimum inverter
XMBNJ BNG SNN VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u        $ minimum inverter
XMBN1 BN1 IBG VSTORE VSTORE sg13_hv_pmos w=80u l=4u ng=4      $ 4 uA boost mirror
XMBN2 VCN BNG BN1 VSTORE sg13_hv_pmos w=2u l=0.4u             $ switch, small drop at 4 uA

* START-UP BOOST, PMOS SIDE
XMSP SNP VBP VSTORE VSTORE sg13_hv_pmos w=100u l=0.4u ng=10   $ replica copy, stops the boost 40 to 110 mV under VB
XMSPL SNP NDP VSS VSS sg13_hv_nmos w=0.5u l=8u                $ 18 nA pull-down, under a third of XMRP's current at ss -40 C
XMSPR SNP READY VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u      $ holds the boost off while disabled
XMBPI BPG SNP VSS VSS sg13_hv_nmos w=0.5u l=0.45u             $ minimum inverter
XMBPJ BPG SNP VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u        $ minimum inverter
XMBP1 BP1 NDP VSS VSS sg13_hv_nmos w=40u l=4u ng=4            $ 3 uA boost mirror
XMBP2 VCP BPG BP1 VSS sg13_hv_nmos w=2u l=0.45u               $ switch, small drop at 3 uA

* PULLS WHILE DISABLED
XMPL1 VBN READYB VSS VSS sg13_hv_nmos w=1u l=0.45u            $ pulls against nothing but leakage
XMPL2 VCN READYB VSS VSS sg13_hv_nmos w=1u l=0.45u            $ pulls against the 150 nA mirror
* The PMOS taps are held at VSTORE while the bias starts, and left to the
* sleep pump below while PDH is high.
XMPL3 VBP READY NPL3 VSTORE sg13_hv_pmos w=1u l=0.4u         $ pulls against nothing but leakage
XMPL3S NPL3 PDH VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u       $ as the pull, opens it asleep
XMPL4 VCP READY NPL4 VSTORE sg13_hv_pmos w=1u l=0.4u         $ pulls against the 150 nA sink
XMPL4S NPL4 PDH VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u       $ as the pull, opens it asleep

* SLEEP PUMP, PMOS SIDE
* Asleep at full field, taps at VSTORE put the PMOS floating gates 0.25 of the
* swing above the rail, 3.8 V from drain to gate. While PDH is high the carrier
* pumps charge out of VCP into the rail, and the replica XMRP, which returns
* it, holds VBP near its awake level. The pump starts once the swing passes
* the two diodes and the tap's offset from the rail. Awake the switch is open
* and the taps are the replicas' alone. No carrier, no current.
XMPI1 PDHB PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u          $ static gate, leakage only
XMPI2 PDHB PDH VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u      $ static gate, leakage only
XCPU RF XPU cap_cmim w=5u l=5u                                $ 38 fF, 0.5 uA per volt of swing, against a few fF on XPU
XMPU1 VSTORE VSTORE XPU VSTORE sg13_hv_pmos w=1u l=0.4u      $ diode into the rail, small for under 1 uA and little capacitance
XMPU2 XPU XPU NPU VSTORE sg13_hv_pmos w=1u l=0.4u            $ diode out of VCP, sized as XMPU1
XMPUS NPU PDHB VCP VSTORE sg13_hv_pmos w=1u l=0.4u           $ switch, small drop at under 1 uA with its gate at VSS
.ends
