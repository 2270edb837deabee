bias block start-up on a slow rail ramp and after power-down
.include ../cells/aalder_bias.spice

* RAIL AND POWER-DOWN DRIVE
Vrail rail 0 PWL(0 0 100u {vrail})
Rrail rail vstore 10
Cstore vstore 0 1n
Vblock vstore vblock 0
Vpd pdsource 0 PULSE(0 {vrail} 160u 5n 5n 30u 1)
Rpd pdsource pdh 1k

* CONSUMERS
XMC comparator comparator vstore vstore sg13_hv_pmos w=2u l=2u
Vibc comparator ibc 0
XMG generator generator vstore vstore sg13_hv_pmos w=2u l=2u
Vibg generator ibg 0

Xbias vblock 0 pdh ready ibc ibg aalder_bias

.control
save v(vstore) v(pdh) v(ready) i(vblock) i(vibc) i(vibg)
tran 10n 230u 0 50n

* RAMP CASE
* Below about 0.6 V the logic cannot switch and READY floats near half the rail,
* so the search for its rising edge starts at 0.6 V.
let ready_level = v(ready) - 0.5*v(vstore)
meas tran rail_live when v(vstore)=0.6 rise=1
meas tran rail_cross when v(vstore)=1.2 rise=1
meas tran ready_ramp when ready_level=0 rise=1 from=rail_live to=150u
meas tran ready_rail_v find v(vstore) at=ready_ramp
let start_ramp = ready_ramp - rail_cross
if start_ramp < 0
  let start_ramp = 0
end

* RELEASE CASE
let pdh_level = v(pdh) - 0.5*v(vstore)
meas tran ready_pd_v max v(ready) from=161u to=189u
meas tran pd_release when pdh_level=0 fall=1 from=170u
meas tran ready_release when ready_level=0 rise=1 from=pd_release
let start_release = ready_release - pd_release
let start_us = 1e6*start_release
if start_ramp > start_release
  let start_us = 1e6*start_ramp
end

* CURRENTS
meas tran ipd avg i(vblock) from=180u to=189u
meas tran iq avg i(vblock) from=225u to=230u
meas tran ibc avg i(vibc) from=225u to=230u
meas tran ibg avg i(vibg) from=225u to=230u
let ipd_na = 1e9*ipd
let iq_bias_ua = 1e6*iq
let ibc_na = 1e9*ibc
let ibg_na = 1e9*ibg
meas tran ibc_ready find i(vibc) at=ready_release
let ready_ibc_pct = 100*ibc_ready/ibc
print start_us ready_rail_v ibc_na ibg_na iq_bias_ua ipd_na ready_ibc_pct
.endc
.end
