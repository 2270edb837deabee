.subckt aalder_ls PD VDDL VSTORE VSS PDH

* VDDL INVERTER
XMNI PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u                $ drives one input gate only
XMPI PDB PD VDDL VDDL sg13_lv_pmos w=1u l=0.13u                 $ twice the NMOS for a balanced edge

* INPUT PAIR
XMN1 NA PD VSS VSS sg13_hv_nmos w=3u l=0.45u                    $ five times the XMP1 and XMR pull-up at 1.08 V against 3.0 V, ss, -40 C
XMN2 NB PDB VSS VSS sg13_hv_nmos w=3u l=0.45u                   $ same as XMN1 against XMP2

* LATCH
XMP1 NA NB VSTORE VSTORE sg13_hv_pmos w=0.5u l=2u               $ long so XMN1 wins, short enough to lift NA in 40 ns at 1.6 V
XMP2 NB NA VSTORE VSTORE sg13_hv_pmos w=0.5u l=8u               $ weaker than XMP1, so NB loses the race on power-up

* RESET
* The gate sits on PD, so the device is fully on without VDDL and sees only
* VSTORE - VDDL while it fights XMN1 with PD high.
XMR NA PD VSTORE VSTORE sg13_hv_pmos w=0.5u l=130u              $ under 0.1 uA at 3.0 V with PD at 1.08 V, ss, -40 C
Cw_na NA VSS 5f                                                 $ wire load along the reset device

* POWER-UP BIAS
* A fast rail ramp outruns the reset device in weak inversion, so NA is
* coupled to the rail and NB to ground to start the latch with PDH low.
XCNA NA VSTORE cap_cmim w=5.8u l=5.8u                           $ 50 fF, five times the rest of NA
XCNB NB VSS cap_cmim w=5.8u l=5.8u                              $ 50 fF, same as XCNA

* OUTPUT
XMNO PDH NA VSS VSS sg13_hv_nmos w=1u l=0.45u                   $ PDH fans out to five blocks
XMPO PDH NA VSTORE VSTORE sg13_hv_pmos w=2u l=0.4u              $ twice the NMOS for a balanced edge

.ends
