AALDER wake-up with the rail between the two power-good thresholds
.include ../cells/aalder_top.spice

* RAIL THROUGH 10 OHM
* 1.45 V lies 50 mV under the rising threshold and 200 mV over the falling one.
* Sleep has forced PG low, so PG must stay low after the release: a false rise
* here would be held by the hysteresis and close the switch on a rail that has
* not reached power-good.
.param vmid=1.45
VRAIL RS 0 {vmid}
RRAIL RS VSTORE 10
CST VSTORE 0 1n

* COIL WITH NO EMF
LCOIL RF_P RCX 1u
RCOIL RCX RF_N 4.3
CTUNE RF_P RF_N 128p
RBP RF_P 0 100meg
RBN RF_N 0 100meg

* PD RELEASED AT 2 US
VDDL VDDL 0 {vdd}
VPD PDS 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
RPD PDS PD 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k

* LOAD, 100 PF AND 100 UA
CVL VLOAD 0 100p
RVL VLOAD 0 {vmid/100u}

XDUT RF_P RF_N VSTORE VLOAD 0 PD VDDL VREF PG aalder_top

* ASLEEP STATE
* PD holds every latch here: PDH high, READY and PG low, the switch open.
.nodeset v(VSTORE)={vmid} v(xdut.PDH)={vmid} v(xdut.xls.NA)=0 v(xdut.xls.NB)={vmid}
+ v(xdut.READY)=0 v(PG)=0 v(xdut.xcomp.SECOND)={vmid} v(xdut.xcomp.DEAD)={vmid}
+ v(xdut.xcomp.TAIL)=0 v(xdut.xcomp.MIRROR)=0.1 v(xdut.xcomp.FIRST)=0
+ v(xdut.xsw.EN)=0 v(xdut.xsw.GATE)={vmid} v(xdut.xsw.SENSE)=0 v(xdut.xsw.FAST)={vmid} v(VLOAD)=0
+ v(xdut.xbias.nbias)=0 v(xdut.xbias.pbias)={vmid} v(xdut.IBC)={vmid}
+ v(xdut.VBN)=0 v(xdut.VCN)=0 v(xdut.VBP)={vmid} v(xdut.VCP)={vmid}
+ v(xdut.xgen.PDHB)=0
* Only leakage defines the sleep pump's two nodes, so they are held at the
* rail, where a long rest leaves them.
.ic v(xdut.xgen.XPU)={vmid} v(xdut.xgen.NPU)={vmid}

* OPERATING POINT
* As in wakelow: more Newton iterations, and the DC solution of a long sleep.
.option itl1=1000

* 20 us after the release: at ss_cold READY comes about 5 us after it and the
* comparator is free about 1.5 us later.
.tran 5n 22u

.control
save v(VSTORE) v(VLOAD) v(PG) v(xdut.READY)
run
meas tran pg_max_v max v(PG) from=2u
meas tran vload_max_v max v(VLOAD) from=2u
meas tran ready_v find v(xdut.READY) at=22u
.endc
.end
