AALDER wake-up with the rail just above the rising threshold
.include ../cells/aalder_top.spice

* RAIL THROUGH 10 OHM
* 1.52 V is 14 to 20 mV above the rising threshold over mismatch at ss_cold, so
* the bias starts on a low rail and the comparator decides on a small overdrive.
.param vlow=1.52
VRAIL RS 0 {vlow}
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
RVL VLOAD 0 {vlow/100u}

XDUT RF_P RF_N VSTORE VLOAD 0 PD VDDL VREF PG aalder_top

* ASLEEP STATE
* PD holds every latch here: PDH high, READY and PG low, the switch open.
.nodeset v(VSTORE)={vlow} v(xdut.PDH)={vlow} v(xdut.xls.NA)=0 v(xdut.xls.NB)={vlow}
+ v(xdut.READY)=0 v(PG)=0 v(xdut.xcomp.SECOND)={vlow} v(xdut.xcomp.DEAD)={vlow}
+ v(xdut.xcomp.TAIL)=0 v(xdut.xcomp.MIRROR)=0.1 v(xdut.xcomp.FIRST)=0
+ v(xdut.xsw.EN)=0 v(xdut.xsw.GATE)={vlow} v(xdut.xsw.SENSE)=0 v(xdut.xsw.FAST)={vlow} v(VLOAD)=0
+ v(xdut.xbias.nbias)=0 v(xdut.xbias.pbias)={vlow} v(xdut.IBC)={vlow}
+ v(xdut.VBN)=0 v(xdut.VCN)=0 v(xdut.VBP)={vlow} v(xdut.VCP)={vlow}
+ v(xdut.xgen.PDHB)=0
* Only leakage defines the sleep pump's two nodes, so they are held at the
* rail, where a long rest leaves them.
.ic v(xdut.xgen.XPU)={vlow} v(xdut.xgen.NPU)={vlow}

* OPERATING POINT
* Newton needs more than the default 100 iterations on this circuit, and the
* comparator's nodes need the nodeset above. The bench must start from the DC
* solution, not from ngspice's transient fallback, so that each node starts where
* a long sleep leaves it. PD holds every latch, and the comparator's tail is held
* at VSS, so that solution is unique.
.option itl1=1000
.tran 5n 24u

* STOP PROBE
* The run ends once VLOAD passes 92 % of the rail, just after the 90 % point
* that marks the switch on. A switch that never closes runs to 24 us, 22 us
* after the release.
BSTOP STOPREF 0 v = 0.92*v(VSTORE)

.control
save v(VSTORE) v(VLOAD) v(PG) v(PD) v(VDDL) v(STOPREF) v(xdut.PDH) v(xdut.READY)
stop when v(VLOAD) > v(STOPREF)
run
let pdh_mid = v(xdut.PDH) - 0.5*v(VSTORE)
let ready_mid = v(xdut.READY) - 0.5*v(VSTORE)
let pg_mid = v(PG) - 0.5*v(VSTORE)
let on_mid = v(VLOAD) - 0.9*v(VSTORE)
let pdd = v(PD) - 0.5*v(VDDL)
meas tran tpd when pdd=0 fall=1
meas tran tpdh when pdh_mid=0 fall=1 from=2u
meas tran tready when ready_mid=0 rise=1 from=2u
meas tran tpg when pg_mid=0 rise=1 from=2u
meas tran ton when on_mid=0 rise=1 from=2u
let wake_us = (ton - tpd)*1e6
let ls_us = (tpdh - tpd)*1e6
let ready_us = (tready - tpdh)*1e6
let pg_us = (tpg - tready)*1e6
let switch_us = (ton - tpg)*1e6
print wake_us ls_us ready_us pg_us switch_us
.endc
.end
