# bias_release_overshoot, third attempt

The shunt one node further up.

- biasstart at tt: 302 %. The kept circuit gives 321 / 276 / 377 % in the clean-clone sign-off run.
- About half of the peak is injection that still flows while pbias falls, and the rest is the core loop's own overshoot, so a faster stop alone cannot reach 150 %.
