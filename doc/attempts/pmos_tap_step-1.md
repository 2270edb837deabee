# pmos_tap_step, first attempt

VBP was driven by a diode-connected PMOS replica instead of the resistor tap, and the VCP boost watched the resistor tap, so that VBP would follow a rail step at once.

- The bridge oscillated with the coil at ss_cold: RF_P swung from 0 to 3.1 V with no EMF. The change was reverted.

Runs: single bench runs at ss_cold, schematic blocks and core.
