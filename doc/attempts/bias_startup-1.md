# bias_startup, first attempt

XMP12, the ramp's injector switch, widened from 2 to 8 um, so that it passes more current near its threshold at a low rail.

- The wider gate couples more of the rail onto armed: at a 0.8 V rail armed sat at 0.19 V instead of 0.145 V, which took back the gain in XMP12's current. READY came at a 0.992 V rail at ss_cold, against 0.986 V for the committed circuit.
- Figures from a short ramp deck (the bias with the generator and the comparator's input diode as loads, on biasstart's 100 us ramp to the corner's rail), schematic, single runs at ss_cold.
- Not kept. tt and ff_hot were not run.
