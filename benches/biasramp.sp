AALDER bias start-up on a 2 ms rail ramp
.include ../cells/aalder_compgen.spice
.include ../cells/aalder_bias.spice
.include ../cells/aalder_ls.spice

* The bias with its next stages as in readylevel, and PDH from the level
* shifter. The rest of the macro only loads the rail, which the source holds.

* RAIL THROUGH 10 OHM, UP IN 2 MS
VRAIL RS 0 pwl(0 0 2m {vrail})
RRAIL RS VSTORE 10
CST VSTORE 0 1n

* PD LOW FROM VDDL
VDDL VDDL 0 {vdd}
RPD PD 0 1k

XLS PD VDDL VSTORE 0 PDH aalder_ls
XMLOAD IBCL IBCL VSTORE VSTORE sg13_hv_pmos w=8u l=4u $ as XMBIAS of aalder_comp
VIBC IBCL IBC 0
XGEN VSTORE 0 READY IBG VBN VCN VBP VCP 0 PDH aalder_compgen
XBIAS VSTORE 0 PDH READY IBC IBG aalder_bias
CW_VBN VBN 0 30f
CW_VCN VCN 0 60f
CW_VBP VBP 0 30f
CW_VCP VCP 0 60f
CW_PDH PDH 0 20f
CW_READY READY 0 20f
CW_IBC IBC 0 10f
CW_IBG IBG 0 10f

* CORE WITH ITS START FORCED
* As in biasstart, a DC sweep of a second bias gives the rail at which the core
* first carries half of its final current.
VCORE CS 0 {vrail}
XCORE CS 0 0 READYC IBCC IBGC aalder_bias
XMCL IBCC IBCC CS CS sg13_hv_pmos w=8u l=4u $ as XMBIAS of aalder_comp
XMGL IBGC IBGC CS CS sg13_hv_pmos w=4u l=4u $ as XMPD of aalder_compgen
.nodeset v(xcore.nbias)=0.6 v(xcore.pbias)={vrail-0.7} v(xcore.armed)={vrail} v(xcore.rearm)={vrail}

.control

* RAIL AT WHICH THE CORE CAN FIRST RUN
save v(CS) @n.xcore.xmn5.nsg13_hv_nmos[ids]
let rail_top = @vcore[dc]
dc VCORE $&rail_top 0.3 -0.005
let icore = @n.xcore.xmn5.nsg13_hv_nmos[ids]
let icore_half = icore - 0.5*icore[0]
meas dc rail_run_v find v(CS) when icore_half=0 fall=1
set rail_run = "$&rail_run_v"

* RAMP
* Nothing moves for the first few hundred microseconds, so the step may grow
* to 2 us; the start-up's own edges bring it down.
save v(VSTORE) v(READY) v(xbias.armed) i(VIBC)
tran 0.1u 2m 0 2u

* A READY that never rises leaves the measure empty, and the run then fails.
let ready_mid = v(READY) - 0.5*v(VSTORE)
meas tran rail_live when v(VSTORE)=0.4 rise=1
meas tran rail_run when v(VSTORE)=$rail_run rise=1
meas tran ready_ramp when ready_mid=0 rise=1 from=rail_live
meas tran ready_rail_v find v(VSTORE) at=ready_ramp
meas tran armed_run_v find v(xbias.armed) at=rail_run
let start_us = 1e6*(ready_ramp - rail_run)
let ibc = i(VIBC)
let ibc_final_na = 1e9*ibc[length(ibc)-1]
print start_us ibc_final_na
.endc
.end
