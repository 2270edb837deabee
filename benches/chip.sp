AALDER whole macro: cold start, power-good, load, sleep with carrier loss, wake
.include ../cells/aalder_top.spice

* The EMF is 2.5 V over a gain of 15 that an earlier vce bench found at tt; the
* tank sags under the rail's load, so the pins' peak over the last 2 us is
* printed as vin_end_v. The carrier stops from 18 to 38 us while the macro
* sleeps. PG rose by 7.1 us at every corner in the sign-off run (4.9 / 7.0 /
* 3.7 us at tt / ss_cold / ff_hot), so VDDL rises at 10 us and PD is high from
* 14 to 41 us.
* The run ends 2 us after VLOAD is on again, and at the latest 21 us after the
* release, one microsecond past the wake-up limit.
.param gain=15 amplitude=2.5

* COIL, Q = 20 AT 13.56 MHZ
BEMF EA RF_N v = amplitude/gain * sin(2*pi*13.56e6*time) * (time < 18u || time > 38u)
RCOIL EA EC 4.3
LCOIL EC RF_P 1u
CTUNE RF_P RF_N 128p
RBP RF_P 0 100meg
RBN RF_N 0 100meg

* STORAGE AND A RESISTIVE SENSOR LOAD FROM THE START
CST VSTORE 0 1n
CVL VLOAD 0 100p
RVL VLOAD 0 15k

* VDDL AFTER POWER-GOOD, PD FROM 14 TO 41 US
VDDLS VDDL 0 pwl(0 0 10u 0 11u {vdd})
VPD PDS 0 pwl(0 0 14u 0 14.005u {vdd} 41u {vdd} 41.005u 0)
RPD PDS PD 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k

XDUT RF_P RF_N VSTORE VLOAD 0 PD VDDL VREF PG aalder_top
* INTEGRATION
* Trapezoidal instead of gear, for about a quarter less CPU time with the
* carrier running. Rerun from the decks of a clean-clone run (tt / ss_cold /
* ff_hot, schematic blocks, core extracted), VLOAD at the end read 1.855 /
* 1.860 / 1.823 V and the droop 252 / 205 / 263 mV, against 1.865 / 1.870 /
* 1.833 V and 256 / 211 / 267 mV with gear.
.option method=trap
* The truncation error keeps the step under 1 ns while the carrier runs. The
* 20 ns ceiling lets it grow while the carrier is off; at tt every figure
* matched the 2 ns ceiling's to 4 digits, in 6 % less CPU time (single runs).
.tran 2n 62u 0 20n uic

.control
save v(RF_P) v(RF_N) v(VSTORE) v(VLOAD) v(PG) v(PD)

* PROGRESS AND END
* The run halts at every simulated microsecond and prints how far it has come,
* which make chip shows while the run goes on.
* A whole count of microseconds ends the loop, since a resume after the last
* point would start the run again.
* After the release VLOAD's figures are taken once it has been on for 2 us,
* so the run ends there, or at 62 us if VLOAD is not on by then.
let reached_us = 1
let on_us = 0
let next = reached_us*1e-6
stop when time > $&next
run
while reached_us < 62
  echo simulated to $&reached_us us of 62 us
  if reached_us > 41
    let last = length(time) - 1
    if on_us = 0
      if v(VLOAD)[last] > 0.9*v(VSTORE)[last]
        let on_us = reached_us
      end
    end
  end
  if on_us > 0
    if reached_us >= on_us + 2
      break
    end
  end
  delete all
  let reached_us = reached_us + 1
  let next = reached_us*1e-6
  stop when time > $&next
  resume
end
let tend = time[length(time) - 1]
let tlast = tend - 2u
* measure's at= must lie inside the run, which its last point may not
let tread = tend - 10n

* FIGURES
let pg_mid = v(PG) - 0.5*v(VSTORE)
let on_mid = v(VLOAD) - 0.9*v(VSTORE)
meas tran tpg when pg_mid=0 rise=1
meas tran vload_early_v max v(VLOAD) from=0 to=$&tpg
meas tran vload_sleep_v find v(VLOAD) at=39u
meas tran pg_sleep_v find v(PG) at=39u
meas tran pg_sleep_min_v min v(PG) from=15u to=40u
meas tran vrail_off find v(VSTORE) at=18u
meas tran vrail_back find v(VSTORE) at=38u
meas tran ton when on_mid=0 rise=1 from=41u
meas tran vload_v find v(VLOAD) at=$&tread
let vd = v(RF_P) - v(RF_N)
meas tran vin_end_v max vd from=$&tlast to=$&tend
wrdata chip.dat v(VSTORE) v(VLOAD) v(PG) v(PD)
let tpg_us = tpg*1e6
let wake_us = (ton - 41u)*1e6
let droop_mv = (vrail_off - vrail_back)*1e3
print tpg_us wake_us droop_mv
.endc
.end
