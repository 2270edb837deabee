AALDER compensation taps: their ratio, and the pass devices' current at the tap level
.include ../cells/aalder_rect.spice
.include ../cells/aalder_compgen.spice
.include ../cells/aalder_bias.spice

* The bias and the generator on a held rail, with the core that they drive.
* Each pass device's gate rests on its tap through R_Q, so with one pin at
* VSS and the other at the rail each pin carries one pass device's current
* at zero carrier: RF_P the PMOS XMP1, RF_N the NMOS XMN2. That current per
* um of width says how far the tap sits from the pass device's own threshold,
* and so takes in the mismatch between replica and pass device, and the
* mirror's.

* RAIL THROUGH 10 OHM, UP IN 10 US
VRAIL RS 0 pwl(0 0 10u {vrail})
RRAIL RS VSTORE 10
CST VSTORE 0 1n

* PINS HELD THROUGH 10 OHM, RF_P AT VSS AND RF_N AT THE RAIL
VRFP RFPS 0 0
RRFP RFPS RF_P 10
VRFN RFNS 0 pwl(0 0 10u {vrail})
RRFN RFNS RF_N 10

* PDH HELD LOW AS BY THE LEVEL SHIFTER WHILE AWAKE
RPDH PDH 0 1k

* NEXT STAGES: THE COMPARATOR'S IBC INPUT IS A DIODE-CONNECTED 8/4 PMOS
XMLOAD IBC IBC VSTORE VSTORE sg13_hv_pmos w=8u l=4u $ as XMBIAS of aalder_comp

XRECT RF_P RF_N VSTORE 0 VBN VCN VBP VCP aalder_rect
XGEN VSTORE 0 READY IBG VBN VCN VBP VCP RF_P PDH aalder_compgen
XBIAS VSTORE 0 PDH READY IBC IBG aalder_bias
CW_VBN VBN 0 30f
CW_VCN VCN 0 60f
CW_VBP VBP 0 30f
CW_VCP VCP 0 60f
CW_READY READY 0 20f

.control
save v(VSTORE) v(READY) v(VBN) v(VCN) v(VBP) v(VCP) i(VRFP) i(VRFN)
* VCP carries 19 pF on a string of 11 Mohm, so the PMOS side's ratio is still
* 0.65 at 150 us and settles within 1 mV by about 600 us. The taps are read at 1 ms.
tran 50n 1m 0 2u

meas tran ready_v find v(READY) at=1m
meas tran rail_v find v(VSTORE) at=1m
meas tran vbn find v(VBN) at=1m
meas tran vcn find v(VCN) at=1m
meas tran vbp find v(VBP) at=1m
meas tran vcp find v(VCP) at=1m
* VRFP sinks what XMP1 drives into RF_P; VRFN sources what XMN2 draws.
meas tran ip find i(VRFP) at=1m
meas tran in find i(VRFN) at=1m
let ratio_n = vbn/vcn
let ratio_p = (rail_v - vbp)/(rail_v - vcp)
let in_na_um = -1e9*in/400
let ip_na_um = 1e9*ip/1000
let vbn_mv = 1e3*vbn
let vbp_mv = 1e3*(rail_v - vbp)
print ready_v ratio_n ratio_p vbn_mv vbp_mv in_na_um ip_na_um
.endc
.end
