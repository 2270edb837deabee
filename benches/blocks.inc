* The macro once more, block by block, with an ammeter in each block's rail
* pin, for the shares of the current. Its nets end in 2 and it shares only
* VSTORE, the coil and the control sources with the real macro.

LCOIL2 RF_P2 RCX2 1u
RCOIL2 RCX2 RF_N2 4.3
RBP2 RF_P2 0 100meg
RBN2 RF_N2 0 100meg

VA_RECT VSTORE A_RECT 0
VA_COLD VSTORE A_COLD 0
VA_GEN VSTORE A_GEN 0
VA_BIAS VSTORE A_BIAS 0
VA_DIV VSTORE A_DIV 0
VA_COMP VSTORE A_COMP 0
VA_LS VSTORE A_LS 0
VA_SW VSTORE A_SW 0

X2RECT RF_P2 RF_N2 A_RECT 0 VBN2 VCN2 VBP2 VCP2 aalder_rect
X2COLD RF_P2 RF_N2 A_COLD 0 aalder_coldstart
X2GEN A_GEN 0 READY2 IBG2 VBN2 VCN2 VBP2 VCP2 aalder_compgen
X2BIAS A_BIAS 0 PDH2 READY2 IBC2 IBG2 aalder_bias
X2DIV A_DIV 0 PDH2 PG2 VDIV2 aalder_divider
X2COMP VDIV2 VREF PG2 A_COMP 0 PDH2 IBC2 aalder_comp
X2LS PD VDDL A_LS 0 PDH2 aalder_ls
X2SW A_SW VLOAD2 0 PG2 READY2 PDH2 aalder_loadsw
CVL2 VLOAD2 0 100p
