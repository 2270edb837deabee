# bias_startup, second attempt (kept)

XC1, the capacitor that holds armed low on a ramp, grown from 5 by 5 um (37 fF) to 10 by 10 um (about 150 fF).

The rail couples about 8 fF onto armed. With 37 fF armed rose to 0.145 V at a 0.8 V rail at ss_cold, so XMP12 injected only 30 nA there into about 0.7 pF of nbias. The core took off near a 0.87 V rail, though with its start forced it carries half its final current at 0.798 V, and a DC sweep of that forced core raises READY from a 0.80 V rail. With 150 fF armed stays near 0.05 V, XMP12 injects 57 nA at a 0.75 V rail, and the core takes off near 0.79 V. The forced core is starved by XMN2, which leaves saturation below a 0.86 V rail under XMP4's 0.73 V of source-gate voltage, but that sets the half-current point from which biasstart counts. What is left between the take-off and READY, about 7.7 us at ss_cold, is pbias falling on XMN2's current, the stop being armed, and the copies and XC4, XC5 settling.

- biasstart (schematic blocks, core extracted, single runs), tt / ss_cold / ff_hot: start_us 3.95 / 8.00 / 1.93 us, the ramp case 2.81 / 8.00 / 0.83 us with READY at a 0.765 / 0.926 / 0.660 V rail, the release case 3.95 / 7.81 / 1.93 us, release_peak_pct 109.0 / 112.7 / 115.2 %, vload_ramp_v 0.021 / 0.019 / 0.032 V.
- In the short ramp deck of the first attempt at ss_cold, XC1 of 8, 10 and 12 um a side put READY at a 0.933, 0.923 and 0.918 V rail. Over 5 mismatch samples with 10 um, READY came at 0.910 to 0.944 V.
- readylevel over 20 mismatch samples a corner: ready_level_pct 51.4 / 60.8 / 42.2 % at the nominal sample, READY at a rail of 0.70 to 0.73 / 0.80 to 0.84 / 0.61 to 0.62 V, none stuck.
- biasloss: 1.96 / 2.16 / 1.64 us. biasramp at ff_hot: READY at a 0.613 V rail. iq at tt: the bias draws 0.965 uA, unchanged.
- Kept: bias_startup is met at every corner, and the other rows moved by less than 1 %.
