# AALDER datasheet

AALDER rectifies a 13.56 MHz carrier from a coil onto a storage rail, VSTORE, and switches that rail to the sensor supply, VLOAD, once power-good has risen. Its pass devices have quasi-floating gates whose threshold is cancelled by a replica-derived compensation voltage, so the bridge conducts over most of each half cycle with no threshold drop. PD puts the macro to sleep: bias, comparator, divider and compensation are cut and the load is switched off, while the bridge still charges the store passively.

All figures here come from schematic simulation in ngspice with the kit's models. The run of each figure is named beside it. No figure comes from an extracted layout yet.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| RF_P, RF_N | analog in | 0.8 to 3.0 V peak differential | coil terminals, with the tuning capacitor outside the macro |
| VSTORE | supply out | 0 to 3.0 V | storage rail, for a 1 nF storage capacitor or more |
| VLOAD | supply out | VSTORE when on | switched sensor supply |
| VSS | ground | 0 V | substrate and ground |
| PD | digital in | VDDL logic, high is sleep | power-down |
| VDDL | supply in | 1.08 to 1.32 V, or absent | supply of the PD driver |
| VREF | analog in | 0.6 V | power-good reference, from a source of up to 10 kohm |
| PG | digital out | VSTORE logic | power-good |

VDDL and the logic that drives PD must stay powered throughout sleep, from a supply other than VLOAD. If they are supplied from VLOAD, sleep opens the load switch, VDDL collapses with VLOAD, and the level shifter then resets PDH low, which wakes the macro again. Without VDDL the macro never sleeps, which is the state needed at cold start.

## Operation

From an empty rail only the passive bridge (aalder_coldstart) conducts. The bias starts on the rising rail and raises READY, which enables the compensation generator. On a 100 us rail ramp READY rose at 0.76 / 0.94 / 0.65 V (tt / ss_cold / ff_hot), and after a PD release the generator's boost brought both taps within 50 mV in 2.4 / 6.1 / 0.9 us (biasstart, sign-off run). The compensated bridge then lifts the rail, and power-good rises at 1.5 V. The load switch closes when PG and READY are high and PDH is low.

Power-good has hysteresis. The divider shorts 3 of its 15 upper units while PG is high, so it falls at about 1.30 V. The falling threshold lies between 1.2 V and the rail that the switch is sized for (1.4 V), so connecting a 100 uA load near the threshold does not make PG chatter.

In sleep the taps are pulled to the rails, so every floating gate returns to an off level through R_Q, and the bridge rectifies passively. Wake-up takes the level shifter, the bias start, the comparator's decision and the switch in turn.

## Characteristics

Every figure below is from the schematic, in the sign-off run of `make test` (`signoff run signoff/aalder.toml`). The corners are tt (27 C), ss_cold (-40 C, slow devices, worst-case passives) and ff_hot (105 C, fast devices, best-case passives). Where three values are given they are tt / ss_cold / ff_hot.

| Parameter | Conditions | Value | Limit | Bench |
|---|---|---|---|---|
| Voltage conversion efficiency | 1.8 V peak, 100 uA from VSTORE | 89.5 / 90.3 / 88.2 % | at least 65 % | vce |
| Power conversion efficiency | 2.0 V peak, 1 mA from VSTORE | 79.8 / 81.2 / 77.4 % | at least 55 % | pce |
| Reverse charge of a PMOS pass device | 1.8 V peak, 100 uA | 1.5 / 1.0 / 1.5 pC a cycle | printed only | vce |
| Carrier peak at power-good, cold start | empty rail, quiescent load, 2 V/ms | 1.63 / 1.62 / 1.65 V | at most 2.0 V | coldstart |
| Rising power-good threshold | 20 mismatch samples a corner | 1.498 to 1.512 V | 1.44 to 1.56 V | pgth |
| Falling power-good threshold | nominal | 1.300 / 1.296 / 1.302 V | 1.2 to 1.4 V | pgfall |
| Active quiescent current | 2.0 V rail, tt, carrier off | 6.99 uA (3.6 uA in the bridge) | at most 10 uA | iq |
| Power-down current | 3.0 V rail, ff_hot | 0.165 uA | at most 1 uA | pdcurrent |
| Power-down current | 3.0 V rail, tt | 0.074 uA | at most 0.1 uA (stretch) | pdcurrent |
| Wake-up, PD release to VLOAD at 90 % | rail held at 2.0 / 1.6 / 3.0 V | 2.90 / 5.43 / 2.78 us | at most 20 us | wakeup |
| Wake-up from a rail left by sleep | 2.0 V peak, 100 uA on VLOAD | 2.78 / 4.09 / 1.73 us | at most 20 us | wakeslept |
| Bias start-up | 100 us rail ramp, and PD release | 2.2 / 4.1 / 1.2 us | at most 10 us | biasstart |
| Largest voltage on any device | 3.0 V peak, no load | 3.36 / 3.20 / 3.53 V | at most 3.6 V | stress |
| VLOAD before power-good | empty rail, 15 kohm on VLOAD | under 0.7 mV | within 0.1 V of 0 V | chip |
| Rail droop, carrier off for 20 us asleep | 2.5 V peak before | 4.0 / 3.8 / 104 mV | printed only | chip |

The model of the storage charge time is not built yet, so its comparison with the transistors is missing.

## Plots

Made by `make plots` (aalder/plots.py) from the chip and vce benches at tt, on the schematic.

![Cold start, sleep and wake](img/chip_tt.png)

![Steady carrier cycles and the PMOS currents](img/carrier_tt.png)

## Limitations

- The core is not drawn, so every figure is from the schematic with estimated wire loads.
- After a rail step of about 1 V, the PMOS-side taps take over 60 us to return to their ratio at ss_cold.
- If the bias current stops while the comparator is running, PG stays high for milliseconds at tt and ss_cold.
- In the wakeup, iq and wakeslept benches the operating point converged only through ngspice's transient fallback. Their figures are taken from the transient after the latches have settled (iq after 50 us), never from the operating point.
- The items still open are listed in signoff/pending.
