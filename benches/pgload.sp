AALDER power-good with the sensor load waiting on VLOAD
.include ../cells/aalder_top.spice

* The store starts at 1.25 V, below the falling threshold, and the carrier
* rises slowly from just under the level that lifts the rail to power-good, so
* the rail crosses the threshold slowly and the load is switched on near it.
* VLOAD holds 15 kohm (100 uA at 1.5 V) and the largest capacitance for which
* the rail stays above the falling threshold. Power-good must rise once.
.param gain=15 start=1.74 rate=3e3 vpre=1.25 cvl=100p

* COIL, Q = 20 AT 13.56 MHZ
BEMF EA RFN_C v = (start + rate*time)/gain * sin(2*pi*13.56e6*time)
RCOIL EA EC 4.3
LCOIL EC RF_P 1u
CTUNE RF_P RFN_C 128p
VIN RFN_C RF_N 0
RBP RF_P 0 100meg
RBN RF_N 0 100meg

* STORAGE AND SENSOR LOAD
CST VSTORE 0 1n
CVL VLOAD 0 {cvl}
RVL VLOAD 0 15k

* PRECHARGE
* The switch holds the store at vpre through the operating point and opens at 1 ns.
VPRE PRE 0 {vpre}
VPREC PREC 0 pwl(0 1 1n 1 2n 0)
SPRE PRE VSTORE PREC 0 SWPRE
.model SWPRE sw vt=0.5 vh=0.1 ron=1 roff=1e12

* VDDL ABSENT
VDDL VDDL 0 0
RPD PD 0 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k

XDUT RF_P RF_N VSTORE VLOAD 0 PD VDDL VREF PG aalder_top

* STATE AT THE START
* With VDDL absent and the store at vpre, every latch has one state: PDH low,
* READY high, PG low and the switch open.
.nodeset v(VSTORE)={vpre} v(xdut.PDH)=0 v(xdut.xls.NA)={vpre} v(xdut.xls.NB)=0
+ v(xdut.READY)={vpre} v(PG)=0 v(xdut.xcomp.SECOND)={vpre} v(xdut.xcomp.DEAD)=0
+ v(xdut.xcomp.TAIL)={vpre-0.2} v(xdut.xcomp.MIRROR)=0.7 v(xdut.xcomp.FIRST)=0
+ v(xdut.xsw.EN)=0 v(xdut.xsw.GATE)={vpre} v(xdut.xsw.SENSE)=0 v(xdut.xsw.FAST)={vpre} v(VLOAD)=0
+ v(xdut.xgen.PDHB)={vpre}
* Only leakage defines the sleep pump's two nodes, so they are held at the
* rail, where a long rest leaves them.
.ic v(xdut.xgen.XPU)={vpre} v(xdut.xgen.NPU)={vpre}

* OPERATING POINT
* Newton needs more than the default 100 iterations on this circuit. At ss_cold
* it fails even from the nodeset above, and ngspice falls back on a transient
* op. optran makes that op 1 ms long instead of 10 us. After 10 us the PMOS taps
* are still about 0.4 V from their level at ss_cold, after 1 ms they are within
* 1 mV. Every latch has only the state above, and the comparator is biased, so
* none of its nodes floats.
.option itl1=1000
* INTEGRATION
* Trapezoidal instead of gear, for about a quarter less CPU time with the
* carrier running. Rerun from the decks of a clean-clone run (tt / ss_cold /
* ff_hot, schematic blocks, core extracted), the lowest rail read 1.351 /
* 1.387 / 1.332 V, against 1.357 / 1.395 / 1.333 V with gear.
.option method=trap
.tran 2n 35u 0 2n

.control
save v(RF_P) v(RF_N) v(VSTORE) v(PG) v(VLOAD)
optran 1 1 1 100n 1m 0
run
let vd = v(RF_P) - v(RF_N)
let pg_mid = v(PG) - 0.5*v(VSTORE)
meas tran tpg when pg_mid=0 rise=1
let from = tpg - 0.3u
meas tran vin_pg_v max vd from=$&from to=$&tpg
meas tran vrail_pg_v find v(VSTORE) at=$&tpg
meas tran vrail_min_v min v(VSTORE) from=$&tpg to=35u
meas tran vload_end_v find v(VLOAD) at=35u

* The last 5 us must lie above the minimum, or the dip was still going on.
meas tran vrail_tail_v min v(VSTORE) from=30u to=35u
let dip_over_mv = 1e3*(vrail_tail_v - vrail_min_v)

let high = pg_mid gt 0
let count = length(high)
let steps = high[1,count-1] - high[0,count-2]
let ups = steps gt 0
let pg_rises = mean(ups)*length(ups)
print pg_rises dip_over_mv
.endc
.end
