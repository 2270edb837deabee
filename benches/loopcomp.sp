AALDER power-good decision on slow rail ramps through both thresholds
.include ../cells/aalder_bias.spice
.include ../cells/aalder_divider.spice
.include ../cells/aalder_comp.spice
.include ../cells/aalder_loadsw.spice

* RAIL THROUGH 10 OHM
* Up to 1.42 V, under the rising threshold at every corner, then 0.1 mV/us to
* 1.60 V, down at 1 mV/us to 1.32 V and 0.1 mV/us to 1.18 V, so that both trips
* are crossed at a rate that the comparator follows within a few mV.
VRAIL RAILSRC 0 pwl(0 0 50u 1.42 1.85m 1.60 2.13m 1.32 3.53m 1.18)
RRAIL RAILSRC VSTORE 10
CST VSTORE 0 1n

* AWAKE, PDH HELD LOW AS BY THE LEVEL SHIFTER
RPDH PDH 0 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k

* LOOP
* PG closes the loop through the divider's hysteresis switch, which lifts VDIV,
* and through the comparator's own steal switch. Both act the same way, so the
* loop is positive and must flip PG once on each ramp.
XBIAS VSTORE 0 PDH READY IBC IBG aalder_bias
XDIV VSTORE 0 PDH PG VDIV aalder_divider
XCOMP VDIV VREF PG VSTORE 0 PDH IBC aalder_comp

* NEXT STAGES
* The load switch on PG and READY with the sensor load, and the generator's
* mirror on IBG.
XSW VSTORE VLOAD 0 PG READY PDH aalder_loadsw
CVL VLOAD 0 100p
RVL VLOAD 0 15k
XMPD IBG IBG VSTORE VSTORE sg13_hv_pmos w=4u l=4u $ as XMPD of aalder_compgen
XMPN VSTORE IBG VSTORE VSTORE sg13_hv_pmos w=3u l=4u $ gate of XMPN
XMPM VSTORE IBG VSTORE VSTORE sg13_hv_pmos w=3u l=4u $ gate of XMPM
XMSNL VSTORE IBG VSTORE VSTORE sg13_hv_pmos w=0.5u l=8u $ gate of XMSNL
XMBN1 VSTORE IBG VSTORE VSTORE sg13_hv_pmos w=80u l=4u ng=4 $ gate of XMBN1
CW_PDH PDH 0 20f
CW_READY READY 0 20f
CW_PG PG 0 15f
CW_IBC IBC 0 10f
CW_IBG IBG 0 10f
CW_VDIV VDIV 0 5f

* STEP CONTROL
* As in pgth, so that the step shrinks ahead of the PG flip.
.option trtol=1 chgtol=1e-16

.control
save v(VSTORE) v(PG) v(VDIV)
tran 1u 3.53m 0 1u
let high = v(PG) gt 0.5*v(VSTORE)
let count = length(high)
let flips = (high[1,count-1] - high[0,count-2]) ne 0
let after = time[1,count-1]
let rising = (after gt 60u)*(after lt 1.85m)
let falling = after ge 1.85m
let comp_rise_decisions = mean(flips*rising)*length(flips)
let comp_fall_decisions = mean(flips*falling)*length(flips)
let comp_start_flips = mean(flips*(after le 60u))*length(flips)
print comp_start_flips comp_rise_decisions comp_fall_decisions

let pg_mid = v(PG) - 0.5*v(VSTORE)
meas tran comp_rise_v find v(VSTORE) when pg_mid=0 rise=1 from=60u
meas tran comp_fall_v find v(VSTORE) when pg_mid=0 fall=1 from=60u
.endc
.end
