.subckt aalder_rect RF_P RF_N VSTORE VSS VBN VCN VBP VCP

* Every control capacitor is a 10 um by 20 um cap_cmim unit (about 0.3 pF),
* one instance a unit as drawn, so that each unit draws its own mismatch.

* LOW SIDE, RF_P LEG
XMN1 RF_P FGN1 VSS VSS sg13_hv_nmos w=400u l=0.45u ng=20  $ about 2 mA at 0.3 V over VB, 0.5 pF of gate
XCIN1_1 FGN1 RF_N cap_cmim w=10u l=20u              $ 4 units, 1.2 pF, w_in = 0.27 of C_T = 4.4 pF
XCIN1_2 FGN1 RF_N cap_cmim w=10u l=20u
XCIN1_3 FGN1 RF_N cap_cmim w=10u l=20u
XCIN1_4 FGN1 RF_N cap_cmim w=10u l=20u
XCCN1_1 FGN1 VCN cap_cmim w=10u l=20u               $ 9 units, 2.7 pF, w_c = 0.61
XCCN1_2 FGN1 VCN cap_cmim w=10u l=20u
XCCN1_3 FGN1 VCN cap_cmim w=10u l=20u
XCCN1_4 FGN1 VCN cap_cmim w=10u l=20u
XCCN1_5 FGN1 VCN cap_cmim w=10u l=20u
XCCN1_6 FGN1 VCN cap_cmim w=10u l=20u
XCCN1_7 FGN1 VCN cap_cmim w=10u l=20u
XCCN1_8 FGN1 VCN cap_cmim w=10u l=20u
XCCN1_9 FGN1 VCN cap_cmim w=10u l=20u
XRQN1 FGN1 VBN VSS rhigh w=0.5u l=66.045u b=11      $ 2.4 Mohm, R_Q C_T = 10 us, 800 um in 12 drawn stripes

* LOW SIDE, RF_N LEG
XMN2 RF_N FGN2 VSS VSS sg13_hv_nmos w=400u l=0.45u ng=20  $ same geometry as XMN1
XCIN2_1 FGN2 RF_P cap_cmim w=10u l=20u              $ as CIN1
XCIN2_2 FGN2 RF_P cap_cmim w=10u l=20u
XCIN2_3 FGN2 RF_P cap_cmim w=10u l=20u
XCIN2_4 FGN2 RF_P cap_cmim w=10u l=20u
XCCN2_1 FGN2 VCN cap_cmim w=10u l=20u               $ as CCN1
XCCN2_2 FGN2 VCN cap_cmim w=10u l=20u
XCCN2_3 FGN2 VCN cap_cmim w=10u l=20u
XCCN2_4 FGN2 VCN cap_cmim w=10u l=20u
XCCN2_5 FGN2 VCN cap_cmim w=10u l=20u
XCCN2_6 FGN2 VCN cap_cmim w=10u l=20u
XCCN2_7 FGN2 VCN cap_cmim w=10u l=20u
XCCN2_8 FGN2 VCN cap_cmim w=10u l=20u
XCCN2_9 FGN2 VCN cap_cmim w=10u l=20u
XRQN2 FGN2 VBN VSS rhigh w=0.5u l=66.045u b=11      $ as XRQN1

* HIGH SIDE, RF_P LEG
* The PMOS input weight is 0.25, under the NMOS side's, because the gate
* rises above VSTORE while its drain is near 0 V: at 3.0 V peak, ff, 105 C a
* weight of 0.28 put 3.63 V from drain to gate.
XMP1 RF_P FGP1 VSTORE VSTORE sg13_hv_pmos w=1000u l=0.4u ng=50  $ a third of the NMOS current per um, 1.2 pF of gate
XCIP1_1 FGP1 RF_N cap_cmim w=10u l=20u              $ 8 units, 2.4 pF, w_in = 0.25 of C_T = 9.6 pF
XCIP1_2 FGP1 RF_N cap_cmim w=10u l=20u
XCIP1_3 FGP1 RF_N cap_cmim w=10u l=20u
XCIP1_4 FGP1 RF_N cap_cmim w=10u l=20u
XCIP1_5 FGP1 RF_N cap_cmim w=10u l=20u
XCIP1_6 FGP1 RF_N cap_cmim w=10u l=20u
XCIP1_7 FGP1 RF_N cap_cmim w=10u l=20u
XCIP1_8 FGP1 RF_N cap_cmim w=10u l=20u
XCCP1_1 FGP1 VCP cap_cmim w=10u l=20u               $ 20 units, 6 pF, w_c = 0.62
XCCP1_2 FGP1 VCP cap_cmim w=10u l=20u
XCCP1_3 FGP1 VCP cap_cmim w=10u l=20u
XCCP1_4 FGP1 VCP cap_cmim w=10u l=20u
XCCP1_5 FGP1 VCP cap_cmim w=10u l=20u
XCCP1_6 FGP1 VCP cap_cmim w=10u l=20u
XCCP1_7 FGP1 VCP cap_cmim w=10u l=20u
XCCP1_8 FGP1 VCP cap_cmim w=10u l=20u
XCCP1_9 FGP1 VCP cap_cmim w=10u l=20u
XCCP1_10 FGP1 VCP cap_cmim w=10u l=20u
XCCP1_11 FGP1 VCP cap_cmim w=10u l=20u
XCCP1_12 FGP1 VCP cap_cmim w=10u l=20u
XCCP1_13 FGP1 VCP cap_cmim w=10u l=20u
XCCP1_14 FGP1 VCP cap_cmim w=10u l=20u
XCCP1_15 FGP1 VCP cap_cmim w=10u l=20u
XCCP1_16 FGP1 VCP cap_cmim w=10u l=20u
XCCP1_17 FGP1 VCP cap_cmim w=10u l=20u
XCCP1_18 FGP1 VCP cap_cmim w=10u l=20u
XCCP1_19 FGP1 VCP cap_cmim w=10u l=20u
XCCP1_20 FGP1 VCP cap_cmim w=10u l=20u
XRQP1 FGP1 VBP VSTORE rhigh w=0.5u l=56.1u b=5      $ 1 Mohm, R_Q C_T = 10 us, 340 um in 6 stripes in the PMOS well

* HIGH SIDE, RF_N LEG
XMP2 RF_N FGP2 VSTORE VSTORE sg13_hv_pmos w=1000u l=0.4u ng=50  $ same geometry as XMP1
XCIP2_1 FGP2 RF_P cap_cmim w=10u l=20u              $ as CIP1
XCIP2_2 FGP2 RF_P cap_cmim w=10u l=20u
XCIP2_3 FGP2 RF_P cap_cmim w=10u l=20u
XCIP2_4 FGP2 RF_P cap_cmim w=10u l=20u
XCIP2_5 FGP2 RF_P cap_cmim w=10u l=20u
XCIP2_6 FGP2 RF_P cap_cmim w=10u l=20u
XCIP2_7 FGP2 RF_P cap_cmim w=10u l=20u
XCIP2_8 FGP2 RF_P cap_cmim w=10u l=20u
XCCP2_1 FGP2 VCP cap_cmim w=10u l=20u               $ as CCP1
XCCP2_2 FGP2 VCP cap_cmim w=10u l=20u
XCCP2_3 FGP2 VCP cap_cmim w=10u l=20u
XCCP2_4 FGP2 VCP cap_cmim w=10u l=20u
XCCP2_5 FGP2 VCP cap_cmim w=10u l=20u
XCCP2_6 FGP2 VCP cap_cmim w=10u l=20u
XCCP2_7 FGP2 VCP cap_cmim w=10u l=20u
XCCP2_8 FGP2 VCP cap_cmim w=10u l=20u
XCCP2_9 FGP2 VCP cap_cmim w=10u l=20u
XCCP2_10 FGP2 VCP cap_cmim w=10u l=20u
XCCP2_11 FGP2 VCP cap_cmim w=10u l=20u
XCCP2_12 FGP2 VCP cap_cmim w=10u l=20u
XCCP2_13 FGP2 VCP cap_cmim w=10u l=20u
XCCP2_14 FGP2 VCP cap_cmim w=10u l=20u
XCCP2_15 FGP2 VCP cap_cmim w=10u l=20u
XCCP2_16 FGP2 VCP cap_cmim w=10u l=20u
XCCP2_17 FGP2 VCP cap_cmim w=10u l=20u
XCCP2_18 FGP2 VCP cap_cmim w=10u l=20u
XCCP2_19 FGP2 VCP cap_cmim w=10u l=20u
XCCP2_20 FGP2 VCP cap_cmim w=10u l=20u
XRQP2 FGP2 VBP VSTORE rhigh w=0.5u l=56.1u b=5      $ as XRQP1
.ends
