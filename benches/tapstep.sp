AALDER compensation taps after a 1 V rail step, carrier off
.include ../cells/aalder_top.spice

* RAIL THROUGH 10 OHM
* Up to 3.0 V and held 390 us, so that the taps settle from the start-up, then
* down to 2.0 V for 60 us and back to 3.0 V with 2 us edges. The taps 60 us
* after the last step are held against their levels before the first.
VRAIL RS 0 pwl(0 0 10u 3.0 400u 3.0 402u 2.0 462u 2.0 464u 3.0 524u 3.0)
RRAIL RS VSTORE 10
CST VSTORE 0 1n

* COIL WITH NO EMF
LCOIL RF_P RCX 1u
RCOIL RCX RF_N 4.3
* The tuning capacitor stays across the pins as in the application. Without it
* biasstart on the extracted core ran for over 10 minutes at ff_hot after the
* PD pulse, against 15 s with it.
CTUNE RF_P RF_N 128p
RBP RF_P 0 100meg
RBN RF_N 0 100meg

* ACTIVE, NO LOAD
VDDL VDDL 0 {vdd}
RPD PD 0 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k
CVL VLOAD 0 100p

XDUT RF_P RF_N VSTORE VLOAD 0 PD VDDL VREF PG aalder_top
.tran 50n 524u

.control
save v(VSTORE) v(xdut.VBN) v(xdut.VCN) v(xdut.VBP) v(xdut.VCP)
run
let vbp = v(VSTORE) - v(xdut.VBP)
let vcp = v(VSTORE) - v(xdut.VCP)

* LEVELS BEFORE THE STEPS, AND THEIR DRIFT OVER THE LAST 50 US
meas tran vbn_ref find v(xdut.VBN) at=399u
meas tran vcn_ref find v(xdut.VCN) at=399u
meas tran vbp_ref find vbp at=399u
meas tran vcp_ref find vcp at=399u
meas tran vbn_early find v(xdut.VBN) at=349u
meas tran vcn_early find v(xdut.VCN) at=349u
meas tran vbp_early find vbp at=349u
meas tran vcp_early find vcp at=349u
let drift = vector(4)
let drift[0] = abs(vbn_ref - vbn_early)
let drift[1] = abs(vcn_ref - vcn_early)
let drift[2] = abs(vbp_ref - vbp_early)
let drift[3] = abs(vcp_ref - vcp_early)
let ref_drift_mv = 1e3*vecmax(drift)

* 60 US AFTER THE STEP BACK UP
meas tran vbn_up find v(xdut.VBN) at=524u
meas tran vcn_up find v(xdut.VCN) at=524u
meas tran vbp_up find vbp at=524u
meas tran vcp_up find vcp at=524u
let errors = vector(4)
let errors[0] = abs(vbn_up - vbn_ref)
let errors[1] = abs(vcn_up - vcn_ref)
let errors[2] = abs(vbp_up - vbp_ref)
let errors[3] = abs(vcp_up - vcp_ref)
let tap_step_mv = 1e3*vecmax(errors)

* GATE TAPS AND TOPS APART
* The floating gates rest at VBN and VBP through R_Q. The tops reach them only
* through C_c, so a slow top moves a gate by about w_c times its slope times R_Q*C_T.
let gates = vector(2)
let gates[0] = errors[0]
let gates[1] = errors[2]
let tops = vector(2)
let tops[0] = errors[1]
let tops[1] = errors[3]
let gate_step_mv = 1e3*vecmax(gates)
let top_step_mv = 1e3*vecmax(tops)
print tap_step_mv gate_step_mv top_step_mv ref_drift_mv
.endc
.end
