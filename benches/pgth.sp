pgth: power-good threshold and hysteresis
.include ../cells/aalder_divider.spice
.include ../cells/aalder_comp.spice

* RAIL
* Up at 1 mV/us to 1.40 V and at 0.05 mV/us to 1.60 V, flat at 2.0 V, down at 0.5 mV/us to 1.20 V.
Vrail RAILSRC 0 PWL(0 0 1.4m 1.4 5.4m 1.6 5.8m 2.0 6.2m 2.0 7.8m 1.2)
Rrail RAILSRC VSTORE 10
Cstore VSTORE 0 1n

* NEIGHBOURS
Vref REFSRC 0 0.6
Rref REFSRC VREF 10k
Ibias IBC 0 250n
Vpdh PDHSRC 0 0
Rpdh PDHSRC PDH 1k
Cpg PG 0 20f

Xdivider VSTORE 0 PDH PG VDIV aalder_divider
Xcomp VDIV VREF PG VSTORE 0 PDH IBC aalder_comp

.control
* Keep the step at 0.2 us. With 1 to 2 us, about one run in fifty stalls on timestep where a long
* step lands inside the regenerative flip of PG.
save v(vstore) v(pg) i(vrail)
tran 1u 7.8m 0 0.2u
meas tran vrise_v find v(vstore) when v(pg)=0.7 rise=1
meas tran vfall_v find v(vstore) when v(pg)=0.7 fall=1
* Cstore carries no current on the flat part, so the source current is the blocks' own.
meas tran iq_a avg i(vrail) from=6.0m to=6.2m
let iq_pg_ua = -iq_a*1e6
print vrise_v vfall_v iq_pg_ua
.endc
.end
