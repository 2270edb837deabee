# bias_release_overshoot, fourth attempt

A dominant pole on pbias: a cap_cmim of 30 by 30 um (about 1.3 pF) from pbias to VSTORE, so that the loop settles from one slow node.

- biasstart (schematic blocks, core extracted, single runs): IBC peaked at 231 / 204 / 287 % of its final value (tt / ss_cold / ff_hot), against 150 %. Smaller capacitors of about 0.15 and 0.6 pF gave 324 and 265 % at tt on a release bench of the bias with its generator and comparator load.
- The release start-up at ss_cold took 12.7 us, and READY on the 100 us ramp came at a 1.19 V rail there, which breaks the cold start.
- Not kept. The injection alone is about 1.5 times the final current at a 2 V rail and flows through XMN1 into IBC, and the slower pbias only lets it flow longer.
