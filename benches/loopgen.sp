AALDER generator replica loops, loop gain and boost after a tap kick
.include ../cells/aalder_rect.spice
.include ../cells/aalder_compgen.spice
.include ../cells/aalder_bias.spice

* RAIL THROUGH 10 OHM
VRAIL RS 0 {vrail}
RRAIL RS VSTORE 10
CST VSTORE 0 1n

* COIL WITH NO EMF
LCOIL RF_P RCX 1u
RCOIL RCX RF_N 4.3
CTUNE RF_P RF_N 128p
RBP RF_P 0 100meg
RBN RF_N 0 100meg

* PDH HELD LOW AS BY THE LEVEL SHIFTER WHILE AWAKE
RPDH PDH 0 1k

* NEXT STAGES ON IBC AND READY
XMLOAD IBC IBC VSTORE VSTORE sg13_hv_pmos w=8u l=4u $ as XMBIAS of aalder_comp
XMRDN RDN READY 0 0 sg13_hv_nmos w=1.5u l=0.45u $ as XMNB of aalder_loadsw
XMRDP RDN READY VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u $ as XMPB of aalder_loadsw

XRECT RF_P RF_N VSTORE 0 VBN VCN VBP VCP aalder_rect
XGEN VSTORE 0 READY IBG VBN VCN VBP VCP RF_P PDH aalder_compgen
XBIAS VSTORE 0 PDH READY IBC IBG aalder_bias
CW_VBN VBN 0 30f
CW_VCN VCN 0 60f
CW_VBP VBP 0 30f
CW_VCP VCP 0 60f
CW_READY READY 0 20f
CW_IBC IBC 0 10f
CW_IBG IBG 0 10f
CW_RFP RF_P 0 150f
CW_RFN RF_N 0 150f

* LOOP TEST
* Each replica closes its loop from its VC node through the resistor string to
* the VB tap and back through the replica's gate. The boost's path, through
* XMSN and the inverter, also starts at the tap. Nothing is cut: the loop gain
* comes from two AC runs, with the test current into the VC node and then into
* the tap, as T = -Z_CB*Z_BC/(Z_CC*Z_BB), the return ratio of the path through
* both nodes, so the string, the C_c inputs and R_Q of the rectifier keep
* loading them. ITAPN and ITAPP also give, in the transient, a kick of 2 uA
* for 4 us, which moves each tap 0.2 to 0.4 V the way that turns its boost on.
* VSTOPN and VSTOPP, left open through RSTOPN and RSTOPP, force each tap in a
* DC sweep from 0.1 V on the far side of its level until the boost turns on,
* which shows how far below the tap's level the boost stops. A stop above the
* level reads negative: that boost is on at rest.
ITAPN VCN 0 dc 0 ac 1 pwl(0 0 10u 0 10.02u {kickn} 14u {kickn} 14.02u 0)
ITAPP 0 VCP dc 0 ac 0 pwl(0 0 160u 0 160.02u {kickp} 164u {kickp} 164.02u 0)
ITESTN VBN 0 dc 0 ac 0
ITESTP 0 VBP dc 0 ac 0
VSTOPN STOPN 0 0
RSTOPN STOPN VBN 1e15
VSTOPP STOPP 0 0
RSTOPP STOPP VBP 1e15
.param kickn=2u kickp=2u

* OPERATING POINT
* At ss_cold Newton can fail from the default start, and ngspice then falls
* back on a transient op, which leaves the taps far from their level. The
* strings are set near their levels at ss_cold, the boosts' inverters at rest,
* and rshunt keeps the matrix regular. Its 10 Tohm is about 1e-6 of a string.
* Every alter makes ngspice start afresh, so each is followed by an op of its
* own, from which the analysis then starts.
.nodeset v(VCN)=0.85 v(xgen.RN1)=0.68 v(VBN)=0.51 v(xgen.RN2)=0.34 v(xgen.RN3)=0.17
+ v(VCP)={vrail-0.85} v(xgen.RP1)={vrail-0.68} v(VBP)={vrail-0.51} v(xgen.RP2)={vrail-0.34} v(xgen.RP3)={vrail-0.17}
+ v(READY)={vrail} v(xgen.READYB)=0 v(xgen.SNN)=0.3 v(xgen.BNG)={vrail} v(xgen.SNP)={vrail-0.3} v(xgen.BPG)=0 v(xgen.PDHB)={vrail}
.option itl1=1000 rshunt=1e13

.control
save v(VSTORE) v(READY) v(VBN) v(VCN) v(VBP) v(VCP) v(xgen.BNG) v(xgen.BPG)
op
op
let vbn_rest = v(VBN)
let vbp_rest = v(VBP)
set rest = $curplot
let gen_n_ratio = v(VBN)/v(VCN)
let gen_p_ratio = (v(VSTORE) - v(VBP))/(v(VSTORE) - v(VCP))
print v(READY) v(VBN) v(VCN) v(VBP) v(VCP) gen_n_ratio gen_p_ratio

* NMOS SIDE
ac dec 20 10 100meg
let vc_first = v(VCN)
let vb_first = v(VBN)
set first = $curplot
alter @ITAPN[acmag] = 0
alter @ITESTN[acmag] = 1
op
ac dec 20 10 100meg
let t_n = -v(VCN)*{$first}.vb_first/(v(VBN)*{$first}.vc_first)
let t_n_db = db(t_n)
let t_n_deg = 180/pi*cph(t_n)
meas ac gen_n_loop_gain_db max t_n_db
if gen_n_loop_gain_db > 0
  meas ac gen_n_cross_hz when t_n_db=0 fall=last
  meas ac gen_n_phase_deg find t_n_deg at=gen_n_cross_hz
  let gen_n_pm_deg = 180 + gen_n_phase_deg
  print gen_n_pm_deg
else
  echo NMOS side: loop gain under 1 at every frequency and no phase margin
end

* PMOS SIDE
alter @ITESTN[acmag] = 0
alter @ITAPP[acmag] = 1
op
ac dec 20 10 100meg
let vc_first = v(VCP)
let vb_first = v(VBP)
set first = $curplot
alter @ITAPP[acmag] = 0
alter @ITESTP[acmag] = 1
op
ac dec 20 10 100meg
let t_p = -v(VCP)*{$first}.vb_first/(v(VBP)*{$first}.vc_first)
let t_p_db = db(t_p)
let t_p_deg = 180/pi*cph(t_p)
meas ac gen_p_loop_gain_db max t_p_db
if gen_p_loop_gain_db > 0
  meas ac gen_p_cross_hz when t_p_db=0 fall=last
  meas ac gen_p_phase_deg find t_p_deg at=gen_p_cross_hz
  let gen_p_pm_deg = 180 + gen_p_phase_deg
  print gen_p_pm_deg
else
  echo PMOS side: loop gain under 1 at every frequency and no phase margin
end
alter @ITESTP[acmag] = 0

* BOOST STOPS
let sweep_start = {$rest}.vbn_rest + 0.1
let sweep_end = {$rest}.vbn_rest - 0.2
set sweep_from = $&sweep_start
set sweep_to = $&sweep_end
alter RSTOPN 1
alter VSTOPN $sweep_from
op
dc VSTOPN $sweep_from $sweep_to -0.5m
let bng_mid = v(xgen.BNG) - 0.5*v(VSTORE)
meas dc vbn_stop find v(VBN) when bng_mid=0 fall=1
let gen_n_stop_mv = 1e3*({$rest}.vbn_rest - vbn_stop)
print gen_n_stop_mv
alter RSTOPN 1e15
let sweep_start = {$rest}.vbp_rest - 0.1
let sweep_end = {$rest}.vbp_rest + 0.2
set sweep_from = $&sweep_start
set sweep_to = $&sweep_end
alter RSTOPP 1
alter VSTOPP $sweep_from
op
dc VSTOPP $sweep_from $sweep_to 0.5m
let bpg_mid = v(xgen.BPG) - 0.5*v(VSTORE)
meas dc vbp_stop find v(VBP) when bpg_mid=0 rise=1
let gen_p_stop_mv = 1e3*(vbp_stop - {$rest}.vbp_rest)
print gen_p_stop_mv
alter RSTOPP 1e15
op

* TAP KICKS
* Each kick opens a window of 150 us, in which each side's boost may turn on
* once. A kick on one side also reaches the other side's tap through the
* rectifier, so both sides are counted in both windows.
tran 20n 310u 0 200n
let vcp_rail = v(VSTORE) - v(VCP)
let boost_n = v(xgen.BNG) lt 0.5*v(VSTORE)
let boost_p = v(xgen.BPG) gt 0.5*v(VSTORE)
let count = length(boost_n)
let early = time[1,count-1] lt 160u
let ons_n = (boost_n[1,count-1] - boost_n[0,count-2]) gt 0
let ons_p = (boost_p[1,count-1] - boost_p[0,count-2]) gt 0
let ons_n_early = mean(ons_n*early)*length(ons_n)
let ons_n_late = mean(ons_n*(1 - early))*length(ons_n)
let ons_p_early = mean(ons_p*early)*length(ons_p)
let ons_p_late = mean(ons_p*(1 - early))*length(ons_p)
let gen_n_boost_ons = max(ons_n_early, ons_n_late)
let gen_p_boost_ons = max(ons_p_early, ons_p_late)
print ons_n_early ons_n_late ons_p_early ons_p_late
print gen_n_boost_ons gen_p_boost_ons
meas tran vbn_start find v(VBN) at=10u
meas tran vbn_low min v(VBN) from=10u to=60u
meas tran vcn_top max v(VCN) from=110u to=150u
meas tran vcn_bottom min v(VCN) from=110u to=150u
let vbp_rail = v(VSTORE) - v(VBP)
meas tran vbp_start find vbp_rail at=160u
meas tran vbp_low min vbp_rail from=160u to=210u
meas tran vcp_top max vcp_rail from=270u to=310u
meas tran vcp_bottom min vcp_rail from=270u to=310u
let gen_n_kick_mv = 1e3*(vbn_start - vbn_low)
let gen_p_kick_mv = 1e3*(vbp_start - vbp_low)
let gen_n_late_swing_mv = 1e3*(vcn_top - vcn_bottom)
let gen_p_late_swing_mv = 1e3*(vcp_top - vcp_bottom)
print gen_n_kick_mv gen_p_kick_mv gen_n_late_swing_mv gen_p_late_swing_mv
.endc
.end
