# pg_load_margin, third attempt

The switch was left as in the second attempt and VLOAD's decoupling was raised from 100 to 200 pF, to hold the load up while the rail recovers.

- pgload at ff_hot: the rail touched the 1.302 V falling threshold.
- By hand, 100 mV of margin needs about 35 us of turn-on, which breaks the 20 us wake-up, so the datasheet allows 100 pF on VLOAD and the row stays unmet.
