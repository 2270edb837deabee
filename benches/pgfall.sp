AALDER falling power-good threshold, carrier off
.include ../cells/aalder_top.spice

* RAIL THROUGH 10 OHM
* Up at 1 mV/us to 1.80 V, flat, then down at 0.5 mV/us through the threshold to 1.20 V.
VRAIL RAILSRC 0 pwl(0 0 1.8m 1.8 2m 1.8 3.2m 1.2)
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
* Keep the step at 0.1 us, as in pgth.
save v(VSTORE) v(PG)
tran 1u 3.2m 0 0.1u
let pg_mid = v(PG) - 0.5*v(VSTORE)
meas tran vfall_v find v(VSTORE) when pg_mid=0 fall=1 from=2m
.endc
.end
