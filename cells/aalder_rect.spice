.subckt aalder_rect RF_P RF_N VSTORE VSS VBN VCN VBP VCP

* LOW SIDE, RF_P LEG
XMN1 RF_P FGN1 VSS VSS sg13_hv_nmos w=400u l=0.45u ng=20    $ about 2 mA at 0.3 V over VB, 0.5 pF of gate
XCIN1 FGN1 RF_N cap_cmim w=20u l=40u                         $ 1.2 pF, w_in = 0.28 of C_T = 4.25 pF
XCCN1 FGN1 VCN cap_cmim w=20u l=85u                          $ 2.55 pF, w_c = 0.6
XRQN1 FGN1 VBN VSS rhigh w=0.5u l=800u                       $ 2.4 Mohm, R_Q C_T = 10 us

* LOW SIDE, RF_N LEG
XMN2 RF_N FGN2 VSS VSS sg13_hv_nmos w=400u l=0.45u ng=20        $ same geometry as XMN1
XCIN2 FGN2 RF_P cap_cmim w=20u l=40u                            $ same as XCIN1
XCCN2 FGN2 VCN cap_cmim w=20u l=85u                             $ same as XCCN1
XRQN2 FGN2 VBN VSS rhigh w=0.5u l=800u                          $ same as XRQN1

* HIGH SIDE, RF_P LEG
* The PMOS input weight is 0.25, under the NMOS side's 0.28, because the gate
* rises above VSTORE while its drain is near 0 V: at 3.0 V peak, ff, 105 C a
* weight of 0.28 put 3.63 V from drain to gate.
XMP1 RF_P FGP1 VSTORE VSTORE sg13_hv_pmos w=1000u l=0.4u ng=50  $ a third of the NMOS current per um, 1.2 pF of gate
XCIP1 FGP1 RF_N cap_cmim w=20u l=80u                             $ 2.4 pF, w_in = 0.25 of C_T = 9.6 pF
XCCP1 FGP1 VCP cap_cmim w=20u l=200u                             $ 6 pF, w_c = 0.62
XRQP1 FGP1 VBP VSS rhigh w=0.5u l=340u                           $ 1 Mohm, R_Q C_T = 10 us

* HIGH SIDE, RF_N LEG
XMP2 RF_N FGP2 VSTORE VSTORE sg13_hv_pmos w=1000u l=0.4u ng=50  $ same geometry as XMP1
XCIP2 FGP2 RF_P cap_cmim w=20u l=80u                            $ same as XCIP1
XCCP2 FGP2 VCP cap_cmim w=20u l=200u                            $ same as XCCP1
XRQP2 FGP2 VBP VSS rhigh w=0.5u l=340u                          $ same as XRQP1
.ends
