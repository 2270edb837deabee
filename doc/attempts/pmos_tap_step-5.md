# pmos_tap_step, fifth attempt

The PMOS side of the generator was scaled 2.5 times against the NMOS side, so that every density and level stays while the string's upper leg falls to about 1.8 Mohm: string units of 320 um (0.9 Mohm each), XMRP 250 um with 25 fingers, and XMNP 4.8 um, 2.4 times XMND because the short units' contacts take a larger share of their resistance.

- tapstep: 38.8 / 42.3 / 15.9 mV (tt / ss_cold / ff_hot). The gate taps are back within 1.0 / 3.5 / 0.15 mV and the levels drift by 0.07 / 1.4 / 0.0003 mV before the step. VCP still sets the figure, with VCN 39.7 mV behind it at ss_cold.
- The levels before the step stay within 2 mV of the kept circuit's: VSTORE - VBP is 0.3955 / 0.5396 / 0.2328 V.
- loopgen: phase margin 112.1 / 113.0 / 109.6 deg (NMOS) and 112.8 / 116.5 / 109.3 deg (PMOS) at tt / ss_cold / ff_hot. The boosts stop at least 19.8 mV (NMOS) and 34.7 mV (PMOS) under their levels over 20 samples at ss_cold, and each turns on once after its kick.
- loopgen with 20 samples at tt: 2 of 20 runs stopped with 'timestep too small' as the PMOS boost turned on during its kick (about 163.7 us), where the kept circuit ran all 20. The nominal run at tt completed, and no run stopped at ss_cold or ff_hot.
- taps: the level's sigma is 4.4 / 7.7 / 3.4 mV on the NMOS side and 5.3 / 9.0 / 3.8 mV on the PMOS side (5.7 / 9.7 / 4.2 mV before), and ratio_p stays within 0.5980 to 0.6007.
- biasstart: tap_settle_us is 3.8 / 8.3 / 1.8 us.
- iq at tt: the generator draws 0.93 uA (0.70 uA before) and the macro 6.49 uA. The bridge's share stays at 2.40 uA.
- railloop at ss_cold: the rail retreats by 1.39 % after the carrier step up, against 0 % for the kept circuit.
- vce at tt: 89.46 %, against 89.09 % for the kept circuit in a run of the same kind (the vce case without the wake run). pce reads 75.8 % against 78.0 %, and the reverse charge 1.07 against 0.76 pC.

Not kept: vce at tt moved by 0.39 points and pce by 2.2 points, and two loopgen samples stalled. Each run of the vce search lasts 90 carrier cycles from a DC operating point. The carrier's onset pulls VSTORE - VBP down by about 55 mV, to 0.339 V 2 us in, and the figure is read while the tap is still recovering. The faster side recovers sooner (0.380 against 0.359 V at 6 us). In 36 us runs at the search's first EMF both circuits sit within 1 mV of 0.388 V, and within 0.5 % in the PMOS pass device's forward charge per cycle, from about 26 us on. The shift is therefore in the 6.6 us reading rather than in the operating point.

A unit of 1 um by 640 um, tried first for the ratio's matching, broke the operating points of iq and of the carrier runs (singular matrix at the string's inner node). ngspice then fell back on a transient op, and the bridge read 1.4 uA high in iq. The 0.5 um unit converges.

Runs: single runs of tapstep, loopgen (20 samples a corner), taps (20 samples a corner), biasstart, iq at tt, railloop at ss_cold and the vce case at tt, schematic blocks and core extracted. The 36 us carrier runs are copies of the vce search's first run with a longer stop time.
