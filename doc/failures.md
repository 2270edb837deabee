# Design failures

Each entry is a failure met while building the first whole circuit, with its cause and the fix. Figures come from schematic runs at the corner named.

## Bridge standing current broke the quiescent budget
- Seen: iq at tt drew 14.2 uA, 10.9 uA of it through the bridge legs.
- Cause: the replicas ran at about 4 nA/um, and each PMOS pass device is 1000 um wide, so every leg carried its PMOS current at V_GS = V_B.
- Fix: replicas widened to 80 um (NMOS) and 100 um (PMOS), about 1 nA/um. iq fell to 7.2 uA with 3.8 uA in the bridge; VCE at tt stayed at 89.8%.

## The bridge share read zero
- Seen: the iq bench printed a bridge current of exactly 0.
- Cause: ngspice keeps no device operating values unless they are saved by name.
- Fix: the benches save the two PMOS drain currents before the run.

## Operating point started a carrier run from a negative rail
- Seen: the second run of the vce search at ss_cold began with VSTORE at -0.95 V, so the search never reached a steady state.
- Cause: with an .ic on the store, the operating point wandered through dynamic gmin stepping and settled on a false solution.
- Fix: a bench switch holds the store at its start value through the operating point and opens at 1 ns.

## Carrier runs that had not settled were accepted
- Seen: vce at ss_cold accepted a run whose rail rose by 255 mV across the 20 measured cycles, and printed 75.8%.
- Cause: the search stopped on amplitude alone.
- Fix: a run counts only when the rail moves by under 0.5% across the window; the next run starts from the last run's end.

## The generator sweep misread the PMOS tap ratio
- Seen: a rail ramp of 5 mV/us gave VBP/VCP of 0.78 instead of 0.6.
- Cause: the ramp charged C_in through R_Q, and that current loaded the tap.
- Fix: the sweep steps the rail and reads each level after 60 us.

## The PMOS taps recover slowly from a rail step (open)
- Seen: after a 1 V rail step at ss_cold, VSTORE - VCP is still 0.35 V short of its value 60 us later.
- Cause: VBP is loaded by both R_Q, whose floating gates are held by C_in to the RF nodes, and the replica's only fast path is through the 7 Mohm divider. The boost watches VBP alone, which is pulled close to its target by R_Q, so it never fires.
- Fix: none yet. Rail steps this large do not occur in the rows (the store is 1 nF), but the tap needs a lower-impedance drive. Listed in signoff/pending.
- Since then: tapstep runs in CI as row pmos_tap_step, out of reach with three attempts. Single runs with the core extracted read 79 / 45 / 68 mV (tt / ss_cold / ff_hot), all in the tops, while VBN and VBP are back within 2 mV.
- Cause, in detail: the replica holds VBP, so the current that the floating gates return through R_Q flows through the string's upper leg (about 4.4 Mohm) and offsets VCP. VCP then moves the gates again through both C_c (12 pF), and the tops settle with about R_Q*C_T + R_up*2*C_c, 80 to 95 us at tt. The RF nodes creep for tens of microseconds after each step with the carrier off, and their current through C_in lands on VCP the same way, which held VSTORE - VCP near 0.83 V at the 2.0 V rail (tapstep with more nodes saved, tt, core extracted).
- Tried since: a PMOS side scaled 2.5 times (string, replica and sink) met the row at 38.8 / 42.3 / 15.9 mV and every generator row, but moved vce at tt from 89.09 to 89.46 %. The vce runs end 6.6 us after the carrier's onset, while the PMOS tap is still recovering from it, and the faster tap recovers sooner. Two of 20 loopgen samples at tt also stopped on a timestep as the PMOS boost turned on. Not kept (doc/attempts/pmos_tap_step-4 and -5).

## PDH rose during a rail ramp without VDDL
- Seen: PDH reached 0.8 to 1.12 V on a 20 us rail ramp at every corner, which would cut the bias right where READY is needed.
- Cause: the weak reset device could not charge its latch node during the ramp while the other side rose freely.
- Fix: two 50 fF capacitors set the latch's power-up state, and the PMOS on the other side was made weaker. PDH now settles low by a 0.64 V rail at ss_cold.

## READY came late at ss, -40 C
- Seen: READY rose at a 1.07 to 1.14 V rail at ss_cold.
- Cause: the injector was too weak near threshold, and the large gate capacitance on the bias lines slowed the start.
- Fix: shorter and narrower bias devices and a short injector; READY now rises by 0.94 V at ss_cold.

## Start-up overshoot of the bias
- Seen: up to 70 uA of injection at a high rail, with READY rising during it.
- Cause: the injector's current grows steeply with V_SG.
- Fix: a 3.6 Mohm rhigh limits the injection, a copy of the core current arms the stop, and a 14 fF capacitor holds READY through the overshoot.

## READY floated on a low rail
- Seen: a false READY edge near a 0.66 V rail at ss_cold.
- Cause: no CMOS gate switches below about 0.6 V, and READY floated near half the rail.
- Fix: capacitor-held READY nodes and a skewed output inverter.

## Timestep stalls at the power-good flip
- Seen: with a 0.5 to 2 us step, about one pgth run in fifty stopped with 'timestep too small' as PG flipped.
- Cause: not found. It needs the comparator's positive feedback; the resistor model, KLU, trap integration and rshunt made no difference.
- Fix: pgth runs with a 0.2 us step, and 60 runs passed at that step.

## A measured vector hid the PG pin
- Seen: the chip bench printed PG at -1.07 V during sleep at every corner.
- Cause: the deck's helper vector for the PG threshold was named pg, and ngspice then read v(PG) as that vector (PG less half the rail).
- Fix: helper vectors in every bench end in _mid, so no node is shadowed.

## Drain-to-gate stress of the PMOS pass devices
- Seen: the stress bench at ff_hot, 3.0 V peak, gave 3.63 V from drain to gate of a PMOS pass device, over the 3.6 V rule.
- Cause: the PMOS gate swings above VSTORE by w_in times the opposite node's swing while its own drain sits near 0 V.
- Fix: the PMOS input capacitor went from 2.85 to 2.4 pF (w_in 0.28 to 0.25), which gives 3.53 V.

## Reverse charge counted the forward current
- Seen: the first plot of the PMOS currents showed 0.9 mA peaks "from the rail" at every RF peak, and the benches printed 10 to 50 pC a cycle of reverse charge.
- Cause: the kit's PSP model reports ids as a magnitude, whichever terminal acts as the drain, so the sign carried no direction.
- Fix: the carrier bench takes the direction from the voltage across the device. At tt and 100 uA the reverse charge is 1.5 pC a cycle per leg, against 7.4 pC a cycle delivered to the load.

## Timestep stalls returned with the whole macro
- Seen: the first whole sign-off run lost 7 of 60 pgth runs to 'timestep too small' at a PG flip, rising or falling, with the 0.2 us step that had passed on the comparator and divider alone.
- Cause: the same stall as above; with the rest of the macro on the rail it came more often.
- Fix: a 0.1 us step, which passed the sample that had failed, and the falling threshold moved to a bench of its own (pgfall) with no mismatch samples, so the 60 sampled runs cross one flip each.

## PCE never counted as steady
- Seen: the first whole sign-off run could not finish the pce search at tt; the rail rose by 13 to 15 mV across every window.
- Cause: at 1 mA the rail settles slowly, and 0.5% of the rail (8 mV) asked for a charge balance within 0.5% of the load current.
- Fix: a run is steady when the net charging current is within 2% of the load, or the rail moves by under 0.5%, whichever is looser. The charging is counted in the output power.

## Operating point of the asleep start at 1 mA
- Seen: the pce case that starts asleep stopped at its operating point at tt.
- Cause: no convergence with PD high and 1 mA drawn.
- Fix: a .nodeset of PDH and READY at their asleep levels for that case.

## Rows whose decks did not reach VDDL
- Seen: signoff refused bias_startup and pg_single_rise because their decks never used the corner's vdd.
- Cause: biasstart drove PDH from an ideal source instead of the level shifter, and pgload holds VDDL absent on purpose.
- Fix: biasstart now runs the whole macro with PD driven from VDDL, and prints the tap settling after READY too; pg_single_rise gives its reason for an absent VDDL.

## Layout of the rectifier core
The entries below were met while drawing aalder_rect with layout/aalder_rect.py. Each was found by signoff's DRC or LVS on the drawn core, or by the project's own rules script.

- RF_N shorted to VBN in LVS. The NMOS R_Q bias route on Metal3 overlapped the PMOS leg's RF_N collector by 0.1 um in the shared middle band. The collectors now sit on a 3 um pitch, which leaves the route 1.4 um clear.
- NWell notches (NW.b). The well was opened around every substrate marker, the pmosHV PCell's own marker included. Openings are now cut only around the dummy units' substrate ties.
- Contacts and Metal1 too close at the tap ring corners (Cnt.b, M1.b), then merged contact bars (CntB, M1.c1). Tap PCells that meet at a corner crowd each other, and the first fix overlapped the side pieces. The rings are now plain diffusion and Metal1 sides that stop 1.5 um short of each corner.
- nBuLay notches at the ntap ring corners (NBL.b). Every ntap1 PCell draws its own nBuLay. Each side of the ring now has one continuous nBuLay band.
- The rules script missed a 0.22 um gap between two wide lines, because the neighbour's own edge shielded its wide copy. The spacing is now measured unshielded, and findings are merged.
- The passing LU.b case failed at first, because its N+ area ran 2 um past the 19.5 um point. The case was moved so that it tests what its name says.

## Repairs after the first whole circuit
Figures come from single-bench runs at tt, ss_cold and ff_hot with the core extracted, unless a line says otherwise.

- PG stayed high for milliseconds after the comparator lost IBC. ALIVE discharged only by leakage. It is now the 1:1 sense current into an 8 Mohm rhigh with a weak DEAD inverter, so PG falls 1.2 to 1.6 us after IBC stops, for about 0.2 uA more of quiescent current.
- The load switch's slow turn-on stopped wakeup at its first time point ('timestep too small') at tt. The turn-on resistor sat between the switch gate and its pull-down. It moved to the pull-down's source. The macro's operating point still needs ngspice's fallback at tt.
- The rail dip at power-good did not follow the switch. With 15 kohm on VLOAD the tuned coil acts as a source of about 2.2 kohm, and the rail settles near 1.33 V at the carrier level where PG first rises. The slow switch gained only 20 to 35 mV (pg_load_margin, open).
- The bridge oscillated with the coil at ss_cold when VBP was driven by a diode replica and the VCP boost watched the resistor tap. RF_P swung from 0 to 3.1 V with no EMF. The change was reverted (pmos_tap_step, open).
- A shunt from the injector's limit node to VSS drew nbias down through the 3.6 Mohm injection resistor once the injector stopped, and the core current fell to about 1 nA. It was removed (bias_release_overshoot, open).
- The level detector alone raised READY 1.1 us after a PD release, at 286% of the final current. It is now in series with the balance detector.
- biasstart on the extracted core ran for over 10 minutes at ff_hot, against 12 s on the schematic. A bisection of the extracted wiring capacitors found that the 9 fF from RF_N to VBN alone was enough, and the crawl began after the PD pulse, when the bridge opens and the coil is left on the RF nodes alone. The rail benches had a coil with no tuning capacitor. Every bench now keeps the 128 pF tuning capacitor across the pins, as in the application, and the run takes 15 s.
- pgth stopped with 'timestep too small' in 8 of 20 samples at tt with a 1 us step, as SECOND fell at the PG flip. The default truncation tolerances ignore the comparator's few-fF second stage, so the step stayed at its maximum into the flip, and Newton then failed at every shorter retry. With `.option trtol=1 chgtol=1e-16` and a 1 us step, 120 of 120 runs passed and the nominal threshold moved by 2 uV. pgfall has the same options.
- The bridge's share read nothing on the drawn core, because the extraction renames the pass devices and merges their fingers. The carrier bench now finds them by their gate and channel nets, and iq and pdcurrent take the bridge's share from its own rail pin.
- The asleep start of the carrier bench needed gmin stepping at ss, 105 C after singular-matrix warnings in the divider string. It now takes nodesets from a 150 us transient with PD high and the carrier off.
- wakeslept ran at 2.41 V peak asleep instead of 2.0 V. With its gain corrected to 14.5, wake from sleep at ss_cold went from 4.1 to 17.0 us against 20 us, most of it the slower switch turn-on.
- A coldstart run whose PG never rose ran to 450 us and ended in errors that named no cause. It now stops once the carrier passes 2.0 V peak and prints that PG never rose.

## Mismatch runs of the taps and READY
Figures come from single-bench runs (`signoff sim ... --samples 20`) at tt, ss_cold and ff_hot with the core extracted.

- READY stayed low for good in 4 of 60 mismatch samples of readylevel (1 at tt, 3 at ss_cold), and in 4 of 20 samples of the taps bench at ss_cold, so the generator and the load switch never started. The level detector's pull-up exceeded XMN25's sink by only about 11 % at the final current, while its 8 to 32 um2 copies mismatch by about 4 mV, some 15 % of current at -40 C. Doubling to quadrupling the copies' areas alone left 1 of 20 samples stuck at ss_cold; with fourteen legs in XR4 as well, 0 of 60 failed and READY came at a rail of 0.60 to 0.86 V. READY now rises at 42 to 61 % of the final current (bias_ready_level, open).
- The taps bench read the PMOS side's ratio as 0.65 at 150 us. VCP carries 19 pF on the 11 Mohm string and was still settling, and the displacement current of the 20 C_c units pulled the tap. Read at 1 ms the ratio is 0.599 to 0.601. Moving the PMOS string into an n-well, tried first on the guess of a bulk effect in rhigh, changed nothing and was reverted.
- readylevel found no READY edge at fast devices, 105 C and worst-case passives, because READY rose at a 0.57 V rail and the search began at 0.6 V. It now begins at 0.4 V, where READY is still held low at every corner.
- biasstart voided its run at the crossings with a 1.2 V rail twice: first because load_held_off_ramp measured up to a PG edge that never comes, then because the rail never crossed 1.2 V exactly. VLOAD now counts while PG is low, and the active range is entered at 1.19 V.

## CI cost
- coldstart with `option reltol=1e-3` ran in 168 s against 925 s at tt, and printed a carrier of 1.635 V at PG against 1.631 V, but PG came at 53 us instead of 121 us: the rail's charge is the small difference of large forward and reverse currents, and the looser tolerance moved it. The bench keeps reltol 1e-4.
- coldstart's EMF used the gain of 15 from an older vce bench, so the pins started near 1.4 V and rose at about 1.9 V/ms instead of 1.5 V at 2 V/ms, and PG came at 121 us at tt. With the gain of 14.05 that the bench itself shows at PG, PG comes at 69 / 65 / 85 us (tt / ss_cold / ff_hot), the carrier at PG reads 2, 8 and 1 mV higher, and the bench costs about 40 % less.

- Tried for CI time on single chip runs at tt from a clean-clone run's deck: KLU instead of Sparse 1.3 read the same figures to six digits in 6 % less CPU time, but iq's operating point then failed with singular-matrix warnings and its transient fallback read 7.46 instead of 6.30 uA, so Sparse stays. reltol 3e-4 cut chip's CPU time by 31 % but moved VLOAD at the end by 1 % and the rail by 16 mV, and coldstart's time to PG from 28.9 to 24.0 us. A 1 ns step in the stress runs instead of 0.5 ns saved 30 % and read the settled hold 0.9 % higher. None was kept. A 20 ns step ceiling in chip, whose truncation error keeps the step under 1 ns while the carrier runs, read the same figures in 6 % less time and was kept.
- The railstep sweeps of the model with the default truncation tolerance took half the time, but two of fourteen runs at tt ended short of their stop time with no error and no PG edge, so `trtol=1 chgtol=1e-16` stays.

- After the bias's repairs the stress search at ss_cold took three runs instead of one and ended on another state, and the asleep run then did not settle within its 60 us at 2 mV a chunk, so the bench failed. Given 250 us, the run settled at 115 us: the sleep pump keeps moving the PMOS taps and gates asleep, and the rail follows at about 1 mV/us. Its worst pair read 3.14 V in the first microseconds, fell to 2.92 V and rose again to 3.05 V at 115 us. The asleep run now stops at 4 mV a chunk, near 26 us at ss_cold, where it read 2.85 V against 3.10 V at PD entry. It can stop short of the settled asleep level, which is open in signoff/pending (stress_asleep_settling).

## The model and its charge time
Figures come from single runs of the model bench (`signoff sim signoff/aalder.toml model --corner C`) with the core extracted, unless a line says otherwise.

- A Thevenin tank with a real source resistance left 63 mV rms between the fitted and the simulated pins' peak. The tank is detuned by the pins' own capacitance, so its source impedance is complex. With the in-phase and quadrature parts of the bridge's input current at the carrier, the fit of G, R_th and X_th leaves 0.5 to 1.3 mV rms, with about 610 + j810 ohm at every corner.
- A closed-form switch with a sharp conduction window (R_on, a threshold that the gate offset lowers) missed the output current by 100 to 300 uA near the rail's end point. A smooth switch, a softened headroom over an on-resistance, with the drop and the resistance moving with gate offset and rail, fits the forward current within the weight of 10 uA plus 3 %. The reverse charge is fitted apart, square law in the gate drive.
- The passive bridge delivered about 110 uA between a 1.2 and a 1.5 V rail in the sweep but about 160 uA in the transistor charge. During a fast charge the RF mean rises with the rail and couples w_in into each floating gate, which R_Q drains only over about 10 us, so the gates sit 0.12 to 0.19 V above their taps. The bridge sweep now takes the gate offset as an input (taps from sources), and the model carries that lag.
- The bias start-up as a fixed delay after a READY level missed READY in the charge by microseconds. As a progress integral of dt over the start-up time at the present rail, fitted on rail steps and on charge-shaped rails, it places READY within 0.2 us (5.08 against 5.28 us at tt).
- The comparator is slow, and decides later the longer it was held low. An integrator of the overdrive, with a floor and a start at a share of the bias's progress, fits the sweeps within 1.3 to 2.8 % rms. At ss_cold the fit runs into its lower bound for V_PG (1.2 V), which makes it a delay rather than a threshold, and the charge's 2.3 us from READY to PG is still longer than any sweep shows: the model comes 13.6 % early there.
- A bridge sweep at fixed gate offsets of 0 to 0.6 V was dominated by reverse conduction at ff_hot, where V_B is 0.25 V, and the forward fit failed. The offsets are now shares of the corner's V_B plus the lag.
- With the taps' rise after READY in the charge, the model was 24 % (and, before the reverse fit was rescaled, 67 %) slow at ff_hot. In that transistor run the NMOS taps overshot to 0.38 V while the PMOS side trailed at 0.25 V, and the bridge kept delivering what the symmetric sweep shows at the lag alone. The charge now leaves the rise out until PG, which moved tt from -6.7 to -4.8 % and ff_hot from 24 to 6.6 % in single runs. With the bridge fit's bounds on its drop widened from 3 to 6 V, ff_hot reads 5.7 % in the clean-clone run.
- The fit of the reverse charge failed at ss_cold, where most points lie between 1e-24 and 1e-15 C. Points under 1 fC a cycle are left out, and Q_0 is fitted as its logarithm from six starts.
- Two `signoff sim` runs of the same bench at different corners share one run folder, which each empties first, so the second wiped the first. Parallel corners now get `--out`.
- The first records run failed its bridge fit: over 0.6 to 3.1 V peak the one switch form leaves 3.5 of the weight, above the charge bench's bound of 3. The records bench allows 6 and prints the rms, and the datasheet shows transistor points beside each curve. Its second run stopped at the transistor charge at 1.8 V peak, where PG never rose within 40 us; such a point is now printed as missing.
- The sign-off run read each out_of_reach entry as a file name, and the three rows with their attempts written inline came out as errors. The attempts are now files in doc/attempts.

## PD entry at full field, wake-up and the main command
Figures come from single-bench runs (`signoff sim signoff/aalder.toml BENCH --corner C`) with the core extracted, unless a line says otherwise.

- `make chip` on a fresh clone stopped at once for want of the extraction: the chip, bench, record and plot targets did not depend on it, and now do. Its first progress loop, which halts the chip run at every simulated microsecond and resumes it, ran one resume past the last point, and ngspice then started the run again from 0 us. The loop now counts whole microseconds and ends at the bench's 62 us.
- With the stress bench's three cases, PD entry at the field that gives 3.0 V peak awake put 3.71 V across XMN20 of the bias at tt, 8 ns after the PD edge. PDH discharges the three gates of READY's NMOS stack at once, and their fall kicked the stack's two inner nodes, which nothing else holds, to -1.04 V while readyb rose to the 2.78 V rail. XMN31 and XMN32 now hold those nodes at VSS while PDH is high: -0.10 V at the same edge, and PD entry at tt then peaked at 3.21 V.
- The PMOS taps held at VSTORE while asleep let the floating gates rise with the pins asleep, so the generator was changed to leave VBP and VCP on a chain of four long NMOS diodes below the rail while disabled. A DC sweep of the generator alone puts them only 0.09 / 0.11 V under a 3.0 / 3.25 V rail at ff_hot, and the chain's nanoamperes take milliseconds to bring them there, so the taps stayed near their awake level for the whole of each asleep run. The figures then hung on the starting state: the asleep stress at ff_hot read 3.556 V in a single run and 3.865 V in the clean-clone run and in a single run of the same tree; the power-down current at ff_hot read 0.56 uA in one run and 15.4 uA, 15.2 of it in the bridge, in the clean-clone run; vce at ss_cold never settled within 8 runs (drift 9 mV against its window); and a 20 us carrier loss 4 us after PD entry drooped the rail by 220 mV at tt (chip), against 3.9 mV before, because the bridge was still compensated. With the generator as before and the other changes kept, vce at ss_cold settles (91.0 %) and the asleep stress at ff_hot is 3.779 V in a single run, so the generator was restored and device_stress is listed as open in signoff/pending.
- A single limited gate current made the switch's turn-on 6.7 us of a 15.6 us wake-up at ss_cold. The fast pull to the plateau took the gate there in 0.36 us, but the ramp from 10 to 90 % of VLOAD still took 5.5 us. With the pull-down resistor halved to 0.9 Mohm the switch takes 4.0 us at ss_cold.
- The comparator's tail floated while asleep, at 0.31 V at tt and 0.55 V at ss_cold from leakage alone, and the wake-up depended on that level: one of four mismatch samples of wakelow found no operating point, and with `.option rshunt` pulling the tail to VSS the same sample took 20.4 us. The tail is now held at VSS while asleep, which gives the sleeping macro one operating point but took 8 us from READY to PG at ss_cold, as 250 nA charged about 1.2 pF of tail and wells from -0.5 V.
- That -0.5 V came from VDIV falling from the rail at a release through the pair's gates, with the divider cut at its foot. The divider is now cut at its top, so VDIV rests at VSS and rises at a release, and the tail gets eight extra units while DEAD is high.
- Those two changes made the pair read a rail of 1.45 V, under the 1.5 V rising threshold, as above it at every corner (wakelow at vlow=1.45): the tail's fast rise kicked VDIV to 0.88 V through the pair's gates, FIRST charged before the mirror's copy sank, and the divider's hysteresis then held PG high and closed the switch. The committed circuit kept PG low there. A capacitor of 1 pF on VDIV, half the boost and a gain stage skewed to half its current each left PG rising. The comparator now holds FIRST tied to MIRROR and SECOND high for about 1.5 us after DEAD falls; PG stays under 0.2 mV at 1.45 V at every corner (new row wake_below_threshold) and at 1.485 V, and wake-up at ss_cold takes 12.2 us.
- Holding FIRST at VSS for that delay instead of tying it to MIRROR kept PG low at 1.45 V, but FIRST then had to rise from VSS on 20 mV of overdrive, and wake-up at ss_cold took 14.1 us, with 15 of 20 mismatch samples of wakelow not waking within 22 us.
- Moving the falling threshold from 1.30 to about 1.25 V (the hysteresis switch at the fourth unit) put the tap-one-unit-low fault's falling threshold near 1.40 V, on the edge of pg_falling's window, so that fault is now caught by pg_threshold, where it puts the rising threshold near 1.67 V.
- biasstart stopped with 'timestep too small' at tt as PG flipped on its rail ramp, the stall of the power-good flip noted above, which came back with the stronger hysteresis step of the fourth unit. With its step held to 20 ns instead of 50 ns it passes at every corner; 10, 20 and 30 ns all passed at tt.

## The sleep pump on the PMOS taps
Figures come from single-bench runs (`signoff sim signoff/aalder.toml BENCH --corner C`) with the core extracted, unless a line says otherwise.

- Asleep at the field that gives 3.0 V peak awake, the PMOS taps held at VSTORE let each PMOS floating gate ride 0.25 of the swing above the rail, 3.83 / 3.83 / 3.78 V from drain to gate in the clean-clone run before this change. The generator now has a charge pump from RF_P (38 fF of cap_cmim and two PMOS diodes) that moves charge out of VCP into the rail while PDH is high, and the PMOS replica returns it, so VBP stays near its awake level asleep. With it the PD entry and asleep cases read 3.14 / 3.15 / 3.30 V in single runs of the first, switch-free pump.
- A first cut with a PMOS switch in series with the pump, opened by READY, left ngspice with no operating point, because only leakage defines the nodes between the switch and the diodes.
- The PMOS pulls that held VBP and VCP at VSTORE whenever READY was low held them against the pump asleep. Taken out, the macro's operating point failed and the taps' start changed. They now sit in series with PMOS devices that PDH opens, so they act only while the bias starts awake.
- Awake the switch-free pump added its current to XMNP's 150 nA sink, so the PMOS taps moved with the carrier's amplitude. The model's carrier search at ff_hot then found no steady run in 8 (the rail drifted 14.6 mV across the window at every EMF, full local sign-off run), and vce's search took more runs. A PMOS switch that PDH's inverse closes (XMPUS) now keeps the pump off awake; the model's search at ff_hot then settled in its first run (model 3.48 %).
- With that switch the carrier runs, iq and the stress entry run found no operating point, or only by the transient fallback, where a nodeset on the pump's two nodes was tried. Holding them at the rail in the operating point (.ic), where a long rest leaves them through leakage, gives the DC solution. In iq this also removed the transient fallback listed before, and the figure is 6.30 uA at tt, 2.41 uA of it in the bridge, as before the wake-up changes, against 7.46 uA from the fallback's start.
- The chip run now ends soon after VLOAD is on again. In the full local sign-off run it gave no value at ss_cold and ff_hot, because its measure of VLOAD at the run's last point lay outside the run by rounding. It is now taken 10 ns earlier.
- A looser reltol of 1e-3, as the stress runs use, was tried on the other benches for CI time. Where the carrier runs it moved the figures (coldstart's PG at 18.1 us instead of 38.8 us at tt, wakeslept's rail asleep 1.94 V instead of 1.74 V), and one of 15 pgth samples at ss_cold found no rise at all; the benches keep 1e-4.
- The clean-clone run after the pump's switch took 133.8 CPU-minutes, and its stress search at ff_hot found no operating point with 1000 Newton iterations and PG and VLOAD set at the rail, though the same deck found it with the default 100, without those two nodesets, or with more gmin steps. The carrier runs now repeat a run that finds no operating point with each of those in turn, and print the retry that served.
- For CI time the whole-macro decks with the carrier running (chip, coldstart, pgload, wakeslept) take the trapezoidal rule instead of gear. Rerun from the decks of that clean-clone run, their figures moved by at most 1.3 % (wakeslept's rail at the release) and the runs took about a quarter less CPU time side by side (coldstart at tt 113 against 151 s, pgload 150 against 203 s). The stress runs gained nothing from it at their reltol of 1e-3 (405 against 413 s at tt), and the carrier searches 10 to 19 %, not taken, as it would move vce, pce and the model's fit.
- In the clean-clone run at 118.9 CPU-minutes the model's charged search at tt took six runs. With no load its amplitude jumps with small changes of EMF and starting rail (0.1440 V of EMF gave 1.966 V at the pins, 0.1433 V gave 1.990 V). The model and pce searches now start from the EMF and rail of the runs that they kept there, and the next clean-clone run took 110.6 CPU-minutes with the same figures.

## Bias start-up on rail ramps
Figures come from single-bench runs (`signoff sim ... --corner C`) with the core extracted where the bench holds it, unless a line says otherwise.

- biasstart counted the ramp's start-up from a 1.19 V rail, which READY always came before, so bias_startup saw only the release. The ramp case now counts from the rail at which the core, with its start forced, first carries half of its final current. A DC sweep of a second bias in the deck, run down from the bench's rail, gives 0.709 / 0.798 / 0.635 V (tt / ss_cold / ff_hot), and the ramp's start-up reads 4.7 / 11.8 / 0.85 us. At ss_cold the time seemed to be the 16 mV/us ramp lifting the starved core to READY's level.
- The ramp's start-up at ss_cold was not the core's headroom or READY's levels: a DC sweep of the forced core raises READY from a 0.80 V rail. The rail couples about 8 fF onto armed, which lifted it against XC1's 37 fF to 0.145 V at a 0.8 V rail. XMP12, near its threshold at ss and -40 C, then injected 30 nA into about 0.7 pF of nbias, and the core took off only near a 0.87 V rail. A wider XMP12 coupled more and gained nothing. XC1 is now about 150 fF, armed stays near 0.05 V, the core takes off near 0.79 V, and the ramp's start-up reads 2.81 / 8.00 / 0.83 us (doc/attempts/bias_startup-2.md).
- On a 2 ms ramp at ff_hot (biasramp) armed follows the rail from about a 0.3 V rail while IBC is near 0.1 nA, so leakage stops the injector before the core starts. The core starts from its own leakage and READY rises at a 0.613 V rail, the same in the committed and the changed cell.
- Cutting the injection by a sense of nbias on armed itself stopped it on the 100 us ramp before the core could hold its current, and READY never rose at tt and ss_cold. The release now has an injector of its own, so the ramp's injector keeps its stop from the core's copy alone.

## The generator's boost stopped too close to its tap
Figures come from single runs of loopgen and biasstart (`signoff sim`), schematic blocks with the core extracted.

- The NMOS boost relaxed into an oscillation in pgth mismatch samples at ss_cold (VCN swinging 144 mV peak to peak in one). At ss and -40 C the string takes about 60 % of XMPN's current, so XMRN carries 29 nA, and XMSNL's 0.5/4 um pull-up gave 18.6 nA. The boosts therefore stopped only 10 (NMOS) and 16 mV (PMOS) under VB, and over 20 mismatch samples the NMOS stop was 0.1 to 19 mV. In the 0.1 mV sample the boost sat at its trip at rest and the NMOS loop kept 17 degrees of phase margin.
- XMSNL and XMSPL are now 0.5/8 um. The stops are 30 / 71 / 123 mV (NMOS) and 41 / 73 / 108 mV (PMOS) at ss_cold / tt / ff_hot, 20 to 40 and 29 to 51 mV over 20 samples at ss_cold, with at least 97 degrees of phase margin. The boost acts about 2 us later, so the taps settle within 50 mV after READY in 3.5 instead of 2.4 us at tt and 7.9 instead of 6.3 us at ss_cold. taps and pgth did not move.
- The generator's operating point at ss_cold failed from the default start, and the transient fallback left the taps unsettled (ratio 0.67 instead of 0.60). loopgen sets nodesets near the ss_cold levels, the boosts' inverters at rest and `rshunt=1e13`; `rshunt=1e11` also converged but moved the PMOS ratio by 1 %. Every `alter` makes the next operating point start from scratch, so the deck runs its own `op` after each.
- With the longer pull-ups the vce search at ss_cold found no steady run in eight (clean-clone run at faba2b5). Each run starts its taps from the DC operating point, and the carrier's onset pulled VSTORE - VBP from about 0.55 to 0.23 V. The boost, which now stops 40 mV short, left the rest to the slow tops, so the rail rose and fell back, and every 90-cycle run drifted 14 to 17 mV over its last 20 cycles against the 8 mV allowed. Carrying the taps' means into the next run's .ic made the pce search at tt wander instead, since the tops' means are not their settled levels. A run that has not settled is now followed by one twice as long, and at ss_cold the second, 180-cycle run drifted 3.4 mV and read 91.11 % (single run).

## The wake benches' asleep operating point
Figures come from single runs (`signoff sim`) and the clean-clone runs named, schematic blocks with the core extracted.

- In the clean-clone run at 2a188b4 signoff noted that wakeup, wakelow, wakebelow and wakeslept reached their operating point only by ngspice's transient fallback, mostly at ss_cold, where the run before the bias's repairs noted pgload alone. Both repairs of this round broke it: with the old bias and the new generator wakebelow fell back at tt, and the new bias alone fell back at ss_cold. The boosts' inner nodes had no nodeset, and armed, no longer reset by PDH, floats asleep.
- Nodesets of the boosts' and the bias's new nodes in the four benches cleared wakebelow at tt but not at ss_cold, and in the clean-clone run at 6cb51f5 one wakelow sample at ss_cold then found no operating point at all, so they were removed.
- A minimum PMOS that held armed high asleep cleared wakebelow, wakeup and wakeslept at ss_cold in single runs, but in the clean-clone run at 442400a railloop's search at ss_cold then found no run within 2 % of 2.0 V and iq fell back, so it was removed. In those single runs the wake-up times read longer than from the fallback's start (wakeup 15.99 against 11.39 us, wake_from_sleep 16.37 against 10.28 us, wakeup_low_rail up to 18.6 against 16.4 us at ss_cold), all under 20 us. The figures in CI therefore still come partly from the fallback's start (operating_point_fallback in signoff/pending).
- The wake benches' asleep operating point leaves the bias's armed node low, where a macro that has run keeps it at the rail, so at the release the ramp injector helps the release injector and READY comes early. In single runs at f199f31 whose decks start armed at the rail, wakeup read 15.99 against 11.39 us (READY 7.82 us after the release), wake_from_sleep 16.37 against 10.28 us and wakeup_low_rail 14.27 to 18.43 against 10.43 to 16.36 us at ss_cold. Decks that wake, run and sleep the macro first read within 0.05 us of these. The README and datasheet give these longer figures for ss_cold.
