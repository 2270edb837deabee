# bias_release_overshoot, fifth attempt (kept)

An injector cut by a sense of nbias. XMNS, twice XMN1, pulls sensed down against 2.3 Mohm of rhigh, and once the drop passes one PMOS threshold (near 130 nA in XMN1 at tt) XMPC sets the injector's stop. The cut is rail-independent and comes while the injection still charges nbias, before IBC reaches its final value.

- A first cut that acted on armed stopped the injection on the 100 us ramp at a rail where the core could not hold its current, and READY did not rise within 150 us at tt and ss_cold (138 us at ff_hot). The release now has an injector of its own (XMP12R, reset by PDH, stopped by the sense), and XMP12 with armed is left to the ramp and no longer reset by PDH.
- biasstart (schematic blocks, core extracted, single runs): IBC peaked at 109 / 113 / 115 % (tt / ss_cold / ff_hot), against 150 %. READY came 3.95 / 7.8 / 1.9 us after the release and at a 0.803 / 0.987 / 0.661 V rail on the ramp, against 0.796 / 0.980 / 0.660 V before.
- readylevel over 20 mismatch samples a corner: READY at a rail of 0.70 to 0.73 / 0.80 to 0.84 / 0.61 to 0.66 V, none stuck. biasloss: 1.96 / 2.16 / 1.64 us. coldstart at ss_cold: READY at a 1.293 V rail, against 1.289 V for the committed circuit in the same bench. iq: the bias draws 0.965 uA at tt, unchanged, since the sense branch is cut once the stop is set.
- The ramp case of bias_startup reads 11.8 us at ss_cold with biasstart's new count from the core's run rail, against 11.4 us for the committed circuit, so the change does not decide that row.
