AALDER wake-up from PD release to load switch on
.include ../cells/aalder_top.spice

* RAIL THROUGH 10 OHM
VRAIL RS 0 {vrail}
RRAIL RS VSTORE 10
CST VSTORE 0 1n

* COIL WITH NO EMF
LCOIL RF_P RCX 1u
RCOIL RCX RF_N 4.3
* The tuning capacitor stays across the pins as in the application. Without it
* biasstart on the extracted core ran for over 10 minutes at ff_hot after the
* PD pulse, against 15 s with it.
CTUNE RF_P RF_N 128p
RBP RF_P 0 100meg
RBN RF_N 0 100meg

* PD RELEASED AT 40 US
VDDL VDDL 0 {vdd}
VPD PDS 0 pwl(0 {vdd} 40u {vdd} 40.005u 0)
RPD PDS PD 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k

* LOAD, 100 PF AND 100 UA
CVL VLOAD 0 100p
RVL VLOAD 0 {vrail/100u}

XDUT RF_P RF_N VSTORE VLOAD 0 PD VDDL VREF PG aalder_top

* ASLEEP STATE
* PD holds every latch here: PDH high, READY and PG low, the switch open.
.nodeset v(VSTORE)={vrail} v(xdut.PDH)={vrail} v(xdut.xls.NA)=0 v(xdut.xls.NB)={vrail}
+ v(xdut.READY)=0 v(PG)=0 v(xdut.xcomp.SECOND)={vrail} v(xdut.xcomp.DEAD)={vrail}
+ v(xdut.xcomp.TAIL)=0 v(xdut.xcomp.MIRROR)=0.1 v(xdut.xcomp.FIRST)=0
+ v(xdut.xsw.EN)=0 v(xdut.xsw.GATE)={vrail} v(xdut.xsw.SENSE)=0 v(xdut.xsw.FAST)={vrail} v(VLOAD)=0
+ v(xdut.xbias.nbias)=0 v(xdut.xbias.pbias)={vrail} v(xdut.IBC)={vrail}
+ v(xdut.VBN)=0 v(xdut.VCN)=0 v(xdut.VBP)={vrail} v(xdut.VCP)={vrail}
+ v(xdut.xgen.PDHB)=0
* Only leakage defines the sleep pump's two nodes, so they are held at the
* rail, where a long rest leaves them.
.ic v(xdut.xgen.XPU)={vrail} v(xdut.xgen.NPU)={vrail}

* OPERATING POINT
* Newton needs more than the default 100 iterations on this circuit, and the
* comparator's nodes need the nodeset above. The bench must start from the DC
* solution, not from ngspice's transient fallback, so that each node starts where
* a long sleep leaves it. PD holds every latch, and the comparator's tail is held
* at VSS, so that solution is unique.
.option itl1=1000
.tran 5n 70u

.control
run
let pdh_mid = v(xdut.PDH) - 0.5*v(VSTORE)
let ready_mid = v(xdut.READY) - 0.5*v(VSTORE)
let pg_mid = v(PG) - 0.5*v(VSTORE)
let on_mid = v(VLOAD) - 0.9*v(VSTORE)
let pdd = v(PD) - 0.5*v(VDDL)
meas tran tpd when pdd=0 fall=1
meas tran tpdh when pdh_mid=0 fall=1 from=40u
meas tran tready when ready_mid=0 rise=1 from=40u
meas tran tpg when pg_mid=0 rise=1 from=40u
meas tran ton when on_mid=0 rise=1 from=40u
meas tran vload_asleep_v find v(VLOAD) at=39u
let wake_us = (ton - tpd)*1e6
let ls_us = (tpdh - tpd)*1e6
let ready_us = (tready - tpdh)*1e6
let pg_us = (tpg - tready)*1e6
let switch_us = (ton - tpg)*1e6
print wake_us ls_us ready_us pg_us switch_us
.endc
.end
