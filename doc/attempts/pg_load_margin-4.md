# pg_load_margin, fourth attempt

The falling threshold was moved from about 1.30 to about 1.25 V, inside pg_falling's window of 1.2 to 1.4 V, by moving the divider's hysteresis switch from the third to the fourth of the upper units. The row's 1.40 V limit was left as it is. In the same version the switch's gate drive became two-phase, with its limited current doubled (0.9 Mohm), which shortens VLOAD's ramp.

- pgload (single-bench runs, core extracted): the lowest rail after power-good is 1.357 / 1.395 / 1.333 V (tt / ss_cold / ff_hot), against 1.364 / 1.410 / 1.334 V before, so the row is still unmet at every corner; the faster ramp cost 15 mV at ss_cold.
- pgfall: the falling threshold is 1.241 / 1.228 / 1.244 V, so the dip now stays 116 / 167 / 89 mV above it, where it stayed 64 / 114 / 32 mV above 1.30 V before. PG rose once at every corner (pg_single_rise).
- The dip itself is the tuned coil's source impedance against the 15 kohm load, which no threshold moves. The row stays unmet with these figures.
