# bias_release_overshoot, second attempt

A shunt from the injector's limit node to VSS, to stop the injection sooner.

- Once the injector stopped, the shunt drew nbias down through the 3.6 Mohm injection resistor and the core current fell to about 1 nA. The shunt was removed.
