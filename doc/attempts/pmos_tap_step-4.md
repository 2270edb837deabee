# pmos_tap_step, fourth attempt

The PMOS replica's string was made 2 and 2.5 times lower (units of 400 and 320 um) and its sink raised 1.6 and 1.9 times (XMNP 3.2 and 3.8 um), with the replica left at 100 um.

The cause was found first. The replica holds VBP, so the current that the floating gates return through R_Q flows through the string's upper leg (two units, about 4.4 Mohm) and offsets VCP. VCP then moves the gates again through both C_c (12 pF), so the tops settle with about R_Q*C_T + R_up*2*C_c, near 60 us by hand and 80 to 95 us in the run at tt, while VBP sits at its level throughout. With the carrier off, the RF nodes creep for tens of microseconds after each step, and their displacement current through C_in lands on VCP the same way, which holds VSTORE - VCP near 0.82 V at the 2.0 V rail. A lower upper leg shortens the tail and shrinks both offsets.

- tapstep: 52 / 49 mV (tt / ss_cold) at 2 times, and 42 / 44 / 16 mV (tt / ss_cold / ff_hot) at 2.5 times, against 73 / 41 / 67 mV for the kept circuit in the same deck.
- Not kept. The string then takes a share of the sink that varies with the corner, so the replica's current moved and VSTORE - VBP rose by 20 / 10 / 29 mV at 2.5 times.

Runs: single runs of a copy of tapstep that also saves the floating gates, the RF nodes and the boost nodes, schematic blocks and core extracted. The tapstep bench itself reads the kept circuit as the copy does (73.3 / 41.5 / 66.9 mV at tt / ss_cold / ff_hot in this session's runs), under the 79 / 45 / 68 mV recorded before.
