# bias_release_overshoot, sixth attempt

A charge-limited kick in place of the injection after a release: a cap_cmim of 12.5 by 12.5 um (about 230 fF) from pdhb to nbias, and armed no longer reset by PDH, so that the injector acts on the rail ramp alone.

- Release bench of the bias with its generator and comparator load, PDH stepped low at the corner's rail (schematic, single runs): 105 % at tt with READY 6.0 us after the release, 454 % at ff_hot, and at ss_cold the core did not start within 55 us.
- Not kept. The kick's charge is the rail times the capacitor, while the charge that nbias needs is nearly fixed, so a 1.6 V rail at ss_cold gets too little and a 3.0 V rail at ff_hot far too much.
