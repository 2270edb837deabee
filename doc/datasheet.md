# AALDER datasheet

AALDER rectifies a 13.56 MHz carrier from a coil onto a storage rail, VSTORE, and switches that rail to the sensor supply, VLOAD, once power-good has risen. Its pass devices have quasi-floating gates whose threshold is cancelled by a replica-derived compensation voltage, so the bridge conducts over most of each half cycle with no threshold drop. PD puts the macro to sleep: bias, comparator, divider and compensation are cut and the load is switched off, while the bridge still charges the store passively.

The rectifier core (pass devices, control capacitors and R_Q) is drawn and extracted, and every figure below is simulated with that extraction in ngspice, with the kit's models. The other blocks are schematics with estimated wire loads. signoff labels the rows of the macro's configuration "on the schematic" because of those blocks. The run of each figure is named beside it. Figures of the model (aalder/model.py) are marked as such, in the model section and in the records plots.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| RF_P, RF_N | analog in | 0.8 to 3.0 V peak differential | coil terminals, with the tuning capacitor outside the macro |
| VSTORE | supply out | 0 to 3.0 V | storage rail, for a 1 nF storage capacitor or more |
| VLOAD | supply out | VSTORE when on | switched sensor supply, at most 100 pF of decoupling |
| VSS | ground | 0 V | substrate and ground |
| PD | digital in | VDDL logic, high is sleep | power-down |
| VDDL | supply in | 1.08 to 1.32 V, or absent | supply of the PD driver |
| VREF | analog in | 0.6 V | power-good reference, from a source of up to 10 kohm |
| PG | digital out | VSTORE logic | power-good |

VDDL and the logic that drives PD must stay powered throughout sleep, from a supply other than VLOAD. If they are supplied from VLOAD, sleep opens the load switch, VDDL collapses with VLOAD, and the level shifter then resets PDH low, which wakes the macro again. Without VDDL the macro never sleeps, which is the state needed at cold start.

VLOAD may carry at most 100 pF. With 15 kohm and 100 pF on VLOAD power-good rose once at every corner (row pg_single_rise, clean-clone run, core extracted). With 200 pF the rail touched the falling threshold at ff_hot in a single pgload run of an earlier version, when that threshold was 1.30 V.

## Operating conditions

| Condition | Range | Note |
|---|---|---|
| Carrier at the pins | 0.8 to 3.0 V peak differential, 13.56 MHz | below about 1.3 V peak the rail stays under 1.2 V and only the passive path acts |
| Coil and tank | 1 uH, 4.3 ohm (Q = 20), 128 pF across the pins | the benches' coil; the tank is detuned to 13.56 MHz by the pins' own 2.4 to 2.6 pF |
| Storage capacitor on VSTORE | 1 nF or more | every figure is for 1 nF |
| Capacitance on VLOAD | at most 100 pF | see the pin notes above |
| VDDL | 1.08 to 1.32 V, or absent | must stay powered through sleep, from a supply other than VLOAD |
| VREF | 0.6 V from at most 10 kohm | sets the 1.5 V rising threshold |
| Temperature | -40 to 105 C | |

## Absolute maximum ratings

Beyond these the macro may be damaged. Operation is specified only under the operating conditions above.

| Rating | Value | Source |
|---|---|---|
| Carrier field, awake | the EMF that gives 3.0 V peak at the pins with the macro awake and no load | the specification's largest carrier; stress bench, onset and settled hold at every corner in the clean-clone run |
| Carrier field, asleep | the same EMF; asleep the pins then sit at about 2.85 to 2.94 V peak | stress bench, PD entry and asleep case in the clean-clone run, core extracted: at most 3.17 V on any device at every corner |
| Voltage across any pair of terminals of any device | 3.6 V | the specification's limit for the sg13_hv devices, row device_stress |
| VDDL | 1.32 V | the top of the corner range (1.2 V +10 %) at which the level shifter's sg13_lv input inverter is simulated; not simulated above it |
| PD | 0 V to VDDL | PD drives the gates of that sg13_lv inverter, whose supply is VDDL |
| VREF | 0 to 3.6 V | VREF drives the gate of an sg13_hv_pmos of the comparator's input pair, whose drain sits near VSS; not simulated beyond 0.6 V |

## Operation

From an empty rail only the passive bridge (aalder_coldstart) conducts. The bias starts on the rising rail and raises READY once its core current has reached its level and its loop has balanced. The compensated bridge then lifts the rail, and power-good rises at 1.5 V. The load switch closes when PG and READY are high and PDH is low. Its gate is first pulled quickly from the rail to about one switch V_SG below it, until a copy of the switch's fingers conducts more than a small sink; then a limited current (0.9 Mohm of rhigh) with 1 pF of Miller capacitance to VLOAD ramps VLOAD over about 2.4 us at tt and 4.0 us at ss_cold (switch_us of single wakeup runs, core extracted), instead of sharing the store's charge at once.

Power-good has hysteresis. The divider shorts 4 of its 15 upper units while PG is high, so PG falls at about 1.25 V, above 1.2 V. If the comparator loses its bias current while enabled, PG falls within about 2 us (row comp_bias_loss).

In sleep the NMOS taps are pulled to VSS, so the NMOS floating gates return to an off level through R_Q. The PMOS taps are left to a sleep pump, in which a 38 fF capacitor from RF_P and two PMOS diodes draw charge out of VCP into the rail while PDH is high. The PMOS replica returns that charge, so VBP stays near its awake level and the PMOS floating gates do not ride above the rail at full field. Awake a switch keeps the pump off, and with no carrier it is idle and the PMOS taps rest at VSTORE. The PMOS side therefore stays compensated asleep while the carrier runs. The divider is cut at its top, so VDIV rests at VSS, and the comparator's tail is held at VSS, so the sleeping macro has one state. Wake-up takes the level shifter, the bias start, the comparator's decision and the switch's ramp in turn. At a release the comparator's tail gets eight extra units until IBC is sensed, and the comparator holds its first stage tied to its mirror for about 1.5 us more, so that a rail between the two thresholds, where sleep has left PG low, keeps PG low (row wake_below_threshold).

## Characteristics

Every figure below is from the clean-clone run of `.ci/run` that the README names (`make test`: `signoff run` on signoff/aalder.toml and signoff/aalder_rect.toml), with the core extracted, unless a row names another run. The corners are tt (27 C), ss_cold (-40 C, slow devices, worst-case passives) and ff_hot (105 C, fast devices, best-case passives). Where three values are given they are tt / ss_cold / ff_hot.

| Parameter | Conditions | Value | Limit | Bench |
|---|---|---|---|---|
| Voltage conversion efficiency | 1.8 V peak, 100 uA from VSTORE | 89.1 / 91.1 / 87.9 % | at least 65 % | vce |
| Voltage conversion efficiency, drawn-core configuration | as above, signoff/aalder_rect.toml | 89.1 / 91.1 / 87.9 % | at least 65 % | vce |
| Power conversion efficiency | 2.0 V peak, 1 mA from VSTORE | 79.9 / 78.9 / 77.5 % | at least 55 % | pce |
| Carrier peak at power-good, cold start | empty rail, quiescent load, carrier from 1.60 V peak at 3 V/ms | 1.650 / 1.657 / 1.656 V | at most 2.0 V | coldstart |
| Rising power-good threshold | 20 mismatch samples a corner | 1.496 to 1.516 V | 1.44 to 1.56 V | pgth |
| Falling power-good threshold | nominal | 1.241 / 1.228 / 1.244 V | 1.2 to 1.4 V | pgfall |
| Active quiescent current | 2.0 V rail, tt, carrier off | 6.26 uA, 2.41 uA of it in the bridge | at most 10 uA | iq |
| Power-down current | 3.0 V rail, ff_hot | 0.166 uA | at most 1 uA | pdcurrent |
| Power-down current | 3.0 V rail, tt | 0.074 uA | at most 0.1 uA (stretch) | pdcurrent |
| Wake-up, PD release to VLOAD at 90 % | rail held at 2.0 / 1.6 / 3.0 V | 7.75 / 15.99 / 3.50 us, ss_cold from a macro that ran before its sleep (single run at f199f31, schematic with the core extracted). The CI run's start reads 11.39 us. | at most 20 us | wakeup |
| Wake-up on a low rail | rail held at 1.52 V, ss_cold, 20 mismatch samples | 14.27 to 18.43 us from a macro that ran before its sleep (single run at f199f31, schematic with the core extracted). The CI run's start reads 10.43 to 16.36 us. | at most 20 us | wakelow |
| PG after a release between the thresholds | rail held at 1.45 V | at most 0.09 mV | at most 0.1 V | wakebelow |
| Wake-up from a rail left by sleep | 2.0 V peak, 15 kohm and 100 pF on VLOAD | 5.94 / 16.37 / 4.09 us, ss_cold from a macro that ran before its sleep (single run at f199f31, schematic with the core extracted). The CI run's start reads 10.28 us. | at most 20 us | wakeslept |
| Largest voltage on any device, carrier onset | EMF for 3.0 V peak awake, ramped in over 20 us onto an empty rail | 2.78 / 2.71 / 2.74 V | at most 3.6 V | stress |
| Largest voltage on any device, settled hold | same EMF, awake, no load | 2.92 / 2.87 / 3.08 V | at most 3.6 V | stress |
| Largest voltage on any device, 6 us after PD entry | same EMF | 3.12 / 3.10 / 3.08 V | at most 3.6 V | stress |
| Largest voltage on any device, asleep | same EMF, asleep until its checks move under 4 mV in 20 cycles; pins at 2.87 / 2.85 / 2.86 V peak | 3.02 / 2.85 / 3.00 V | at most 3.6 V | stress |
| VLOAD before power-good | empty rail, 15 kohm on VLOAD | 9.2 / 9.5 / 11.9 mV | within 0.1 V of 0 V | chip |
| PDH on a rail ramp without VDDL | 20 us to 1.6 V, 20 mismatch samples, ss_cold | 0.34 to 0.37 V | at most 0.5 V | lsw |
| PG after the comparator's bias stops | PG falling from IBC loss | 1.96 / 2.16 / 1.64 us | at most 5 us | biasloss |
| Rail at READY | 2 V/ms rail ramp, 20 mismatch samples a corner | 0.70 to 0.73 / 0.80 to 0.84 / 0.61 to 0.62 V | at most 1.15 V | readylevel |
| Bias current at READY, against its final value | 2 V/ms rail ramp | 51 / 61 / 42 % | at least 85 %, unmet | readylevel |
| Spread of the taps' rest level | sigma of 20 mismatch samples, NMOS / PMOS side | 4.4 / 7.7 / 3.4 mV, 5.7 / 9.7 / 4.2 mV | at most 15 mV | taps |
| Tap ratios VBN / VCN and (VSTORE - VBP) / (VSTORE - VCP) | 20 mismatch samples a corner | 0.5985 to 0.6016 | 0.57 to 0.63 | taps |
| Lowest rail after power-good | 15 kohm and 100 pF on VLOAD | 1.351 / 1.388 / 1.332 V | at least 1.40 V, unmet | pgload |
| Rail droop over a 20 us carrier loss asleep | chip bench, 1 nF store | 251 / 171 / 265 mV | none | chip |
| Charge time, model against transistors | 1 nF from 0 V to PG, one EMF a corner for 2.0 V peak | 0.6 / 2.1 / 3.4 % | at most 15 % | model |

The drawn core adds 87 fF of wiring to each NMOS floating gate and 166 fF to each PMOS floating gate, which the carrier bench prints from the extraction (fgn1_wiring_ff, fgp1_wiring_ff).

## Stability and start-up

The macro has five feedback loops, and each has rows at tt, ss_cold and ff_hot. The figures below come from the clean-clone run that the README names, except where a line names single runs. The four inside the blocks run on their block with its next stages as loads. Their loop gain comes from two AC runs with a test current into each of two nodes of the loop, so that no wire is cut and the loading stays as it is, and each bench adds a step transient. The fifth, the rail's loop through the PMOS tap, the tank and the store, is shown by steps of the whole macro with the carrier running.

| Loop | Figure | tt / ss_cold / ff_hot | Limit | Bench |
|---|---|---|---|---|
| Beta multiplier, a positive loop | largest loop gain from 1 Hz to 1 GHz, started, injector in | 0.51 / 0.50 / 0.53 | at most 0.71 | loopbias |
| NMOS and PMOS replicas with their boosts | phase margin, taps settled | 114 / 117 / 113 and 116 / 117 / 116 deg | at least 45 deg | loopgen |
| Boosts' stop under their taps | 20 mismatch samples, ss_cold | 20 to 40 mV and 29 to 51 mV | at least 15 mV | loopgen |
| Load switch's gate drive | phase margin at its plateau, 15 kohm and 100 pF on VLOAD | 94 / 95 / 94 deg | at least 45 deg | loopsw |
| Comparator with its hysteresis | PG edges as the rail crosses each threshold at 0.1 mV/us | 1 each way | exactly 1 | loopcomp |
| Rail through the PMOS tap, tank and store | rail's retreat after its first peak, against its rise | 0 % at ss_cold | at most 20 % | railloop |

Fully on, the switch's loop gain stays under 1 at every frequency. Each boost turns on once after a kick of its tap. The rail's steps are +10 % and -9 % of the EMF at 2.0 V peak with 1 mA, and 10 uA to 0.5 mA and back at 3.0 V peak. No fixed field in the specified range carries a step from 10 uA to 1 mA: at 3.0 V peak the rail fell below 0.7 V, and a field that carries 1 mA puts the pins near 3.7 V at 10 uA. Every step settled within 10 % in 4.1 to 5.6 us with no overshoot at every corner (`make railloop`, single runs). Within a step VBP hardly moves, so on that time scale the loop through the tap is open and the rail follows the tank and the store. These benches run with the core extracted and the generator, like the other blocks, as a schematic.

The beta multiplier is the macro's one self-biased block. On a 100 us rail ramp its start-up counts from the rail at which a copy of the core with its start forced first carries half of its final current (a DC sweep in the same deck), and after a PD release from the release, in both cases up to READY.

| Start-up | Conditions | tt / ss_cold / ff_hot | Limit | Bench |
|---|---|---|---|---|
| Bias on a rail ramp | 100 us ramp, from the core's half-current rail to READY | 2.81 / 8.00 / 0.83 us | at most 10 us | biasstart |
| Bias after a PD release | release to READY, ss_cold from a single run | 3.95 / 7.81 / 1.93 us | at most 10 us | biasstart |
| IBC after a PD release | peak against the final value | 109 / 113 / 115 % | at most 150 % | biasstart |
| Bias on a slow ramp | 2 ms ramp, rail at READY, ff_hot | 0.613 V | at most 1.05 V | biasramp |
| Taps after a rail step | 2.0 to 3.0 V, error 60 us later | 73 / 41 / 67 mV | at most 50 mV, unmet | tapstep |

A separate injector starts the core after a PD release and is stopped by a sense of nbias near half the final current, so IBC no longer overshoots to three times its value. On the 2 ms ramp at ff_hot, leakage sets the ramp injector's stop from about a 0.3 V rail, before the core starts, and the core then starts from its own leakage near a 0.60 V rail. After a rail step the gate taps VBN and VBP are back within 2 mV at every corner, and the error of the tapstep row is in the replicas' tops, which reach the floating gates only through C_c.

## Model

aalder/model.py is a behavioural model of the macro in numpy and scipy. Its parameters are fitted at each corner from block sweeps that the model bench runs on the extracted core, and it is compared with the transistors on one figure, the time to charge a 1 nF store from 0 V to power-good at 2.0 V peak.

The carrier is one EMF per corner, the one that the carrier search finds for 2.0 V peak at the pins with the store charged and only the quiescent load. The same EMF drives the model and the transistor run. In an earlier run it was 0.1426 / 0.1491 / 0.1459 V (tt / ss_cold / ff_hot), a gain of 13.9 / 13.3 / 13.7 to the pins at that load; the run of the table below found 0.1414 / 0.1484 / 0.1460 V. Under the charge's heavier load the pins start near 1.0 V peak.

| Mechanism | Model | Fitted from |
|---|---|---|
| Coil and tank | Thevenin source, G times the EMF behind R_th + j X_th; the bridge's carrier current is 2 P_in / A in phase and its input capacitance in quadrature | bridge sweep: G = 11.9, R_th = 610 to 616 ohm, X_th = 804 to 811 ohm, 0.5 to 1.3 mV rms |
| Bridge | a pair of compensated switches, a softened headroom A - V - V_d over an on-resistance, with V_d and R_on moving with the gate offset g and the rail | bridge sweep over rail (0.3 to 1.85 V) and g (0 to V_B + 0.15 V), taps from sources |
| Reverse leakage | charge per cycle Q_0 (g - g_0 + k_v V) squared, softened below g_0 | bridge sweep, 0.20 to 0.34 rms in ln Q |
| Passive path and gate lag | g is the lag of the floating gates behind the rising RF mean (w_in = 0.28 to 0.29), drained through R_Q (tau_Q = 11 / 23 / 6.9 us) | bridge sweep and a 0.1 V tap step |
| Bias start-up | READY when the integral of dt over t_0 + k / (V - V_R) reaches one | rail steps and charge-shaped rails |
| Comparator | integrates V - V_PG from a share beta of the bias's progress, down to a floor, and decides at K | charge-shaped rails and rail steps, 1.3 to 2.8 % rms |
| Quiescent and asleep currents | linear in the rail | rail steps with PD low and high |

The charge leaves out the taps' rise after READY. With it the model came out 24 % slow at ff_hot, where the transistors kept delivering the current that the symmetric sweep shows at the lag alone (doc/failures.md).

| Corner | READY, model / transistors | PG, model / transistors | charge_error_pct (at most 15 %) |
|---|---|---|---|
| tt | 5.05 / 5.13 us | 6.70 / 6.74 us | 0.6 |
| ss_cold | 7.17 / 7.13 us | 9.65 / 9.86 us | 2.1 |
| ff_hot | 3.21 / 3.40 us | 5.72 / 5.54 us | 3.4 |

These come from the model bench in the clean-clone run that the README names, with the core extracted; the EMF was 0.1414 / 0.1484 / 0.1460 V there. The table of mechanisms above and the fitted values in it (G, R_th, X_th, tau_Q, the rms residuals) are from an earlier run of the same bench and were not reread for this version. The model is compared with the transistors at this one fitting point only.

## Layout

The core is drawn by layout/aalder_rect.py with the kit's PCells and measures 193,960 um2 (aalder_rect.area_um2 in the sign-off run). Each side is one leg cell placed twice, the second copy turned half a turn, so both floating gates of a side have the same wiring. The control capacitors are 10 um by 20 um cap_cmim units in rows that alternate between the two legs, inside a ring of dummy units tied to VSS, and each floating gate is a TopMetal1 spine on the top plates. The RF, VSTORE and VSS paths are stacked from Metal3 to TopMetal1, estimated by hand from the drawn metal and the kit's typical sheet and via resistances at 0.41 ohm or less from pin to far finger. The extraction is capacitance only, so no bench sees this resistance.

![Drawn rectifier core](img/aalder_rect_layout.png)

## Plots

These plots come from an earlier version, before the sleep pump, the switch's two-phase drive, the comparator's release hold and the falling threshold near 1.25 V (it was 1.30 V then); they have not been remade for this one. `make plots` (aalder/plots.py) makes them from runs at tt with the core extracted: the chip and vce benches, pgth, pgfall and pdcurrent swept over temperature, and `make records`. The chip bench's EMF gives about 2.1 V peak at the pins under the rail's load (vin_end_v, 2.107 V at its end).

![Cold start, sleep and wake](img/chip_tt.png)

![Steady carrier cycles and the PMOS currents](img/carrier_tt.png)

In the next two plots the lines are the model's and the dots the transistors' (`make records`, one run at tt). The transistor points of efficiency come from the carrier search at each amplitude and load, and those of the charge time from the whole macro with the EMF scaled from the 2.0 V one.

![VCE and PCE against amplitude](img/efficiency_tt.png)

![Charge time against amplitude](img/charge_tt.png)

The records' model is fitted over 0.6 to 3.1 V peak, where its bridge form leaves 3.5 of the weight (10 uA plus 3 %) against 0.4 over the charge's range at tt. Its VCE stays within 2 to 5 points of the transistors at 100 uA (86.2 against 89.1 % at 1.8 V peak in the vce row) and within 1 to 17 points at 1 mA, furthest at 1.2 V peak. Its PCE at 100 uA is 15 to 16 points under the transistors at 2.0 and 3.0 V peak, because the fitted reverse charge counts as lost, and the transistors' light-load PCE is the better figure there. The charge time of the model is 1.6 % under the transistors at 2.0 V peak 12 % under at 2.5 V peak and 8.6 % under at 3.0 V peak. At 1.8 V peak the model's rail ends just under its fitted threshold and shows no PG, while the transistors reach PG after 10.2 us.

![Power-good thresholds against temperature](img/thresholds_tt.png)

![Power-down current against temperature](img/pd_current_tt.png)

From -40 to 105 C at tt the rising threshold moves from 1.5028 to 1.5016 V and the falling one from 1.3000 to 1.3005 V (pgth and pgfall with `--at temp`). The power-down current from a 3.0 V rail is 88 / 81 / 74 / 71 / 94 nA at -40 / -10 / 27 / 65 / 105 C, of which 63 to 88 nA flows in the level shifter and 27 nA in the bridge at 105 C (pdcurrent).

## Limitations

- A 20 us carrier loss asleep drains 251 / 171 / 265 mV from a 1 nF store (chip), against 3.8 mV at tt in the clean-clone run before the sleep pump. With the PMOS side compensated asleep, the bridge and the cold-start pair pass charge back into the coil for about 1.5 us as the tank rings down, and the bridge then leaks about 1.7 uA until its gates are back at their taps (single chip runs at tt); the awake macro loses about 100 to 140 pC in the same ring-down. The specification sets no hold-up figure; the item is open in signoff/pending.
- The rail dips to 1.332 V at ff_hot when a 15 kohm load connects at power-good, 88 mV above the falling threshold, against the 1.40 V that row pg_load_margin asks. The dip comes from the tuned coil's source impedance, not from the switch.
- READY rises at 51 / 61 / 42 % of the final bias current on a 2 V/ms ramp (85 % is the aim). A detector that waited for about 84 % left READY low for good in 4 of 60 mismatch samples, so its margin was widened.
- 60 us after a 2.0 to 3.0 V rail step, the replicas' tops are still 73 / 41 / 67 mV (tt / ss_cold / ff_hot) off their levels, against the 50 mV that row pmos_tap_step asks; VCP is the slow one. The gate taps VBN and VBP, where the floating gates rest, are back within 2 mV at every corner. The current that the floating gates return through R_Q flows through the string's upper leg and offsets VCP, which settles in 80 to 95 us at tt. A PMOS side scaled 2.5 times met the row but moved vce and pce (doc/attempts/pmos_tap_step-5.md).
- Asleep at full field the sleep pump keeps the PMOS taps, the gates and the rail moving for over 100 us. The stress bench's asleep case stops near 26 us at ss_cold; a run given 250 us read 3.05 V on the worst pair at 115 us, still rising by about 1 mV/us, under the 3.10 V at PD entry.
- The wake benches start asleep from an operating point, at ss_cold partly ngspice's transient fallback, in which the bias's armed node sits low, because only leakage defines it asleep. At the release the ramp injector XMP12 then helps the release injector, and READY comes early. A macro that has run keeps armed at the rail through its sleep. The three ss_cold wake-up figures in the table therefore come from single runs at f199f31 (`signoff sim`, schematic with the core extracted) of decks that add armed at the rail to their `.ic` line, and the CI run's start reads them up to 6.1 us shorter. Decks that first wake the macro, run it awake and sleep it for 40 us read 15.96 us (wakeup) and 14.24 to 18.39 us (wakelow) in single runs at f199f31. At the three corners the wake-up is under 20 us. The row names no mismatch. Over 20 mismatch samples at ss_cold such a macro woke in 14.1 to 17.8 / 13.0 to 16.8 / 11.6 to 15.6 us on rails held at 1.6 / 2.0 / 3.0 V (same kind of single runs), and no more samples were run.
- The vce and pce searches read 90-cycle runs that start their taps from the DC operating point, while the PMOS tap is still recovering from the carrier's onset. How far the figures move once the taps have settled is not measured yet.
- The model meets its charge-time row at its one fitting point (2.3 to 3.5 %). At operating points that it was not fitted on, a review of an earlier version found it 29 to 46 % off in charge time and up to 47 points off in VCE, and the records' curves stand beside transistor points for that reason.
- The items still open are listed in signoff/pending.
