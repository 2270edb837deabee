AALDER active quiescent current, carrier off
.include ../cells/aalder_top.spice
.include blocks.inc

* RAIL THROUGH 10 OHM
VRAIL RS 0 {vrail}
RRAIL RS VSTORE 10
CST VSTORE 0 1n

* COIL WITH NO EMF
LCOIL RF_P RCX 1u
RCOIL RCX RF_N 4.3
RBP RF_P 0 100meg
RBN RF_N 0 100meg

* ACTIVE, LOAD SWITCH ON WITH NO LOAD
VDDL VDDL 0 {vdd}
RPD PD 0 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k
CVL VLOAD 0 100p

XDUT RF_P RF_N VSTORE VLOAD 0 PD VDDL VREF PG aalder_top
.tran 20n 60u

.control
save all @n.xdut.xrect.xmp1.nsg13_hv_pmos[ids] @n.xdut.xrect.xmp2.nsg13_hv_pmos[ids]
run
let itot = -i(VRAIL) - i(VA_RECT) - i(VA_COLD) - i(VA_GEN) - i(VA_BIAS) - i(VA_DIV) - i(VA_COMP) - i(VA_LS) - i(VA_SW)
meas tran iq avg itot from=50u to=60u
let iq_ua = iq*1e6
print iq_ua
let ibridge = @n.xdut.xrect.xmp1.nsg13_hv_pmos[ids] + @n.xdut.xrect.xmp2.nsg13_hv_pmos[ids]
meas tran ib avg ibridge from=50u to=60u
let iq_bridge_ua = ib*1e6
print iq_bridge_ua
meas tran pg_v find v(PG) at=60u
meas tran vload_v find v(VLOAD) at=60u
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
.endc
.end
