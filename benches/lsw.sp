AALDER level shifter and load switch
.include ../cells/aalder_ls.spice
.include ../cells/aalder_loadsw.spice

* WAKE AT VRAIL
* PG rises last at 1 us, PD is high from 4 us to 8 us.
VRAILW railw_src 0 {vrail}
RRAILW railw_src railw 10
CRAILW railw 0 1n
VLSW railw railw_ls 0                                       $ level shifter supply current
VDDLW vddlw 0 {vdd}
VPDW pdw_src 0 PULSE(0 {vdd} 4u 5n 5n 4u 100u)
RPDW pdw_src pdw 1k
XLSW pdw vddlw railw_ls 0 pdhw aalder_ls
CPDHW pdhw 0 50f                                            $ PDH inputs of bias, divider, comparator and generator
VREADYW readyw_src 0 PULSE(0 {vrail} 0.5u 5n 5n 100u 200u)
RREADYW readyw_src readyw 1k
VPGW pgw_src 0 PULSE(0 {vrail} 1u 5n 5n 100u 200u)
RPGW pgw_src pgw 1k
XSWW railw vloadw 0 pgw readyw pdhw aalder_loadsw
CLOADW vloadw 0 100p
RLOADW vloadw 0 {vrail/1e-4}                                $ 100 uA at the full rail

* RESET WITHOUT VDDL AT 3.0 V
VRAILR railr_src 0 3.0
RRAILR railr_src railr 10
CRAILR railr 0 1n
VDDLR vddlr 0 0
VPDR pdr_src 0 0
RPDR pdr_src pdr 1k
XLSR pdr vddlr railr 0 pdhr aalder_ls
CPDHR pdhr 0 50f
.ic v(xlsr.na)=0 v(xlsr.nb)=3.0

* FLIP AT 3.0 V
VRAILF railf_src 0 3.0
RRAILF railf_src railf 10
CRAILF railf 0 1n
VLSF railf railf_ls 0
VDDLF vddlf 0 {vdd}
VPDF pdf_src 0 PULSE(0 {vdd} 1u 5n 5n 100u 200u)
RPDF pdf_src pdf 1k
XLSF pdf vddlf railf_ls 0 pdhf aalder_ls
CPDHF pdhf 0 50f

* SWITCH DROP AT 1.4 V
VRAILS rails_src 0 1.4
RRAILS rails_src rails 10
CRAILS rails 0 1n
VPGS pgs_src 0 1.4
RPGS pgs_src pgs 1k
VREADYS readys_src 0 1.4
RREADYS readys_src readys 1k
VPDHS pdhs_src 0 0
RPDHS pdhs_src pdhs 1k
XSWS rails vloads 0 pgs readys pdhs aalder_loadsw
ILOADS vloads 0 1m

* SWITCH OFF ON A SLOW RAIL RAMP
VRAILO railo_src 0 PWL(0 0 20u 1.6)
RRAILO railo_src railo 10
CRAILO railo 0 1n
VDDLO vddlo 0 0
VPDO pdo_src 0 0
RPDO pdo_src pdo 1k
XLSO pdo vddlo railo 0 pdho aalder_ls
VPGO pgo_src 0 0
RPGO pgo_src pgo 1k
VREADYO readyo_src 0 0
RREADYO readyo_src readyo 1k
XSWO railo vloado 0 pgo readyo pdho aalder_loadsw
RLOADO vloado 0 15k

.control
save v(railw) v(vddlw) v(pdw) v(pdhw) v(pgw) v(vloadw) i(vlsw) v(pdhr) v(pdhf) i(vlsf) v(rails) v(vloads) v(pdho) v(vloado)
tran 5n 25u

* LEVEL SHIFTER
meas tran vddl_wake find v(vddlw) at=1u
meas tran rail_wake find v(railw) at=0.9u
let pd_half = vddl_wake/2
let rail_half = rail_wake/2
let rail_high = 0.9*rail_wake
meas tran ls_rise_s trig v(pdw) val=$&pd_half rise=1 targ v(pdhw) val=$&rail_half rise=1
meas tran ls_fall_s trig v(pdw) val=$&pd_half fall=1 targ v(pdhw) val=$&rail_half fall=1
let ls_delay_ns = 1e9*max(ls_rise_s, ls_fall_s)
print ls_delay_ns
meas tran ls_pd_a avg i(vlsw) from=6u to=8u
let ls_pd_na = 1e9*ls_pd_a
print ls_pd_na
meas tran pdh_wrong_v find v(pdhr) at=0
meas tran pdh_novddl_v find v(pdhr) at=20u
meas tran ls_flip_v find v(pdhf) at=20u
meas tran ls_pd3_a avg i(vlsf) from=15u to=20u
let ls_pd3_na = 1e9*ls_pd3_a
print ls_pd3_na

* LOAD SWITCH
meas tran rail_drop avg v(rails) from=2u to=3u
meas tran vload_drop avg v(vloads) from=2u to=3u
let drop_mv = 1e3*(rail_drop - vload_drop)
print drop_mv
meas tran ton_s trig v(pgw) val=$&rail_half rise=1 targ v(vloadw) val=$&rail_high rise=1
let ton_us = 1e6*ton_s
print ton_us
meas tran vload_off_v max v(vloado) from=0 to=25u
meas tran pdh_ramp_v max v(pdho) from=0 to=25u
.endc
.end
