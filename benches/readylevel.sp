AALDER READY against the final bias current on a 2 V/ms rail ramp
.include ../cells/aalder_top.spice

* RAIL THROUGH 10 OHM, UP AT 2 V/MS AND HELD 100 US
VRAIL RS 0 pwl(0 0 {vrail/2e3} {vrail})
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

* ACTIVE, NO LOAD
VDDL VDDL 0 {vdd}
RPD PD 0 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k
CVL VLOAD 0 100p

XDUT RF_P RF_N VSTORE VLOAD 0 PD VDDL VREF PG aalder_top
.tran 50n {vrail/2e3 + 100u}

.control
save v(VSTORE) v(xdut.READY) @n.xdut.xbias.xmn5.nsg13_hv_nmos[ids]
run

* IBC is the drain current of the bias output that feeds the comparator.
* Below about 0.6 V no gate switches and READY floats, so the search starts there.
let ibc = @n.xdut.xbias.xmn5.nsg13_hv_nmos[ids]
let ready_mid = v(xdut.READY) - 0.5*v(VSTORE)
meas tran rail_live when v(VSTORE)=0.6 rise=1
meas tran tready when ready_mid=0 rise=1 from=rail_live
meas tran ready_rail_v find v(VSTORE) at=tready
meas tran ibc_ready find ibc at=tready
let ibc_final = ibc[length(ibc)-1]
let ready_level_pct = 100*ibc_ready/ibc_final
let ibc_final_na = 1e9*ibc_final
print ready_level_pct ibc_final_na
.endc
.end
