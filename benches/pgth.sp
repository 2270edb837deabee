AALDER rising power-good threshold, rail forced, carrier off

* The bridge and the cold-start path only hang on the forced rail, so they are
* left out. The other blocks are wired and loaded as in aalder_top.

* RAIL THROUGH 10 OHM
* Up to 1.25 V, under the falling threshold, so that PG starts low whatever the
* start-up did. Then 1 mV/us to 1.42 V and 0.1 mV/us through the threshold.
* The slow part starts 20 mV under the row's 1.44 V, so a threshold below that
* still reads below it. The comparator lags the ramp: one ss_cold sample read
* 1.9 mV higher at 0.1 mV/us than at 0.05 mV/us (single runs).
VRAIL RAILSRC 0 pwl(0 0 50u 1.25 220u 1.42 2.0m 1.598)
RRAIL RAILSRC VSTORE 10
CST VSTORE 0 1n

* ACTIVE, NO LOAD
VDDL VDDL 0 {vdd}
RPD PD 0 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k
CVL VLOAD 0 100p

* MACRO WITHOUT ITS RECTIFIER
XGEN VSTORE 0 READY IBG VBN VCN VBP VCP 0 PDH aalder_compgen
XBIAS VSTORE 0 PDH READY IBC IBG aalder_bias
XDIV VSTORE 0 PDH PG VDIV aalder_divider
XCOMP VDIV VREF PG VSTORE 0 PDH IBC aalder_comp
XLS PD VDDL VSTORE 0 PDH aalder_ls
XSW VSTORE VLOAD 0 PG READY PDH aalder_loadsw
CW_VBN VBN 0 30f
CW_VCN VCN 0 60f
CW_VBP VBP 0 30f
CW_VCP VCP 0 60f
CW_PDH PDH 0 20f
CW_READY READY 0 20f
CW_PG PG 0 15f
CW_IBC IBC 0 10f
CW_IBG IBG 0 10f
CW_VDIV VDIV 0 5f

* STEP CONTROL
* The comparator's second stage carries a few fF, under the default charge
* tolerance, so the truncation check let 1 us steps run into the PG flip and
* Newton then failed at every smaller step. Both settings below make the check
* follow SECOND, so the step shrinks ahead of the flip.
.option trtol=1 chgtol=1e-16

.control
save v(VSTORE) v(PG)
stop when v(PG) > 1.0
tran 1u 2.0m 0 1u
let pg_mid = v(PG) - 0.5*v(VSTORE)
meas tran vrise_v find v(VSTORE) when pg_mid=0 rise=1
.endc
.end
