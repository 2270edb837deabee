AALDER bias start-up on a slow rail ramp and after power-down, with tap settling
.include ../cells/aalder_top.spice

* RAIL, PD DRIVE FROM VDDL
VRAIL RS 0 pwl(0 0 100u {vrail})
RRAIL RS VSTORE 10
CST VSTORE 0 1n
VDDL VDDL 0 {vdd}
VPD PDS 0 pulse(0 {vdd} 160u 5n 5n 30u 1)
RPD PDS PD 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k
CVL VLOAD 0 100p

* COIL WITH NO EMF
LCOIL RF_P RCX 1u
RCOIL RCX RF_N 4.3
* The tuning capacitor stays across the pins as in the application. Without it
* biasstart on the extracted core ran for over 10 minutes at ff_hot after the
* PD pulse, against 15 s with it.
CTUNE RF_P RF_N 128p
RBP RF_P 0 100meg
RBN RF_N 0 100meg

XDUT RF_P RF_N VSTORE VLOAD 0 PD VDDL VREF PG aalder_top

* CORE WITH ITS START FORCED
* A second bias on a rail of its own, with the comparator's and the generator's
* input diodes as loads. A DC sweep of its rail, begun from the running state,
* gives the rail at which the core first carries half of its final current.
VCORE CS 0 {vrail}
XCORE CS 0 0 READYC IBCC IBGC aalder_bias
XMCL IBCC IBCC CS CS sg13_hv_pmos w=8u l=4u $ as XMBIAS of aalder_comp
XMGL IBGC IBGC CS CS sg13_hv_pmos w=4u l=4u $ as XMPD of aalder_compgen
.nodeset v(xcore.nbias)=0.6 v(xcore.pbias)={vrail-0.7} v(xcore.armed)={vrail} v(xcore.rearm)={vrail}

.control

* RAIL AT WHICH THE CORE CAN FIRST RUN
* The sweep runs down from the bench's rail, so it stays on the running branch
* until the core is starved.
save v(CS) @n.xcore.xmn5.nsg13_hv_nmos[ids]
let rail_top = @vcore[dc]
dc VCORE $&rail_top 0.3 -0.005
let icore = @n.xcore.xmn5.nsg13_hv_nmos[ids]
let icore_half = icore - 0.5*icore[0]
meas dc rail_run_v find v(CS) when icore_half=0 fall=1
set rail_run = "$&rail_run_v"

save v(VSTORE) v(PG) v(VLOAD) v(xdut.PDH) v(xdut.READY) v(xdut.VBN) v(xdut.VBP) @n.xdut.xbias.xmn5.nsg13_hv_nmos[ids]
* The step is held to 20 ns: with 50 ns the run stopped with 'timestep too
* small' at tt as PG flipped on the ramp, the stall of doc/failures.md that the
* comparator's positive feedback brings; 10, 20 and 30 ns passed there.
tran 10n 260u 0 20n

* RAMP CASE
* Below about 0.6 V no gate switches and READY floats near half the rail,
* so the search for its rising edge starts at 0.6 V. The start-up counts from
* the rail at which the core can first run, found above.
let ready_mid = v(xdut.READY) - 0.5*v(VSTORE)
meas tran rail_live when v(VSTORE)=0.6 rise=1
meas tran rail_run when v(VSTORE)=$rail_run rise=1
meas tran ready_ramp when ready_mid=0 rise=1 from=rail_live to=150u
meas tran ready_rail_v find v(VSTORE) at=ready_ramp
let start_ramp = ready_ramp - rail_run
let start_ramp_us = 1e6*start_ramp
print start_ramp_us

* LOAD HELD OFF WHILE POWER-GOOD IS LOW
* VLOAD counts only at points where PG is under half the rail, so a rail that
* stays under the threshold, as at the crossings with a 1.2 V rail, is judged
* over the whole ramp case rather than voiding the run.
let pg_mid = v(PG) - 0.5*v(VSTORE)
let vload_pglow = v(VLOAD) * (pg_mid lt 0)
meas tran vload_ramp_v max vload_pglow from=0 to=150u

* RELEASE CASE
let pdh_mid = v(xdut.PDH) - 0.5*v(VSTORE)
meas tran pd_release when pdh_mid=0 fall=1 from=170u
meas tran ready_release when ready_mid=0 rise=1 from=pd_release
let start_release = ready_release - pd_release
let start_us = 1e6*start_release
if start_ramp > start_release
  let start_us = 1e6*start_ramp
end
print start_us ready_rail_v

* OVERSHOOT OF IBC AFTER THE RELEASE
let ibc = @n.xdut.xbias.xmn5.nsg13_hv_nmos[ids]
meas tran ibc_peak max ibc from=pd_release to=259u
meas tran ibc_end find ibc at=259u
let release_peak_pct = 100*ibc_peak/ibc_end
print release_peak_pct

* TAPS WITHIN 50 MV AFTER READY
let vbp_rail = v(VSTORE) - v(xdut.VBP)
meas tran vbn_end find v(xdut.VBN) at=259u
meas tran vbp_end find vbp_rail at=259u
let vbn_near = v(xdut.VBN) - vbn_end + 0.05
let vbp_near = vbp_rail - vbp_end + 0.05
meas tran vbn_in when vbn_near=0 rise=1 from=pd_release
meas tran vbp_in when vbp_near=0 rise=1 from=pd_release
let tap_settle_us = 1e6*(vbn_in - ready_release)
if vbp_in > vbn_in
  let tap_settle_us = 1e6*(vbp_in - ready_release)
end
print tap_settle_us
.endc
.end
