* AALDER stress bench: carrier onset, hold and PD entry
* Included by aalder.carrier after the models, the cells and the run's params
* (emf, tonset, vst, thold, vddl, pd0, pd1, tpd, tstop), and before the run's own control block.

* COIL, Q = 20 AT 13.56 MHZ
* The EMF rises linearly over tonset, as a carrier does when the tag enters the field.
BEMF EA RFN_C v = {emf}*min(time/{tonset}, 1)*sin(2*pi*13.56e6*time)
RCOIL EA EB 4.3
LCOIL EB RFP_C 1u
CTUNE RFP_C RFN_C 128p
RBP RFP_C 0 100meg
RBN RFN_C 0 100meg
VIP RFP_C RF_P 0
VIN RFN_C RF_N 0

* STORAGE, QUIESCENT LOAD ONLY
CST ST 0 1n
VOUT VSTORE ST 0
CVL VLOAD 0 100p

* CONTROL PINS
VDDL VDDL 0 {vddl}
VPD PDS 0 pwl(0 {pd0} {tpd} {pd0} {tpd+5n} {pd1})
RPD PDS PD 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k

XDUT RF_P RF_N VSTORE VLOAD 0 PD VDDL VREF PG aalder_top

* PRECHARGE
* As in the carrier bench, a switch holds the store at vst through the
* operating point and opens at thold.
VPRE PRE 0 {vst}
VPREC PREC 0 pwl(0 1 {thold} 1 {thold + 1n} 0)
SPRE PRE ST PREC 0 SWPRE
.model SWPRE sw vt=0.5 vh=0.1 ron=1 roff=1e12
.tran 0.5n {tstop} 0 0.5n
