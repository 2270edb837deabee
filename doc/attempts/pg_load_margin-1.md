# pg_load_margin, first attempt

The load switch's gate pull-down was limited by 2 Mohm, with 1 pF of Miller capacitance to VLOAD, so VLOAD ramps instead of sharing the store's charge at once.

- pgload at tt: lowest rail 1.348 V after power-good, against 1.40 V.
- The switch then took 11.5 us to turn on at ss_cold, which left too little of the 20 us wake-up for the bias and the comparator.

Runs: single pgload and wakeup benches, schematic of the switch, extracted core.
