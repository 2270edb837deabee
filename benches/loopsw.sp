AALDER load switch Miller loop, loop gain and turn-on step
.include ../cells/aalder_loadsw.spice

* RAIL THROUGH 10 OHM
VRAIL RS 0 {vrail}
RRAIL RS VSTORE 10
CST VSTORE 0 1n

* CONTROLS
* The operating point of the AC runs takes PG's dc value, high. The transient
* starts from PG low and raises it at 5 us.
VPGS PGS 0 dc {vrail} pulse(0 {vrail} 5u 20n 20n 1 2)
RPG PGS PG 1k
VREADYS READYS 0 {vrail}
RREADY READYS READY 1k
RPDH PDH 0 1k
CW_PG PG 0 15f
CW_READY READY 0 20f
CW_PDH PDH 0 20f

* SENSOR LOAD
CVL VLOAD 0 100p
RVL VLOAD 0 15k

XSW VSTORE VLOAD 0 PG READY PDH aalder_loadsw

* LOOP TEST
* The loop runs from VLOAD through XCM1 and XCM2 to GATE and back through
* XMSW. Nothing is cut: the loop gain comes from two AC runs, with the test
* current into VLOAD and then into GATE, as T = -Z_LG*Z_GL/(Z_LL*Z_GG), the
* return ratio of the path through both nodes. GATE keeps the driver, XMCOPY
* and its wire load, and VLOAD its load.
* In the transition case LHOLD closes a DC path from VLOAD to GATE, so that
* XMSW sits saturated at the load's current as on the turn-on plateau. From
* 10 Hz up its impedance is over 1000 times GATE's. RHOLD opens the path for the
* fully-on case.
IINJ VLOAD 0 dc 0 ac 1
ITEST VSTORE xsw.GATE dc 0 ac 0
LHOLD VLOAD HOLD 1e12
RHOLD HOLD xsw.GATE 1

.control
save v(VSTORE) v(VLOAD) v(xsw.GATE) v(PG)

* TRANSITION REGION
op
print v(VLOAD) v(xsw.GATE)
ac dec 20 10 1g
let vl_first = v(VLOAD)
let vg_first = v(xsw.GATE)
set first = $curplot
alter @IINJ[acmag] = 0
alter @ITEST[acmag] = 1
ac dec 20 10 1g
let t_plateau = -v(VLOAD)*{$first}.vg_first/(v(xsw.GATE)*{$first}.vl_first)
let t_plateau_db = db(t_plateau)
let t_plateau_deg = 180/pi*cph(t_plateau)
meas ac sw_plateau_loop_gain_db max t_plateau_db
if sw_plateau_loop_gain_db > 0
  meas ac sw_plateau_cross_hz when t_plateau_db=0 fall=last
  meas ac sw_plateau_phase_deg find t_plateau_deg at=sw_plateau_cross_hz
  let sw_plateau_pm_deg = 180 + sw_plateau_phase_deg
  print sw_plateau_pm_deg
else
  echo Transition region: loop gain under 1 at every frequency and no phase margin
end

* FULLY ON
alter RHOLD 1e15
alter @ITEST[acmag] = 0
alter @IINJ[acmag] = 1
op
print v(VLOAD) v(xsw.GATE)
ac dec 20 10 1g
let vl_first = v(VLOAD)
let vg_first = v(xsw.GATE)
set first = $curplot
alter @IINJ[acmag] = 0
alter @ITEST[acmag] = 1
ac dec 20 10 1g
let t_on = -v(VLOAD)*{$first}.vg_first/(v(xsw.GATE)*{$first}.vl_first)
let t_on_db = db(t_on)
let t_on_deg = 180/pi*cph(t_on)
meas ac sw_on_loop_gain_db max t_on_db
if sw_on_loop_gain_db > 0
  meas ac sw_on_cross_hz when t_on_db=0 fall=last
  meas ac sw_on_phase_deg find t_on_deg at=sw_on_cross_hz
  let sw_on_pm_deg = 180 + sw_on_phase_deg
  print sw_on_pm_deg
else
  echo Fully on: loop gain under 1 at every frequency and no phase margin
end
alter @ITEST[acmag] = 0

* TURN-ON STEP
tran 5n 25u 0 20n
meas tran vload_end find v(VLOAD) at=25u
meas tran vload_peak max v(VLOAD) from=5u to=25u
let sw_step_overshoot_pct = 100*(vload_peak - vload_end)/vload_end
let on_mid = v(VLOAD) - 0.5*vload_end
meas tran sw_ramp_mid when on_mid=0 rise=1
let sw_ramp_us = 1e6*(sw_ramp_mid - 5u)

* Ringing shows as more than one crossing of 99 % of the final level.
let above = v(VLOAD) gt 0.99*vload_end
let count = length(above)
let crossings = (above[1,count-1] - above[0,count-2]) ne 0
let sw_final_crossings = mean(crossings)*length(crossings)
print sw_step_overshoot_pct sw_ramp_us sw_final_crossings
.endc
.end
