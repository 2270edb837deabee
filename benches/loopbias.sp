AALDER bias core loop gain and current step
.include ../cells/aalder_bias.spice

* RAIL THROUGH 10 OHM
VRAIL RS 0 {vrail}
RRAIL RS VSTORE 10
CST VSTORE 0 1n

* PDH HELD LOW AS BY THE LEVEL SHIFTER WHILE AWAKE
RPDH PDH 0 1k

* BIAS WITH ITS NEXT STAGES
XMLOAD IBCL IBCL VSTORE VSTORE sg13_hv_pmos w=8u l=4u $ as XMBIAS of aalder_comp
VIBC IBCL IBC 0
XBIAS VSTORE 0 PDH READY IBC IBG aalder_bias
CW_READY READY 0 20f
CW_IBC IBC 0 10f
CW_IBG IBG 0 10f
XMRDN RDN READY 0 0 sg13_hv_nmos w=1.5u l=0.45u $ as XMNB of aalder_loadsw
XMRDP RDN READY VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u $ as XMPB of aalder_loadsw

* GENERATOR'S MIRROR ON IBG
* The generator itself is left out, since its operating point at ss_cold needs
* the nodesets of loopgen.
XMPD IBG IBG VSTORE VSTORE sg13_hv_pmos w=4u l=4u $ as XMPD of aalder_compgen
XMPN VSTORE IBG VSTORE VSTORE sg13_hv_pmos w=3u l=4u $ gate of XMPN
XMPM VSTORE IBG VSTORE VSTORE sg13_hv_pmos w=3u l=4u $ gate of XMPM
XMSNL VSTORE IBG VSTORE VSTORE sg13_hv_pmos w=0.5u l=8u $ gate of XMSNL
XMBN1 VSTORE IBG VSTORE VSTORE sg13_hv_pmos w=80u l=4u ng=4 $ gate of XMBN1

* LOOP TEST
* The core's loop runs from nbias through XMN2 to pbias and back through XMP3,
* and no wire of it can be cut from outside the block. The loop gain comes
* from two AC runs, with the test current into nbias and then into pbias, as
* L = Z_NP*Z_PN/(Z_NN*Z_PP), the return ratio of the path through both nodes,
* so every device keeps its loading. Once XMP13 has shut the injector, pbias is
* the only way back to nbias. IKICK also gives, in the transient, a 40 us pulse
* of 10 nA (4 to 8 % of the core current).
IKICK 0 xbias.nbias dc 0 ac 1 pwl(0 0 20u 0 20.1u 10n 60u 10n 60.1u 0)
ITEST 0 xbias.pbias dc 0 ac 0

.control
save v(VSTORE) v(READY) v(xbias.nbias) v(xbias.pbias) i(VIBC)
op
let ibc_op_na = 1e9*i(VIBC)
let ready_op_v = v(READY)
print ibc_op_na ready_op_v

* LOOP GAIN
ac dec 20 1 1g
let vn_first = v(xbias.nbias)
let vp_first = v(xbias.pbias)
set first = $curplot
alter @IKICK[acmag] = 0
alter @ITEST[acmag] = 1
ac dec 20 1 1g
let loop = v(xbias.nbias)*{$first}.vp_first/(v(xbias.pbias)*{$first}.vn_first)
let loop_db = db(loop)
meas ac bias_loop_gain_db max loop_db
meas ac bias_loop_dc_db find loop_db at=1
let bias_loop_gain = 10^(bias_loop_gain_db/20)
print bias_loop_gain
alter @ITEST[acmag] = 0

* CURRENT KICK
tran 20n 100u 0 100n
let ibc = 1e9*i(VIBC)
meas tran ibc_start find ibc at=19.9u
meas tran ibc_high find ibc at=60u
meas tran ibc_end find ibc at=100u
meas tran ibc_peak max ibc from=20u to=60u
meas tran ibc_low min ibc from=60u to=100u
let rise_over = (ibc_peak - ibc_high)/(ibc_high - ibc_start)
let fall_over = (ibc_end - ibc_low)/(ibc_high - ibc_end)
let bias_step_overshoot_pct = 100*max(rise_over, fall_over)
let bias_return_pct = 100*abs(ibc_end/ibc_start - 1)
let bias_step_gain = (ibc_high - ibc_start)/10
print bias_step_overshoot_pct bias_return_pct bias_step_gain
.endc
.end
