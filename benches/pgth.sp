AALDER power-good threshold and hysteresis, carrier off
.include ../cells/aalder_top.spice

* RAIL THROUGH 10 OHM
* Up at 1 mV/us to 1.40 V and at 0.05 mV/us to 1.60 V, flat at 2.0 V, down at 0.5 mV/us to 1.20 V.
VRAIL RAILSRC 0 pwl(0 0 1.4m 1.4 5.4m 1.6 5.8m 2.0 6.2m 2.0 7.8m 1.2)
RRAIL RAILSRC VSTORE 10
CST VSTORE 0 1n

* COIL WITH NO EMF
LCOIL RF_P RCX 1u
RCOIL RCX RF_N 4.3
RBP RF_P 0 100meg
RBN RF_N 0 100meg

* ACTIVE, NO LOAD
VDDL VDDL 0 {vdd}
RPD PD 0 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k
CVL VLOAD 0 100p

XDUT RF_P RF_N VSTORE VLOAD 0 PD VDDL VREF PG aalder_top

.control
* Keep the step at 0.2 us. With 1 to 2 us, about one run in fifty stalls on timestep where a long
* step lands inside the regenerative flip of PG.
save v(VSTORE) v(PG) i(VRAIL)
tran 1u 7.8m 0 0.2u
let pg_mid = v(PG) - 0.5*v(VSTORE)
meas tran vrise_v find v(VSTORE) when pg_mid=0 rise=1
meas tran vfall_v find v(VSTORE) when pg_mid=0 fall=1 from=5.8m
meas tran irail avg i(VRAIL) from=6.0m to=6.2m
let iq_flat_ua = -irail*1e6
print iq_flat_ua
.endc
.end
