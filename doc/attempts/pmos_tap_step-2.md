# pmos_tap_step, second attempt

The diode-driven VBP of the first attempt, with a VCP boost that stops short of the tap's level.

- tapstep at tt: 80 mV 60 us after the step back up, against 50 mV. At ss_cold the tap still stalled far from its level.
- Not kept, since it met neither corner.

Runs: single tapstep runs at tt and ss_cold, schematic blocks and core.
