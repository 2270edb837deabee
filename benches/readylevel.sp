AALDER READY against the final bias current on a 2 V/ms rail ramp
.include ../cells/aalder_compgen.spice
.include ../cells/aalder_bias.spice

* The bias block with its next stages: the generator on READY and IBG, and the
* comparator's diode-connected 8/4 PMOS on IBC through a 0 V sense source.
* The rest of the macro only loads the rail, which the source holds here, so
* the bench is short enough for a mismatch run.

* RAIL THROUGH 10 OHM, UP AT 2 V/MS AND HELD 100 US
VRAIL RS 0 pwl(0 0 {vrail/2e3} {vrail})
RRAIL RS VSTORE 10
CST VSTORE 0 1n

* PDH HELD LOW AS BY THE LEVEL SHIFTER WHILE AWAKE
RPDH PDH 0 1k

XMLOAD IBCL IBCL VSTORE VSTORE sg13_hv_pmos w=8u l=4u $ as XMBIAS of aalder_comp
VIBC IBCL IBC 0
XGEN VSTORE 0 READY IBG VBN VCN VBP VCP 0 PDH aalder_compgen
XBIAS VSTORE 0 PDH READY IBC IBG aalder_bias
* Wire loads as in aalder_top, and the load switch's two gates on READY
CW_VBN VBN 0 30f
CW_VCN VCN 0 60f
CW_VBP VBP 0 30f
CW_VCP VCP 0 60f
CW_READY READY 0 20f
CW_IBC IBC 0 10f
CW_IBG IBG 0 10f
XMRDN RDN READY 0 0 sg13_hv_nmos w=1.5u l=0.45u $ as XMNB of aalder_loadsw
XMRDP RDN READY VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u $ as XMPB of aalder_loadsw

.tran 50n {vrail/2e3 + 100u} 0 1u

.control
save v(VSTORE) v(READY) i(VIBC)
run

* The search starts at a 0.4 V rail, where XC3 still holds READY low at every
* corner; at fast devices and 105 C READY already rises at a 0.57 V rail.
let ibc = i(VIBC)
let ready_mid = v(READY) - 0.5*v(VSTORE)
meas tran rail_live when v(VSTORE)=0.4 rise=1
meas tran tready when ready_mid=0 rise=1 from=rail_live
meas tran ready_rail_v find v(VSTORE) at=tready
meas tran ibc_ready find ibc at=tready
let ibc_final = ibc[length(ibc)-1]
let ready_level_pct = 100*ibc_ready/ibc_final
let ibc_final_na = 1e9*ibc_final
print ready_level_pct ready_rail_v ibc_final_na
.endc
.end
