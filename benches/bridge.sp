* AALDER bridge sweep: coil, tank and the two bridges on a held rail
* Included by aalder.modelbench after the models, the cells and the run's params
* (emf, vst, gate, dstep, tstep, tstop), and before the run's own control block.

* COIL, Q = 20 AT 13.56 MHZ
VEMF EA RFN_C sin(0 {emf} 13.56e6)
RCOIL EA EB 4.3
LCOIL EB RFP_C 1u
CTUNE RFP_C RFN_C 128p
RBP RFP_C 0 100meg
RBN RFN_C 0 100meg

* PIN CURRENTS
VIP RFP_C RF_P 0
VIN RFN_C RF_N 0

* HELD RAIL
VHOLD ST 0 {vst}
VOUT VSTORE ST 0

* BRIDGES AND THEIR TAPS
* The taps come from sources through 10 kohm, each side's gate offset g from
* its rail: VBN = g, VCN = g / 0.6, and the same below VSTORE on the PMOS side.
* At g = 0 every pass device is off as before READY, which leaves the passive
* path; at the generator's levels the bridge runs as after READY. A step of
* dstep on VBN at tstep shows how fast the floating gates follow their taps.
VBNS BNS 0 pwl(0 {gate} {tstep} {gate} {tstep + 10n} {gate + dstep})
VCNS CNS 0 {gate/0.6}
VBPS BPS 0 {vst - gate}
VCPS CPS 0 {vst - gate/0.6}
RBN_T BNS VBN 10k
RCN_T CNS VCN 10k
RBP_T BPS VBP 10k
RCP_T CPS VCP 10k
XRECT RF_P RF_N VSTORE 0 VBN VCN VBP VCP aalder_rect
XCOLD RF_P RF_N VSTORE 0 aalder_coldstart

* WIRE LOADS AS IN AALDER_TOP
CW_VBN VBN 0 30f
CW_VCN VCN 0 60f
CW_VBP VBP 0 30f
CW_VCP VCP 0 60f
CW_RFP RF_P 0 150f
CW_RFN RF_N 0 150f

* The RF nodes sit at half the rail through the operating point. The carrier
* moves their mean to 0.4 to 0.8 of the rail, and the gates' offset over the
* last cycles stays within 3 mV of the set one.
.ic v(RF_P)={vst/2} v(RF_N)={vst/2}
.tran 0.5n {tstop} 0 0.5n
