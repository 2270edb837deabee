AALDER power-good with the sensor load waiting on VLOAD
.include ../cells/aalder_top.spice

* As coldstart, with a 15 kohm load (100 uA at 1.5 V) and 100 pF on VLOAD.
* The carrier rises slowly from 1.5 V peak to past 2.0 V peak, so the rail
* crosses the power-good threshold slowly and the load is switched on near the
* threshold. Power-good must rise once and stay up.
.param gain=15 start=1.5 rate=3e3

* COIL, Q = 20 AT 13.56 MHZ
BEMF EA RFN_C v = (start + rate*time)/gain * sin(2*pi*13.56e6*time)
RCOIL EA EC 4.3
LCOIL EC RF_P 1u
CTUNE RF_P RFN_C 128p
VIN RFN_C RF_N 0
RBP RF_P 0 100meg
RBN RF_N 0 100meg

* STORAGE AND SENSOR LOAD
CST VSTORE 0 1n
CVL VLOAD 0 100p
RVL VLOAD 0 15k

* VDDL ABSENT
VDDL VDDL 0 0
RPD PD 0 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k

XDUT RF_P RF_N VSTORE VLOAD 0 PD VDDL VREF PG aalder_top
.tran 2n 250u 0 2n uic

.control
save v(RF_P) v(RF_N) v(VSTORE) v(PG) v(VLOAD)
run
let vd = v(RF_P) - v(RF_N)
let pg_mid = v(PG) - 0.5*v(VSTORE)
meas tran tpg when pg_mid=0 rise=1
let from = tpg - 0.3u
meas tran vin_pg_v max vd from=$&from to=$&tpg
meas tran vrail_min_v min v(VSTORE) from=$&tpg to=250u
meas tran vload_end_v find v(VLOAD) at=250u
meas tran vin_end_v max vd from=249.7u to=250u
let high = pg_mid gt 0
let count = length(high)
let steps = high[1,count-1] - high[0,count-2]
let ups = steps gt 0
let pg_rises = mean(ups)*length(ups)
print pg_rises
.endc
.end
