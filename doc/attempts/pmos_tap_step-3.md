# pmos_tap_step, third attempt

The PMOS replica's resistor string four times lower, for a four times faster tap.

- tapstep: 94 mV at tt and 72 mV at ss_cold. VCP is then held back by the floating gates' own recovery through R_Q (about 10 us), whose displacement current pulls the tap as it settles.
- Not kept, since it drew four times the string's current and read worse than the kept circuit (78 / 42 mV then) at both corners.

Runs: single tapstep runs at tt and ss_cold, schematic blocks and core.
