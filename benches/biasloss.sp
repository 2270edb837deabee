AALDER power-good after a loss of the comparator bias
.include ../cells/aalder_top.spice

* RAIL THROUGH 10 OHM
VRAIL RS 0 pwl(0 0 2u {vrail})
RRAIL RS VSTORE 10
CST VSTORE 0 1n

* BLOCKS ON THE RAIL
* The bias takes its power-down from the bench, so IBC stops at 30 us while the
* level shifter keeps the divider and the comparator enabled. PG loads the
* divider and the switch.
XBIAS VSTORE 0 PDB READY IBC IBG aalder_bias
XGEN VSTORE 0 READY IBG VBN VCN VBP VCP 0 PDC aalder_compgen
XDIV VSTORE 0 PDC PG VDIV aalder_divider
XCOMP VDIV VREF PG VSTORE 0 PDC IBC aalder_comp
XSW VSTORE VLOAD 0 PG READY PDC aalder_loadsw
XLS PD VDDL VSTORE 0 PDC aalder_ls

* WIRE LOADS AS IN THE MACRO
CW_VBN VBN 0 30f
CW_VCN VCN 0 60f
CW_VBP VBP 0 30f
CW_VCP VCP 0 60f
CW_READY READY 0 20f
CW_PG PG 0 15f
CW_IBC IBC 0 10f
CW_IBG IBG 0 10f
CW_VDIV VDIV 0 5f
CW_PDC PDC 0 20f
CVL VLOAD 0 100p

* CONTROL
VPDB PDBS 0 pwl(0 0 30u 0 30.005u {vrail})
RPDB PDBS PDB 1k
VDDL VDDL 0 {vdd}
RPD PD 0 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k
.tran 5n 40u

.control
save v(VSTORE) v(PG) v(PDB) v(xcomp.ALIVE)
run
let pg_mid = v(PG) - 0.5*v(VSTORE)
let pdb_mid = v(PDB) - 0.5*v(VSTORE)
meas tran pg_before_v find v(PG) at=29u
meas tran t_loss when pdb_mid=0 rise=1
meas tran t_off when pg_mid=0 fall=1 from=t_loss
let pg_off_us = 1e6*(t_off - t_loss)
print pg_off_us
.endc
.end
