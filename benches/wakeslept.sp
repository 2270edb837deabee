AALDER wake-up from a rail that has sagged while asleep
.include ../cells/aalder_top.spice

* The carrier runs at about 2.0 V peak while PD is high, so only the passive
* path feeds the 1 nF store. The gain of 14.5 from EMF to pins was read from
* this bench asleep at tt. The rail starts at 1.6 V, under the level that the
* passive path holds (about 1.8 V at tt), and is within 2% of it when PD is
* released at 15 us, with 100 uA and 100 pF waiting on VLOAD. The run ends
* 21 us after the release, one microsecond past the wake-up limit.
.param gain=14.5 amplitude=2.0

* COIL, Q = 20 AT 13.56 MHZ
VEMF EA RF_N sin(0 {amplitude/gain} 13.56e6)
RCOIL EA EC 4.3
LCOIL EC RF_P 1u
CTUNE RF_P RF_N 128p
RBP RF_P 0 100meg
RBN RF_N 0 100meg

* STORAGE AND LOAD
CST VSTORE 0 1n
CVL VLOAD 0 100p
RVL VLOAD 0 15k

* PD RELEASED AT 15 US
VDDL VDDL 0 {vdd}
VPD PDS 0 pwl(0 {vdd} 15u {vdd} 15.005u 0)
RPD PDS PD 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k

XDUT RF_P RF_N VSTORE VLOAD 0 PD VDDL VREF PG aalder_top
* PRECHARGE, OPEN AFTER 1 NS
VPRE PRE 0 1.6
VPREC PREC 0 pwl(0 1 1n 1 2n 0)
SPRE PRE VSTORE PREC 0 SWPRE
.model SWPRE sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ASLEEP STATE
* PD holds every latch here: PDH high, READY and PG low, the switch open.
.nodeset v(VSTORE)=1.6 v(xdut.PDH)=1.6 v(xdut.xls.NA)=0 v(xdut.xls.NB)=1.6
+ v(xdut.READY)=0 v(PG)=0 v(xdut.xcomp.SECOND)=1.6 v(xdut.xcomp.DEAD)=1.6
+ v(xdut.xcomp.TAIL)=0 v(xdut.xcomp.MIRROR)=0.1 v(xdut.xcomp.FIRST)=0
+ v(xdut.xsw.EN)=0 v(xdut.xsw.GATE)=1.6 v(xdut.xsw.SENSE)=0 v(xdut.xsw.FAST)=1.6 v(VLOAD)=0
+ v(xdut.xbias.nbias)=0 v(xdut.xbias.pbias)=1.6 v(xdut.IBC)=1.6
+ v(xdut.VBN)=0 v(xdut.VCN)=0 v(xdut.VBP)=1.6 v(xdut.VCP)=1.6
+ v(xdut.xgen.PDHB)=0
* Only leakage defines the sleep pump's two nodes, so they are held at the
* rail, where a long rest leaves them.
.ic v(xdut.xgen.XPU)=1.6 v(xdut.xgen.NPU)=1.6

* OPERATING POINT
* Newton needs more than the default 100 iterations on this circuit, and the
* comparator's nodes need the nodeset above. The bench must start from the DC
* solution, not from ngspice's transient fallback, so that each node starts where
* a long sleep leaves it. PD holds every latch, and the comparator's tail is held
* at VSS, so that solution is unique.
.option itl1=1000
* INTEGRATION
* Trapezoidal instead of gear, for about a quarter less CPU time with the
* carrier running. Rerun from the decks of a clean-clone run (tt / ss_cold /
* ff_hot, schematic blocks, core extracted), wake-up read 6.51 / 12.30 / 3.26
* us and the rail at the release 1.718 / 1.622 / 1.795 V, against 6.45 / 12.21
* / 3.25 us and 1.740 / 1.635 / 1.808 V with gear.
.option method=trap
.tran 2n 36u 0 2n

* STOP PROBE
* The run ends once VLOAD passes 92 % of the rail, just after the 90 % point
* that marks the switch on; a switch that never closes runs to 36 us.
BSTOP STOPREF 0 v = 0.92*v(VSTORE)

.control
save v(RF_P) v(RF_N) v(VSTORE) v(VLOAD) v(PG) v(PD) v(VDDL) v(STOPREF)
stop when v(VLOAD) > v(STOPREF)
run
let vd = v(RF_P) - v(RF_N)
let on_mid = v(VLOAD) - 0.9*v(VSTORE)
let pdd = v(PD) - 0.5*v(VDDL)
meas tran tpd when pdd=0 fall=1
meas tran ton when on_mid=0 rise=1 from=15u
meas tran vrail_asleep_v find v(VSTORE) at=14.9u
meas tran vin_asleep_v max vd from=13u to=15u
meas tran vrail_10_v find v(VSTORE) at=10u
let wake_us = (ton - tpd)*1e6
print wake_us
.endc
.end
