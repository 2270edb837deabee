* AALDER rail sweep: the macro without its bridges on a stepped rail
* Included by aalder.modelbench after the models, the cells and the run's params
* (vs, vr, rate, tramp, vf, tau, pdv, tstop), and before the run's own control block.
* The rail steps from 0 V to vs in 100 ns, holds, and from tramp on moves
* towards vr at rate (V/s). On top of that it rises as vf (1 - exp(-t / tau)),
* the shape of a store charged from the carrier.

* RAIL THROUGH 10 OHM
VRAIL RS RX pwl(0 0 100n {vs} {tramp} {vs} {tramp + abs(vr - vs)/rate} {vr})
BRAIL RX 0 v = {vf} * (1 - exp(-time / {tau}))
RRAIL RS VSTORE 10

* CONTROL PINS, VDDL PRESENT
VDDL VDDL 0 {vdd}
VPD PDS 0 {pdv}
RPD PDS PD 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k
CVL VLOAD 0 100p

* MACRO WITHOUT ITS BRIDGES
XGEN VSTORE 0 READY IBG VBN VCN VBP VCP 0 PDH aalder_compgen
XBIAS VSTORE 0 PDH READY IBC IBG aalder_bias
XDIV VSTORE 0 PDH PG VDIV aalder_divider
XCOMP VDIV VREF PG VSTORE 0 PDH IBC aalder_comp
XLS PD VDDL VSTORE 0 PDH aalder_ls
XSW VSTORE VLOAD 0 PG READY PDH aalder_loadsw
CW_VBN VBN 0 30f
CW_VCN VCN 0 60f
CW_VBP VBP 0 30f
CW_VCP VCP 0 60f
CW_PDH PDH 0 20f
CW_READY READY 0 20f
CW_PG PG 0 15f
CW_IBC IBC 0 10f
CW_IBG IBG 0 10f
CW_VDIV VDIV 0 5f

* STEP CONTROL AS IN PGTH
.option trtol=1 chgtol=1e-16
.tran 10n {tstop} 0 50n uic
