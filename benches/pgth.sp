AALDER rising power-good threshold, carrier off
.include ../cells/aalder_top.spice

* RAIL THROUGH 10 OHM
* Up at 1 mV/us to 1.40 V, then at 0.05 mV/us through the threshold to 1.58 V.
VRAIL RAILSRC 0 pwl(0 0 1.4m 1.4 5m 1.58)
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
* Keep the step at 0.1 us. Longer steps now and then stall on timestep where a
* step lands inside the regenerative flip of PG.
save v(VSTORE) v(PG)
tran 1u 5m 0 0.1u
let pg_mid = v(PG) - 0.5*v(VSTORE)
meas tran vrise_v find v(VSTORE) when pg_mid=0 rise=1
.endc
.end
