.include aalder_rect.spice
.include aalder_coldstart.spice
.include aalder_compgen.spice
.include aalder_bias.spice
.include aalder_divider.spice
.include aalder_comp.spice
.include aalder_ls.spice
.include aalder_loadsw.spice

.subckt aalder_top RF_P RF_N VSTORE VLOAD VSS PD VDDL VREF PG

* RECTIFIER
XRECT RF_P RF_N VSTORE VSS VBN VCN VBP VCP aalder_rect
XCOLD RF_P RF_N VSTORE VSS aalder_coldstart
XGEN VSTORE VSS READY IBG VBN VCN VBP VCP RF_P PDH aalder_compgen

* BIAS AND POWER-GOOD
XBIAS VSTORE VSS PDH READY IBC IBG aalder_bias
XDIV VSTORE VSS PDH PG VDIV aalder_divider
XCOMP VDIV VREF PG VSTORE VSS PDH IBC aalder_comp

* POWER-DOWN AND LOAD
XLS PD VDDL VSTORE VSS PDH aalder_ls
XSW VSTORE VLOAD VSS PG READY PDH aalder_loadsw

* WIRE LOADS
CW_VBN VBN VSS 30f
CW_VCN VCN VSS 60f
CW_VBP VBP VSS 30f
CW_VCP VCP VSS 60f
CW_PDH PDH VSS 20f
CW_READY READY VSS 20f
CW_PG PG VSS 15f
CW_IBC IBC VSS 10f
CW_IBG IBG VSS 10f
CW_VDIV VDIV VSS 5f
CW_RFP RF_P VSS 150f
CW_RFN RF_N VSS 150f
.ends
