# bias_ready_level, second attempt

Twelve legs, with the level detector in series with the balance detector.

- readylevel: 77 / 91 / 63 %.
- In 20 mismatch samples a corner READY stayed low for good in 4 of 60 (1 at tt, 3 at ss_cold), which holds the whole macro off. The detector's pull-up exceeded its sink by only about 11 % at the final current, against about 15 % of copy mismatch at -40 C.
