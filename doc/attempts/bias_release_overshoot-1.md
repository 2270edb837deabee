# bias_release_overshoot, first attempt

The start-up injector was stopped from a copy of the NMOS-side core current instead of from READY.

- biasstart at tt: IBC peaked at 327 % of its final value after a PD release, against 150 %.
