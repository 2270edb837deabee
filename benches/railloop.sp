* AALDER rail loop: carrier and load steps around the macro, awake
* Included by aalder.railloop after the models, the cells and the run's params
* (emf, vst, common, thold, ilow, ihigh, tup, tdown, tload, tback, tstop), and before
* the run's own control block.

* COIL, Q = 20 AT 13.56 MHZ
* The EMF's envelope steps up by 10 % at tup and back at tdown, each edge 20 ns long.
VENV ENV 0 pwl(0 1 {tup} 1 {tup + 20n} 1.1 {tdown} 1.1 {tdown + 20n} 1)
BEMF EA RFN_C v = {emf} * v(ENV) * sin(2 * pi * 13.56e6 * time)
RCOIL EA EB 4.3
LCOIL EB RFP_C 1u
CTUNE RFP_C RFN_C 128p
RBP RFP_C 0 100meg
RBN RFN_C 0 100meg
VIP RFP_C RF_P 0
VIN RFN_C RF_N 0

* STORAGE AND LOAD STEPS
CST VSTORE 0 1n
ILOAD VSTORE 0 pwl(0 {ilow} {tload} {ilow} {tload + 20n} {ihigh} {tback} {ihigh} {tback + 20n} {ilow})
CVL VLOAD 0 100p

* CONTROL PINS, AWAKE
VDDL VDDL 0 {vdd}
RPD PD 0 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k

XDUT RF_P RF_N VSTORE VLOAD 0 PD VDDL VREF PG aalder_top

* PRECHARGE
* The switch holds the store at vst until thold, while the tank rings up, so
* the rail starts near its settled level instead of dipping under the load.
VPRE PRE 0 {vst}
VPREC PREC 0 pwl(0 1 {thold} 1 {thold + 1n} 0)
SPRE PRE VSTORE PREC 0 SWPRE
.model SWPRE sw vt=0.5 vh=0.1 ron=1 roff=1e12

* STATE AT THE START
* Both RF nodes start at their mean under the carrier, so the floating gates
* start at their settled level instead of recovering through R_Q for 10 us.
.ic v(rf_p)={common} v(rf_n)={common}

* INTEGRATION
* Trapezoidal with 2 ns steps, as in chip.sp, for about a quarter of the CPU
* time of gear with 0.5 ns steps. Only the envelope of the carrier matters here.
.option method=trap
.tran 2n {tstop} 0 2n
