Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. Each row below is a failing case that the review
showed, the fix taken into the plan, and the bench or run that covers it. The
second table holds the cases of a second reading of the plan, checked against
the first whole circuit, and the third and fourth tables those of the reviews
of the drawn core and of the plan for the drawn macro. Every figure names its
run. The figures of the first two tables come from schematic netlists (kit
devices, estimated wire loads, junction areas from the kit's MOS
subcircuits), from runs before the core was drawn, unless a row says
otherwise; later figures come with the rectifier core extracted and the other
blocks as schematics. "Sign-off run" means the run of ``make test``
(``signoff run signoff/aalder.toml``) at tt, ss_cold and ff_hot.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 26 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - DR-1
     - A two-replica stack puts VCN at 1.4 to 1.7 V at ss, -40 C, above the
       1.15 to 1.5 V rails of the efficiency and cold-start rows.
     - Blocks compensation at ss_cold.
     - One replica per side with a 2:3 rhigh ratio from drain to gate, so
       w_c = 0.6 and VCN = VBN / 0.6.
     - ``make gensweep`` (staircase of the rail, 60 us a step) at ss_cold and
       ff_hot. The NMOS side holds VBN / VCN at 0.60 to 0.64 from 1.0 to
       3.0 V, with VCN at most 0.89 V at ss_cold. The PMOS side holds 0.6 in
       steady state, but after a 1 V rail step it is still 0.1 to 0.35 V off
       60 us later (see doc/failures.md). The vce row at ss_cold is run in CI.
   * - DR-2
     - A reverse-biased pseudo-resistor leaves every release, rail step and
       carrier loss on the floating gates for milliseconds.
     - Blocks VCE and PCE after every wake.
     - R_Q in rhigh from each floating gate to its tap, R_Q C_T near 10 us;
       the generator pulls its taps to the rails when disabled.
     - vce and pce print ``wake_vce_pct`` and ``wake_pce_pct``, a case that
       starts asleep and is released 2 us into the run. In the sign-off run
       they lie within 0.5 points of the steady case at every corner. With
       the core drawn, CI runs vce's case at tt alone (the last clean-clone
       run: VCE 89.7 % against 89.1 %). pce's case left CI to save about
       four CPU-minutes; the whole run that ``signoff run --only faults``
       made just before gave PCE 80.2 % against 79.7 % at tt, and
       ``python3 -m aalder.carrier pce`` runs it at every corner. At the five
       crossings vce's wake case lay within 1.2 points of the steady one.
   * - DR-3
     - Cold start at ss, -40 C finishes above 2.0 V peak, since the taps take
       up to 300 us.
     - Blocks cold_start at ss_cold.
     - READY by a 1.05 V rail, a start-up boost in the generator that stops
       within about 25 mV of the tap, and a 2 V/ms carrier ramp from 1.5 V.
     - The cold_start row at every corner; coldstart prints the rail at
       READY, and biasstart the tap settling after READY. In a clean-clone
       run of an earlier version PG rose at 1.633 / 1.633 / 1.648 V peak, 69 / 65 /
       85 us into the ramp, and the taps were within 50 mV 2.5 / 6.3 /
       0.9 us after READY (tt / ss_cold / ff_hot). The ramp starts at 1.5 V
       at the pins since the bench's gain was corrected (doc/failures.md);
       the rail then rises fast enough that READY comes at 1.16 / 1.20 /
       1.04 V, after the bias start-up of 7.3 / 11.5 / 4.7 us, not at
       1.05 V.
   * - DR-4
     - The PMOS pass devices conduct backwards while the opposite RF node is
       held at 0 V.
     - Erodes VCE and PCE margin.
     - The PMOS replica sets the tap at about 1 nA/um, and the benches print
       the reverse charge per cycle of the worse PMOS leg.
     - vce and pce print ``qrev_pc``, the backward charge of the worse PMOS
       leg. In the sign-off run it was 1.0 to 1.5 pC a cycle at 100 uA and
       1.6 to 3.2 pC at 1 mA, against 7.4 and 74 pC a cycle delivered.
   * - DR-5
     - At V_GS = V_B the bridge's standing current breaks the 10 uA budget.
     - Blocks iq.
     - Replica density set so that each leg carries about 2 uA, and a bridge
       line in the budget.
     - The iq row. The first cut drew 14.2 uA (10.9 uA in the bridge). With
       the wider replicas the sign-off run gives 6.99 uA, 3.6 uA of it in
       the bridge.
   * - DR-6
     - The ramp term of the threshold budget was ten times too small.
     - Eats the margin of pg_threshold.
     - The pgth ramp is 1 mV/us to 1.40 V and 0.05 mV/us through the
       threshold (0.1 mV/us since the clean-clone run named in the README:
       one ss_cold sample read 1.9 mV higher at 0.1 than at 0.05 mV/us, in
       two thirds of the time); the input pair runs in weak inversion.
     - The pg_threshold row, 20 samples at each corner: 1.498 to 1.512 V in
       the sign-off run, against 1.44 to 1.56 V; 1.497 to 1.509 V at
       0.1 mV/us in the clean-clone run named in the README.
   * - DR-7
     - At 3.0 V peak, ff, 105 C, a weight of 0.4 drives a floating gate to
       -0.34 V against a 3.3 V drain.
     - Breaks the 3.6 V rule.
     - w_in = 0.28 on the NMOS side. The PMOS gate rises above VSTORE
       while its drain is near 0 V, so its weight is 0.25.
     - The device_stress row: 3.36 / 3.20 / 3.53 V in the sign-off run. With
       0.28 on the PMOS side too, ff_hot gave 3.63 V.
   * - DR-8
     - Without VDDL, the level shifter's latch may power up with PDH high and
       hold the macro off.
     - Deadlocks cold start.
     - A long PMOS resets the latch whenever VDDL is absent, and two 50 fF
       capacitors set its power-up state.
     - coldstart holds VDDL and PD at 0 V at every corner. The lsw bench
       shows PDH low 20 us after VDDL is removed with the latch forced the
       wrong way (tt, ss_cold, ff_hot). The cold start with the level
       shifter's mismatch samples has not been run yet; it is listed in
       signoff/pending.
   * - DR-9
     - The wide PMOS devices on the rail could leak past 1 uA at ff, 105 C.
     - Blocks pd_current.
     - Leakage per um taken before sizing, and a load switch sized for
       50 mV at 1 mA.
     - ``make leakage`` at ff_hot gave 0.039 nA/um (NMOS, L = 0.45 um) and
       0.052 nA/um (PMOS, L = 0.4 um) at 3.0 V. The pd_current row at ff_hot
       gives 0.16 uA, 0.09 uA of it in the bridge.
   * - DR-10
     - A carrier loss leaves the bridge as a path from the rail to ground
       while the floating gates keep their charge.
     - Shortens the hold-up time.
     - R_Q returns the gates to their taps within about 30 us.
     - chip stops the carrier for 20 us during PD and prints the droop: 4.0
       / 3.8 / 104 mV in the sign-off run. Since the sleep pump (RV-10) keeps
       the PMOS taps compensated asleep, the droop is 252 / 205 / 263 mV in
       the clean-clone run named in the README: most of it leaves in the
       first 1.5 us of the tank's ring-down, faster than R_Q acts, as it
       does awake. Open in signoff/pending (carrier_loss_droop).

Second reading
--------------

A second reading of the plan, with no simulation, raised four cases. Each was
run on the first whole circuit and is kept as a row of signoff/aalder.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 1
     - After a sleep of milliseconds the rail sags to what the passive path
       holds (about 1.15 V at ss, -40 C in the plan), and wake-up then needs
       tap settling and a recharge on top of the 12.7 us chain.
     - Could break the 20 us wake-up.
     - None needed in the circuit. With the taps pulled to the rails the
       bridge still rectifies well while asleep.
     - Row wake_from_sleep (bench wakeslept: 2.0 V peak set by the EMF,
       rail started below its sleeping level, PD released at 30 us, 100 uA
       and 100 pF waiting on VLOAD). Asleep at 2.0 V peak the rail held 2.14
       to 2.21 V, well above power-good, and wake-up took 2.8 / 4.1 / 1.7 us
       in the sign-off run.
   * - 2
     - VDDL taken from VLOAD: sleep opens the switch, VDDL collapses, PDH
       resets low and the macro wakes again.
     - Sleep cancels itself in the application.
     - The pin table and the datasheet require VDDL and the PD driver to
       stay powered through sleep from a supply other than VLOAD.
     - A documentation fix; no bench can show an application rule.
   * - 3
     - No falling threshold was set, so switching a 100 uA load on at the
       threshold can pull the rail under it and make PG chatter.
     - Load switching oscillates near 1.5 V.
     - The divider shorts 3 of its 15 upper units while PG is high, so PG
       falls at about 1.30 V, between 1.2 V and the 1.4 V rail the switch is
       sized for.
     - Rows pg_falling (pgth.vfall_v, 1.2 to 1.4 V) and pg_single_rise
       (bench pgload: carrier rising slowly past 2.0 V peak with 15 kohm and
       100 pF on VLOAD, PG must rise exactly once). In the sign-off run PG
       rose once at every corner, and the rail's lowest point after the load
       connected was 1.32 to 1.34 V, against a falling threshold of 1.30 V.
       That margin is thin.
   * - 4
     - The whole-circuit row reads VLOAD only at the end, so a switch that
       closes on a low rail, or a PD that is ignored, still passes.
     - A main function goes untested.
     - The chip bench keeps 15 kohm on VLOAD from the start and prints VLOAD
       before the first PG and 38 us into the PD pulse.
     - Rows load_held_off and load_off_asleep, both within 0.1 V of 0 V.
       In the sign-off run VLOAD stayed under 0.7 mV before PG and under
       0.2 mV in sleep. The lsw bench shows PDH at 3.0 V with VDDL at 1.08 V
       against a 3.0 V rail at ss_cold.

Review of the first whole circuit
---------------------------------

The first whole circuit was read and rerun before the core was drawn. Figures
below come from ``signoff sim`` runs of single benches at the three corners,
on the schematic unless the row says the extracted core, and from the
clean-clone run of ``.ci/run`` where the row says so. That clean-clone run is
the one before the wake-up drive, the falling threshold and the stress bench
were changed; the figures of this version are in the next table and in the
README. The crossings, mismatch and model sections below are from runs of that
earlier version too.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - RV-1
     - The sign-off took 218 CPU-minutes, nearly two hours on two cores,
       before the drawn core, its extraction and the faults were added.
     - Blocks every landing.
     - Whole-macro runs end at their events (coldstart stops at PG, chip's
       phases are compressed, pgload starts from a precharged rail); pgth
       leaves out the bridge, stops at the first PG rise and takes its step
       from the comparator's own node instead of a 0.1 us cap; iq and
       pdcurrent read the block shares from ammeters in one copy of the
       macro; the extracted core is simulated with its fingers merged
       (140 fingers into 4 devices, every wiring capacitor kept); the
       carrier benches start from first guesses per corner, and CI runs
       vce's case from a PD release at tt only, since it costs three to
       four CPU-minutes a run (``make crossings`` runs it at every
       crossing); wakeslept stops once VLOAD is on, and coldstart's ramp
       starts at the 1.5 V it states, which took its PG from 121 to 69 us
       at tt.
     - The time that ``.ci/run`` prints. With the model bench (4.0 / 5.5 /
       4.4 CPU-minutes) and the fourth fault added, the last clean-clone
       run took 14 min 29 s on eight cores and 87.6 CPU-minutes. Two runs
       before it, while other simulations shared the machine, took about
       18 min and 100.1 to 100.6 CPU-minutes. coldstart (about 6
       CPU-minutes a corner) is still the longest bench.
   * - RV-2
     - The rail dips to 1.32 to 1.34 V when the load connects at
       power-good, 20 to 40 mV above the 1.30 V falling threshold.
     - PG can chatter with more VLOAD capacitance.
     - The load switch turns on through a 1.6 Mohm-limited gate pull-down
       with 1 pF of Miller capacitance. The dip is mostly the tuned coil's
       source impedance (about 2.2 kohm) against the 15 kohm load, so the
       switch alone cannot reach 100 mV without breaking the 20 us wake-up.
     - Row pg_load_margin (pgload.vrail_min_v, at least 1.40 V): 1.364 /
       1.410 / 1.334 V in the last clean-clone run, unmet at tt and ff_hot and listed in signoff/pending
       with three attempts. PG rose once at every corner with 100 pF on
       VLOAD; with 200 pF the rail touched the falling threshold at ff_hot,
       so the datasheet allows 100 pF.
   * - RV-3
     - Four circuit items left open: PMOS tap recovery after a rail step,
       PG held high after the comparator loses its bias, READY on a starved
       rail, and the bias overshoot after a PD release.
     - Degrade start-up and fault behaviour.
     - ALIVE is now the sense current into an 8 Mohm rhigh, so it falls
       within microseconds of losing IBC. READY waits for a level detector
       in series with the balance detector. The level detector first
       tripped near 84 % of the final current (77 / 91 / 63 % on the ramp),
       but the mismatch run showed READY stuck low in 4 of 60 samples; it
       now trips near 71 %, with larger copies. The tap and overshoot fixes
       were tried three times each and are recorded in signoff/pending.
     - Row comp_bias_loss (biasloss, at most 5 us): PG falls 1.48 / 1.64 /
       1.24 us after IBC stops. Rows bias_ready_level (51 / 61 / 42 %
       against 85 %) and bias_release_overshoot (321 / 276 / 377 % against
       150 %, last clean-clone run) stay pending; ``make tapstep`` gives 78 /
       42 / 68 mV against 50 mV. Row ready_mismatch holds READY to the
       passive path's 1.15 V over 20 samples at each corner.
   * - RV-4
     - The asleep start of the carrier bench relied on a ``.nodeset`` and
       failed its operating point at a slow, hot crossing.
     - A row printed nothing.
     - The asleep case starts from a short transient with PD high and the
       carrier off, and takes its state from there.
     - ``make crossings``, table below.
   * - RV-5
     - The benches probed the PMOS pass devices by name, which an extracted
       core renumbers.
     - vce, pce, stress, iq and pdcurrent would print nothing once drawn.
     - aalder/carrier.py finds every sg13_hv_pmos whose gate is fgp1 or
       fgp2 in the netlist that signoff supplies and sums their currents;
       iq and pdcurrent take the bridge's share from its own rail ammeter.
     - vce on the extracted core (aalder_rect.toml): 89.1 / 90.9 / 88.6 %.
       The sign-off figures of every bench come from the extracted core.
   * - RV-6
     - "2.0 V peak" was reached with three different EMFs, because the tank
       sags under load, and READY came late in the charge, so a model that
       fixed the amplitude or balanced charge alone would miss by far more
       than 15 %.
     - The model's one comparison with the transistors is void.
     - One EMF per corner, found by the carrier search for 2.0 V peak with
       the store charged and only the quiescent load (gain 13.3 to 13.9),
       drives both the model and the transistor run. The tank is a
       Thevenin source with a complex impedance. PG comes from the bias's
       start-up progress and the comparator's integrator, both fitted on
       rail steps and charge-shaped rails.
     - Row model_charge_time (bench model, at most 15 %): 4.8 / 13.6 /
       5.7 % in the clean-clone run (tt / ss_cold / ff_hot; see the model
       section below).
   * - RV-7
     - A divider tap one unit off moves the falling threshold only to about
       1.24 or 1.36 V, inside pg_falling's window.
     - The fault would not be caught.
     - Four planted faults, each a patch in tests/faults that leaves a
       window. The fourth is in a block that the model is fitted from.
     - hysteresis_at_top.patch: pg_falling reads 1.476 to 1.480 V.
       enable_without_pg.patch: load_held_off_ramp reads 1.58 to 1.59 V.
       cap_on_other_leg.patch (layout): LVS finds 9 cap_cmim units on one
       side against 8 and unmatched fgn1 and fgn2.
       tap_one_unit_low.patch (the comparator's tap, not the hysteresis
       tap of the case above, taken 9 of 25 units above VSS instead of
       10): pg_falling reads 1.446 V at
       tt, and the model's fitted V_PG moved from 1.473 to 1.670 V. The
       transistor charge to PG went from 6.70 to 8.82 us, and the model
       found no PG within 200 us, because its rail ends near 1.66 V
       (model and pgfall benches, single runs at tt on a patched copy).

Review of the drawn core and the model, and of the plan for the drawn macro
---------------------------------------------------------------------------

The third reading (RV-8 to RV-17) reviewed the macro with its core drawn and
extracted; the fourth (DR-11 to DR-15) read the plan for drawing the other
blocks. Figures marked "clean-clone run" come from the run of ``.ci/run``
named in the README, with the core extracted and the other blocks as
schematics; the others name their single-bench runs (``signoff sim``), also
with the core extracted. Items that are still open are listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - RV-8
     - ``make chip`` stopped on a fresh clone for want of the extraction,
       showed no progress and ended with raw ngspice names.
     - The README's main command fails.
     - Every target that simulates depends on the extraction; aalder/chip.py
       prints the simulated time at least every 30 s and ends with a table of
       its figures, units, limits and verdicts.
     - ``.ci/run`` runs ``make chip`` on its clean clone before the tests
       (166 s in the clean-clone run, all four of its rows held);
       tests/test_chip.py reads a recorded table (tests/cases/chip_signoff.txt).
   * - RV-9
     - Wake-up at ss_cold took 15.4 us, 9.3 us of it in the switch, and was
       shown at a 1.6 V rail only.
     - Wake-up margin.
     - A two-phase gate drive (a fast pull until a copy of the switch
       conducts, then a 0.9 Mohm limited current); the comparator's tail
       held at VSS asleep with a boost after the release and a settling hold;
       the divider cut at its top.
     - Row wakeup: 7.75 / 11.39 / 3.50 us (tt / ss_cold / ff_hot, clean-clone run),
       against the plan's 14.2 us at ss_cold. Row wakeup_low_rail (rail
       1.52 V, 20 samples, ss_cold): 11.05 to 14.11 us. Row
       wake_below_threshold (rail 1.45 V): PG stays at most 0.00013 V.
       The first cut of the boost let PG rise at 1.45 V at every corner
       (doc/failures.md).
   * - RV-10
     - The stress figure was read in the bench's first microsecond, and PD
       entry at full field put 3.78 V on a PMOS pass device.
     - A device past its rating in a mode change.
     - The stress bench runs the carrier's onset (ramped over 20 us), the
       settled hold, PD entry and the settled asleep case, each with the
       pins' amplitude at its worst moment. The inner nodes of READY's stack
       are held at VSS while PDH is high. The datasheet has absolute maximum
       ratings.
     - Row device_stress, clean-clone run: onset 2.82 / 2.87 / 2.76 V, settled hold 3.00 / 2.98 / 2.98 V, 6 us after PD entry 3.70 / 3.51 / 3.44 V, asleep 3.83 / 3.83 / 3.78 V (tt / ss_cold / ff_hot), against 3.6 V. PD entry
       had put 3.71 V on XMN20 of the bias at tt before the stack fix.
       A sleep pump in the generator (38 fF from RF_P and two PMOS diodes,
       switched on by PDH) now draws VCP below the rail asleep, so VBP
       stays near its awake level. In the clean-clone run named in the
       README: onset 2.78 / 2.71 / 2.74 V, hold 2.92 / 2.87 / 3.08 V, 6 us
       after PD entry 3.12 / 3.10 / 3.08 V, asleep 3.02 / 2.85 / 3.00 V;
       row device_stress 3.122 / 3.105 / 3.080 V, met at every corner. The
       asleep case now stops at 4 mV a chunk and may stop short of the
       settled asleep level (stress_asleep_settling in signoff/pending). Its
       cost is a larger droop on a carrier loss asleep (DR-10).
   * - RV-11
     - No loop has a loop-gain run or a step response.
     - Stability not shown.
     - One bench a loop. The loop gain comes from two AC runs with a test
       current into each of two nodes of the loop, T = -Z_AB Z_BA / (Z_AA
       Z_BB), since no wire of these loops can be cut from outside its
       block; a version that held the return node at AC ground gave the
       same to 0.01 dB. Each bench adds a step transient. The generator's
       boost pull-ups went from 4 to 8 um long (doc/failures.md).
     - Rows at three corners, single runs (tt / ss_cold / ff_hot): the
       beta multiplier's largest loop gain 0.51 / 0.50 / 0.53 (under 0.71)
       with no overshoot on a 10 nA kick; phase margin of the NMOS and PMOS
       replicas 114 / 117 / 113 and 116 / 117 / 116 degrees, one boost
       turn-on after a tap kick, and the boosts' stops 20 to 40 and 29 to
       51 mV under their taps over 20 samples at ss_cold, where before the
       fix one sample stopped at 0.1 mV with 17 degrees of margin; the
       switch's gate drive 94 / 95 / 94 degrees at its plateau, its loop
       gain under 1 once fully on, one crossing of 99 % of VLOAD; the
       comparator one PG edge each way at 0.1 mV/us.
   * - RV-12
     - Three out-of-reach records stop short of the standard fixes.
     - Open rows weakly argued.
     - pg_load_margin: the falling threshold moved to about 1.25 V
       (doc/attempts/pg_load_margin-4.md). bias_release_overshoot: a
       dominant pole on pbias, an injector cut by a sense of nbias, and a
       charge kick (doc/attempts/bias_release_overshoot-4 to -6); the sense
       cut, with the release given an injector of its own, is kept.
       bias_ready_level: the level detector's copies in strong inversion
       (doc/attempts/bias_ready_level-4.md), not kept.
     - pgload, clean-clone run: lowest rail 1.351 / 1.388 / 1.332 V against 1.40 V, now
       110 / 160 / 88 mV above the falling threshold (pgfall: 1.241 / 1.228 / 1.244 V), where
       it was 64 / 114 / 32 mV; PG rose once at every corner.
       biasstart, clean-clone run: the release peak is 109 / 113 / 115 % (tt /
       ss_cold / ff_hot), so bias_release_overshoot is met; the pole gave
       231 / 204 / 287 % and the kick 454 % at ff_hot. The strong-inversion
       copies gave 93.5 to 95.1 % but raised READY at a rail of up to
       1.20 V at tt, over ready_mismatch's 1.15 V; bias_ready_level stays
       out of reach at 51 / 61 / 42 %.
   * - RV-13
     - bias_startup measures only the PD release.
     - Ramp start-up not shown.
     - biasstart counts the ramp case from the rail at which the core, with
       its start forced, carries half of its final current. XC1 holds armed
       near VSS against the rail's coupling, so the injector acts from a low
       rail (doc/attempts/bias_startup-2.md).
     - biasstart, single runs: 3.95 / 8.00 / 1.93 us, the ramp case
       2.81 / 8.00 / 0.83 us (tt / ss_cold / ff_hot).
   * - RV-14
     - The model holds only at its fitting point.
     - Model not predictive.
     - Not yet done.
     - Open: model_charge_time holds at its fitting point only
       (0.6 / 2.1 / 3.4 %, clean-clone run).
   * - RV-15
     - The drawn core has no pin shapes, boundary, ABBA rows or collector
       ring, and no antenna check runs.
     - Not placeable.
     - Not yet done; the layout was left as it is.
     - Open.
   * - RV-16
     - Documents carried figures from older runs, and a false reason kept
       pmos_tap_step out of CI.
     - Misleading documents.
     - README, datasheet and this review take their figures from the
       clean-clone run named in the README, or name their single runs;
       figures of older runs are marked as such. tapstep runs in CI at
       the three corners as row pmos_tap_step, out of reach with three
       attempts (doc/attempts/pmos_tap_step-1 to -3).
     - tapstep, clean-clone run: 73 / 41 / 67 mV (tt / ss_cold / ff_hot)
       against 50 mV, all of it in the replicas' tops; the gate taps VBN
       and VBP are back within 2 mV.
   * - RV-17
     - wakeup, pgload and wakeslept converged only by ngspice's transient
       fallback.
     - Latches could start unsettled.
     - wakeup, wakelow, wakebelow and wakeslept take a .nodeset of the
       asleep state and 1000 Newton iterations, and the sleeping macro now
       has one state (tail and VDIV held). pgload's deck says why its
       fallback is harmless: every latch has one state there, and its
       optran runs 1 ms.
     - In the clean-clone run before the bias's repairs signoff noted the transient fallback only for pgload, whose deck gives the reason. After this round's bias and generator repairs it noted wakeup, wakelow, wakebelow and wakeslept again, mostly at ss_cold. Nodesets of the new nodes cleared wakebelow at tt but cost one wakelow sample its operating point; a pull-up holding armed high asleep cleared ss_cold in single runs but broke railloop's search and iq, and was removed (operating_point_fallback in signoff/pending, doc/failures.md). iq now holds the sleep pump's two nodes at the rail in its operating point and finds its DC solution: 6.30 uA at tt, 2.41 uA of it in the bridge, against 7.45 uA from the fallback's start in the run before.
   * - DR-11
     - Some blocks' rows would not see their drawing.
     - Layout unjudged.
     - The locked limits of the seven blocks and of aalder_top are in
       signoff/; the blocks are not drawn yet.
     - Open.
   * - DR-12
     - CI would pass 120 CPU-minutes once every block is drawn.
     - CI budget.
     - Whole-macro runs end once their figures are taken; chip lets its step
       grow while the carrier is off, pgth slows its ramp at 1.42 V, and the
       carrier searches start from the runs they kept. KLU, reltol 3e-4 and
       a 1 ns step in stress were tried and not kept (doc/failures.md).
     - The clean-clone run named in the README took 110.95 CPU-minutes
       (21 min 32 s on eight cores) with the loop, rail-loop and tap-step
       rows added, against the 85 asked. model, chip, pgload, coldstart and
       wakeslept are within their lines; vce, pce, stress and the loops take
       37.7 against 16 and the mismatch group 18.8 against 16. Open as
       ci_budget_lines in signoff/pending.
   * - DR-13
     - The rail's loop through the PMOS tap, the tank and the store is
       missing from the loops.
     - Stability not shown.
     - railloop steps the EMF by +10 % and back at 2.0 V peak with 1 mA,
       and the load from 10 uA to 0.5 mA and back at 3.0 V peak, with the
       core extracted and the generator still a schematic. At a fixed field
       the link cannot carry 1 mA from 10 uA: at 3.0 V peak the rail fell
       below 0.7 V and was still falling 8 us later, and a field that
       carries 1 mA puts the pins near 3.7 V at 10 uA. The ring is the
       rail's largest retreat after its first peak against its rise to it
       (23 % for a second-order loop at 45 degrees, 100 % at none).
     - Row rail_loop_ringing at ss_cold in CI, tt and ff_hot by
       ``make railloop``. Single runs: 0 % at every corner, every step
       settling within 10 % in 4.1 to 5.6 us with no overshoot. VBP hardly
       moves within a step, so on this time scale the loop through the tap
       is open, and the rail's response is the tank's and the store's.
   * - DR-14
     - The model's phases overlap where the transistors' do not.
     - Model error at ss_cold.
     - Not yet done.
     - Open.
   * - DR-15
     - PD entry at full field was left out of the stress plan.
     - A device past its rating.
     - The stress bench's entry and asleep cases at the awake 3.0 V peak
       field.
     - See RV-10: with the sleep pump, PD entry and the asleep case stay
       at or under 3.12 V at every corner (clean-clone run named in the
       README).


Crossings
---------

``make crossings`` runs the shortest bench of each block, with the core
extracted, at corners that cross the sign-off ones: ss_hot (slow devices,
105 C, VDDL 1.08 V, rail 1.2 V, worst-case passives), ff_hot_low (fast
devices, 105 C, VDDL 1.08 V, rail 1.2 V, best-case passives), ss_cold_bcs
(slow devices, -40 C, best-case passives), ff_hot_wcs (fast devices, 105 C,
worst-case passives) and ff_cold (fast devices, -40 C, rail 3.0 V). The slow,
cold crossing is the ss_cold sign-off corner. The figures below come from one
run of that target, outside CI, after READY's detector, coldstart's ramp and
biasstart's measures were changed. The run ended SIGNOFF FAIL only because
wakeup printed nothing at the two crossings with a 1.2 V rail.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 14

   * - Figure (limit)
     - ss_hot
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_cold
   * - vce, % (at least 65)
     - 86.9
     - 88.5
     - 90.9
     - 88.4
     - 90.8
   * - vce from a wake, %
     - 88.1
     - 88.5
     - 91.1
     - 88.2
     - 90.8
   * - Carrier peak at power-good, V (at most 2.0)
     - 1.642
     - 1.648
     - 1.623
     - 1.649
     - 1.633
   * - Bias start-up, us (at most 10)
     - 3.24
     - 1.84
     - 2.75
     - 2.37
     - 2.36
   * - VLOAD while PG is low, mV (within 100)
     - 33
     - 42
     - 16
     - 42
     - 17
   * - Rail at READY on a 100 us ramp, V (biasstart)
     - 0.701
     - 0.635
     - 0.964
     - 0.647
     - 0.868
   * - Rail at READY on a 2 V/ms ramp, V (readylevel, at most 1.15)
     - 0.667
     - 0.614
     - 0.838
     - 0.565
     - 0.731
   * - Tap ratios, NMOS / PMOS side (0.57 to 0.63)
     - 0.600 / 0.600
     - 0.600 / 0.600
     - 0.600 / 0.600
     - 0.600 / 0.600
     - 0.600 / 0.600
   * - Falling threshold, V (1.2 to 1.4)
     - 1.299
     - 1.302
     - 1.301
     - 1.299
     - 1.303
   * - Wake-up, us (at most 20)
     - no wake
     - no wake
     - 9.97
     - 8.20
     - 7.67
   * - Power-down current at 3.0 V, uA (at most 1)
     - 0.078
     - 0.186
     - 0.094
     - 0.160
     - 0.081

- The asleep start of the carrier bench (RV-4) converged at every crossing,
  ss_hot included, and the wake case stays within 1.2 points of the steady
  one.
- At ss_hot and ff_hot_low the rail benches hold the rail at 1.2 V, under
  the 1.5 V power-good threshold. PG stays low there as designed, so the
  wakeup bench finds no wake-up. Wake-up needs a rail above power-good,
  which the sign-off corners hold (2.0, 1.6 and 3.0 V).
- In the first run of this target biasstart was voided at the same two
  crossings, because its load_held_off_ramp figure measured up to a PG edge
  that never came. It now takes VLOAD at every point where PG is low, and
  enters the active range at 1.19 V, so that a ramp to a 1.2 V rail still
  crosses it.
- readylevel first found no READY edge at ff_hot_wcs, because READY rose
  at a 0.565 V rail while the search began at 0.6 V. The search now begins
  at 0.4 V.
- No block stopped working and no row was missed by a figure, so no
  crossing became a sign-off row.

Mismatch and margins
--------------------

- The level shifter's power-up without VDDL (DR-8) is row ls_powerup_low:
  20 fixed-seed samples of the lsw bench's 20 us rail ramp to 1.6 V. PDH
  peaked at 0.35 to 0.38 V at ss_cold, 0.22 to 0.24 V at tt and 0.08 to
  0.11 V at ff_hot (single-bench runs), so CI runs the samples at ss_cold.
- The compensation taps (bench taps: bias, generator and extracted core
  on a held rail, read at 1 ms) have four sampled rows with 20 samples at
  each corner. taps_ratio_n and taps_ratio_p hold VBN / VCN and
  (VSTORE - VBP) / (VSTORE - VCP) to 0.57 to 0.63; the last clean-clone
  run gave 0.5985 to 0.6016. taps_level_n and taps_level_p hold the spread
  of the taps' rest level to a sigma of 15 mV, since a tap off by d moves
  each conduction drop by d; the same run gave 6.7 / 9.3 / 5.6 mV (NMOS)
  and 6.3 / 11.9 / 4.5 mV (PMOS) at tt / ss_cold / ff_hot. The PMOS tap is widest at ss_cold; its
  mirror chain (XMPM into XMND) has little headroom on a 1.6 V rail at
  -40 C. The bench also prints each pass device's current per um with its
  gate at the tap: 1.7 to 3.5 nA/um (NMOS) at tt, up to 14.6 nA/um at
  ff_hot, where the 3 V drain adds DIBL that the replica at VCN does not
  see.
- READY (bench readylevel: the bias with its next stages on a 2 V/ms
  ramp) has row ready_mismatch, the rail at READY within 1.15 V over 20
  samples at each corner. Its first run found READY stuck low in 4 of 60
  samples, which would hold the whole macro off; the level detector was
  mended (doc/failures.md), and the last clean-clone run gave 0.60 to
  0.86 V with no failure. The same bench gives bias_ready_level, which
  fell to 51 / 61 / 42 % with the wider margin (open).
- device_stress, as the stress bench read it before it took its three cases,
  kept 31 mV of margin at ff_hot (3.569 V, a PMOS pass device from drain to
  gate, read in the bench's first microsecond). With the three cases the
  asleep case misses 3.6 V at every corner; see the table above and
  signoff/pending. One PMOS input unit fewer would lower the figure by an
  estimated 80 mV (by hand) and has not been drawn.

Model
-----

The model bench (aalder/modelbench.py, row model_charge_time) finds the
corner's EMF for 2.0 V peak with the store charged, runs the whole macro from
an empty 1 nF store to PG with it, and then the block sweeps: seven rail steps,
seven rising rails, three asleep rails, a tap step and twenty bridge runs over
rail and gate offset. The figures below come from that bench in the
clean-clone run of ``.ci/run``, with the core extracted, except the CPU time,
which is from single runs.

- READY, model against transistors: 5.08 / 5.28 us (tt), 7.31 / 7.30 us
  (ss_cold), 3.27 / 3.54 us (ff_hot). PG: 6.37 / 6.70, 8.32 / 9.63 and
  6.10 / 5.77 us, so charge_error_pct is 4.8 / 13.6 / 5.7 % (13.56 % at
  ss_cold in the last run, where PG is timed at 0.9 V on a rail above
  1.8 V, against 13.57 % before). The bridge's
  fit at ff_hot has its drop V_d0 at -5.9 V with R_0 at 10 kohm, which makes
  the switch nearly linear in its headroom over the swept range.
- Each run took 4.0 / 5.5 / 4.4 CPU-minutes on its own.
- The comparator's fit at ss_cold ends at its lower bound for V_PG. The
  transistors take 2.3 us from READY to PG there, against 0.7 to 1.8 us on
  the rising rails of the sweep, which is most of the 13.6 %.
- The charge leaves the taps' rise after READY out of the model. The reasons
  and the other failures met on the way are in doc/failures.md.
