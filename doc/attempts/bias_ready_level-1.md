# bias_ready_level, first attempt

The level detector got eleven rhigh legs, so READY waits for a higher core current.

- readylevel: 91 / 97 / 80 % of the final current (tt / ss_cold / ff_hot), against 85 %.
- READY then came at a 1.28 V rail at ss_cold, above the passive path's 1.15 V, which breaks the cold start. The level detector alone also raised READY during the overshoot after a PD release.
