* The macro block by block, wired and loaded as in aalder_top, with an
* ammeter in each block's rail pin for its share of the current.

* RAIL PINS
VA_RECT VSTORE A_RECT 0
VA_COLD VSTORE A_COLD 0
VA_GEN VSTORE A_GEN 0
VA_BIAS VSTORE A_BIAS 0
VA_DIV VSTORE A_DIV 0
VA_COMP VSTORE A_COMP 0
VA_LS VSTORE A_LS 0
VA_SW VSTORE A_SW 0

* RECTIFIER
XRECT RF_P RF_N A_RECT 0 VBN VCN VBP VCP aalder_rect
XCOLD RF_P RF_N A_COLD 0 aalder_coldstart
XGEN A_GEN 0 READY IBG VBN VCN VBP VCP RF_P PDH aalder_compgen

* BIAS AND POWER-GOOD
XBIAS A_BIAS 0 PDH READY IBC IBG aalder_bias
XDIV A_DIV 0 PDH PG VDIV aalder_divider
XCOMP VDIV VREF PG A_COMP 0 PDH IBC aalder_comp

* POWER-DOWN AND LOAD
XLS PD VDDL A_LS 0 PDH aalder_ls
XSW A_SW VLOAD 0 PG READY PDH aalder_loadsw

* WIRE LOADS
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
CW_RFP RF_P 0 150f
CW_RFN RF_N 0 150f
