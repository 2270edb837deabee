* AALDER carrier bench: coil, tank and storage around the macro
* Included by aalder.carrier after the models, the cells and the run's params
* (emf, vst, iload, pdv, tpd, thold, tramp, tstop), and before the run's own control block.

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
VOUT VSTORE ST 0

* STORAGE AND LOAD
CST ST 0 1n
ILOAD ST 0 {iload}
CVL VLOAD 0 100p

* CONTROL PINS
VDDL VDDL 0 {vdd}
VPD PDS 0 pwl(0 {pdv} {tpd} {pdv} {tpd+5n} 0)
RPD PDS PD 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k

XDUT RF_P RF_N VSTORE VLOAD 0 PD VDDL VREF PG aalder_top

* PRECHARGE
* A switch holds the store at vst through the operating point and opens at
* thold. An .ic on the store let the operating point wander off at some
* corners and start the run from a negative rail. A run with no operating
* point ramps the source up over tramp instead.
VPRE PRE 0 pwl(0 {tramp > 0 ? 0 : vst} {tramp + 1n} {vst})
VPREC PREC 0 pwl(0 1 {thold} 1 {thold + 1n} 0)
SPRE PRE ST PREC 0 SWPRE
.model SWPRE sw vt=0.5 vh=0.1 ron=1 roff=1e12
.tran 0.5n {tstop} 0 0.5n
