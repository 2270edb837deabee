# pg_load_margin, second attempt (kept)

The pull-down was lowered to 1.6 Mohm with the same 1 pF.

- pgload: 1.364 / 1.410 / 1.334 V (tt / ss_cold / ff_hot), 64 / 114 / 32 mV above the 1.30 V falling threshold, in the clean-clone sign-off run.
- The dip follows the tuned coil's source impedance, about 2.2 kohm, against the 15 kohm load, not the switch's inrush: a slower switch gained only 20 to 35 mV.
