AALDER active quiescent current, carrier off
.include blocks.inc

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

* ACTIVE, LOAD SWITCH ON WITH NO LOAD
VDDL VDDL 0 {vdd}
RPD PD 0 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k
CVL VLOAD 0 100p

* OPERATING POINT
* The nodeset gives the awake state, and the sleep pump's two nodes are held at
* the rail, where a long rest leaves them. Without these ngspice fell back on a
* transient op, whose start left the taps unsettled (7.46 against 6.30 uA at tt).
.nodeset v(VSTORE)={vrail} v(PDH)=0 v(READY)={vrail} v(PG)={vrail} v(VLOAD)={vrail}
+ v(XLS.NA)={vrail} v(XLS.NB)=0 v(XGEN.PDHB)={vrail} v(XGEN.NPL3)={vrail} v(XGEN.NPL4)={vrail}
+ v(VBN)=0.39 v(VCN)=0.65 v(VBP)={vrail-0.39} v(VCP)={vrail-0.65}
.ic v(XGEN.XPU)={vrail} v(XGEN.NPU)={vrail}
.option itl1=1000
.tran 20n 60u

.control
save v(PG) v(VLOAD) i(VRAIL) i(VA_RECT) i(VA_COLD) i(VA_GEN) i(VA_BIAS) i(VA_DIV) i(VA_COMP) i(VA_LS) i(VA_SW)
run

* TOTAL AND SHARES
* The bridge's share is what its rail pin draws, which is the current of the
* PMOS pass devices however an extraction numbers them.
meas tran iq avg i(VRAIL) from=50u to=60u
let iq_ua = -iq*1e6
print iq_ua
meas tran s_rect avg i(VA_RECT) from=50u to=60u
let iq_rect_ua = s_rect*1e6
print iq_rect_ua
meas tran s_cold avg i(VA_COLD) from=50u to=60u
let iq_cold_ua = s_cold*1e6
print iq_cold_ua
meas tran s_gen avg i(VA_GEN) from=50u to=60u
let iq_gen_ua = s_gen*1e6
print iq_gen_ua
meas tran s_bias avg i(VA_BIAS) from=50u to=60u
let iq_bias_ua = s_bias*1e6
print iq_bias_ua
meas tran s_div avg i(VA_DIV) from=50u to=60u
let iq_div_ua = s_div*1e6
print iq_div_ua
meas tran s_comp avg i(VA_COMP) from=50u to=60u
let iq_comp_ua = s_comp*1e6
print iq_comp_ua
meas tran s_ls avg i(VA_LS) from=50u to=60u
let iq_ls_ua = s_ls*1e6
print iq_ls_ua
meas tran s_sw avg i(VA_SW) from=50u to=60u
let iq_sw_ua = s_sw*1e6
print iq_sw_ua
let iq_other_ua = iq_ua - iq_rect_ua - iq_cold_ua - iq_gen_ua - iq_bias_ua - iq_div_ua - iq_comp_ua - iq_ls_ua - iq_sw_ua
print iq_other_ua
meas tran pg_v find v(PG) at=60u
meas tran vload_v find v(VLOAD) at=60u
.endc
.end
