# AALDER

AALDER is a power-down hard macro on IHP SG13G2 for a wireless-powered sensor chip. It rectifies a 13.56 MHz coil carrier (0.8 to 3.0 V peak) onto a storage rail, holds the sensor load off until the rail is good, and sleeps and wakes on its PD pin.

The bridge is cross-coupled, and each of its four sg13_hv pass devices has a quasi-floating gate. Two cap_cmim inputs drive the gate, one from the opposite RF node and one from a compensation voltage. The compensation voltage comes from a diode-connected replica, so the gate rests at the replica's V_GS and the threshold is cancelled. An rhigh resistor R_Q returns each gate to its tap with a 10 us time constant.

The rectifier core (aalder_rect: pass devices, control capacitors and R_Q) is drawn by a klayout.db script, DRC-clean and LVS-matched, and every bench simulates its extraction. The other blocks are schematics with estimated wire loads.

```
 coil ──RF_P/RF_N──┬── aalder_rect (floating-gate bridge) ──┬── VSTORE ──┬── aalder_loadsw ── VLOAD
                   └── aalder_coldstart (passive bridge) ───┘            │       EN = PG & READY & !PDH
        VBN VCN VBP VCP ◄── aalder_compgen ◄── IBG ◄── aalder_bias ── READY
        VREF ─► aalder_comp ◄── aalder_divider(VSTORE) ──► PG (hysteresis tap back to the divider)
        PD (VDDL) ─► aalder_ls ─► PDH: cuts bias, comparator, divider and compensation
```

## Results

The figures come from one clean-clone run of `.ci/run` (`make chip`, then `make test`, which runs `signoff run` on signoff/aalder.toml and signoff/aalder_rect.toml) at commit 2a188b4, which precedes the documents' last update; it took 21 min 32 s on eight cores and 110.95 CPU-minutes, within the 120 that CI allows but over the 85 that would leave room for the drawn blocks (signoff/pending, ci_budget_lines). A clean-clone run at 5c55d74, with the same code and later documents, ended the same way in 22 min 6 s and 115.60 CPU-minutes. The rectifier core is simulated from its extraction in every bench. The other blocks are schematics with estimated wire loads, so signoff labels the macro's rows "on the schematic". The corners are tt (27 C, VDDL 1.2 V), ss_cold (-40 C, 1.08 V) and ff_hot (105 C, 1.32 V). Sampled rows show the spread of their 20 mismatch samples, or the sigma of those samples where the row is held to a sigma. A dash marks a corner that the row does not set. Rows still missed are in signoff/pending; bias_ready_level, pg_load_margin and pmos_tap_step are marked out of reach in signoff/aalder.toml with their attempts in doc/attempts. The macro's configuration therefore ends SIGNOFF OPEN, not signed off. The drawn core is DRC clean and LVS matched, and its configuration ends SIGNOFF PASS. Of the four planted faults in tests/faults, three fail their rows in that run (two in circuits, one in the layout); the fourth, a divider tap one unit low, no longer leaves pg_falling's window and is listed as a miss in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| vce | min 65 % | 89.09 | 91.1 | 87.94 | vce |
| vce_stretch (stretch) | min 80 % | 89.09 | - | - | vce |
| pce | min 55 % | 79.91 | 78.88 | 77.46 | pce |
| cold_start | max 2.0 V | 1.65 | 1.657 | 1.656 | coldstart |
| pg_threshold | min 1.44, max 1.56 V | 1.497 to 1.515 (20 samples) | 1.498 to 1.516 (20 samples) | 1.496 to 1.513 (20 samples) | pgth |
| pd_current | max 1.0 uA | - | - | 0.1664 | pdcurrent |
| pd_current_stretch (stretch) | max 0.1 uA | 0.07379 | - | - | pdcurrent |
| wakeup | max 20 us | 7.753 | 15.99 (macro that ran before its sleep, single run at f199f31, schematic with the core extracted). The CI run's start reads 11.39. | 3.504 | wakeup |
| iq | max 10 uA | 6.263 | - | - | iq |
| device_stress | max 3.6 V | 3.122 | 3.105 | 3.08 | stress |
| function_tt | min 1.5 V | 1.865 | - | - | chip |
| function | min 1.5 V | 1.865 | 1.926 | 1.847 | chip |
| bias_startup | max 10 us | 3.955 | 7.996 | 1.931 | biasstart |
| model_charge_time | max 15 % | 0.6129 | 2.149 | 3.374 | model |
| bias_loop_gain | max 0.71 | 0.5127 | 0.5042 | 0.5306 | loopbias |
| bias_loop_step | max 10 % | 0 | 0 | 0 | loopbias |
| gen_n_phase_margin | min 45 deg | 113.9 | 116.6 | 112.6 | loopgen |
| gen_p_phase_margin | min 45 deg | 116.2 | 117.2 | 115.8 | loopgen |
| gen_n_boost_stop | min 15 mV | - | 19.8 to 40 (20 samples) | - | loopgen |
| gen_p_boost_stop | min 15 mV | - | 29.25 to 51.26 (20 samples) | - | loopgen |
| gen_n_boost_once | max 1 | 1 | 1 | 1 | loopgen |
| gen_p_boost_once | max 1 | 1 | 1 | 1 | loopgen |
| switch_phase_margin | min 45 deg | 94.41 | 94.98 | 93.9 | loopsw |
| switch_single_crossing | min 1, max 1 | 1 | 1 | 1 | loopsw |
| comp_single_rise | min 1, max 1 | 1 | 1 | 1 | loopcomp |
| comp_single_fall | min 1, max 1 | 1 | 1 | 1 | loopcomp |
| rail_loop_ringing | max 20 % | - | 0 | - | railloop |
| load_held_off | min -0.1, max 0.1 V | 0.009227 | 0.009467 | 0.01189 | chip |
| load_off_asleep | min -0.1, max 0.1 V | 0.0009889 | 0.0007821 | 0.001026 | chip |
| pg_falling | min 1.2, max 1.4 V | 1.241 | 1.228 | 1.244 | pgfall |
| pg_single_rise | min 1, max 1 | 1 | 1 | 1 | pgload |
| wake_from_sleep | max 20 us | 5.941 | 16.37 (macro that ran before its sleep, single run at f199f31, schematic with the core extracted). The CI run's start reads 10.28. | 4.086 | wakeslept |
| ls_powerup_low | max 0.5 V | - | 0.3395 to 0.3734 (20 samples) | - | lsw |
| wakeup_low_rail | max 20 us | - | 14.27 to 18.43 (20 samples, macro that ran before its sleep, single run at f199f31, schematic with the core extracted). The CI run's start reads 10.43 to 16.36. | - | wakelow |
| wake_below_threshold | max 0.1 V | 7.512e-05 | 3.523e-05 | 9.278e-05 | wakebelow |
| ready_mismatch | max 1.15 V | 0.7009 to 0.729 (20 samples) | 0.8015 to 0.8391 (20 samples) | 0.6058 to 0.6244 (20 samples) | readylevel |
| taps_level_n (sigma of 20 samples) | max 15 mV | 4.433 | 7.689 | 3.413 | taps |
| taps_level_p (sigma of 20 samples) | max 15 mV | 5.702 | 9.723 | 4.219 | taps |
| taps_ratio_n | min 0.57, max 0.63 | 0.599 to 0.6016 (20 samples) | 0.599 to 0.6016 (20 samples) | 0.599 to 0.6015 (20 samples) | taps |
| taps_ratio_p | min 0.57, max 0.63 | 0.5988 to 0.6005 (20 samples) | 0.5989 to 0.6005 (20 samples) | 0.5985 to 0.6002 (20 samples) | taps |
| comp_bias_loss | max 5 us | 1.96 | 2.165 | 1.638 | biasloss |
| bias_ready_level (missed, out of reach) | min 85 % | 51.4 | 60.77 | 42.16 | readylevel |
| bias_release_overshoot | max 150 % | 109 | 112.7 | 115.1 | biasstart |
| bias_slow_ramp | max 1.05 V | - | - | 0.6125 | biasramp |
| pg_load_margin (missed, out of reach) | min 1.4 V | 1.351 | 1.388 | 1.332 | pgload |
| pmos_tap_step (missed, out of reach) | max 50 mV | 73.27 | 41.46 | 66.94 | tapstep |
| load_held_off_ramp | min -0.1, max 0.1 V | 0.02067 | 0.01933 | 0.03246 | biasstart |
| vce, drawn-core configuration | min 65 % | 89.09 | 91.1 | 87.94 | vce (aalder_rect.toml) |

## Use

Two commands do everything on a fresh machine, from this folder:

| Command | What it does |
|---|---|
| `make chip` | The main job: the whole macro at tt from an empty rail through power-good, load, sleep with a carrier loss, and wake. It builds what it needs (environment, GDS, extraction), prints the simulated time it has reached while it runs, and ends with a table of its figures with their limits and signoff's verdict on each, in about 5 minutes |
| `make test` | The tests: unit tests of the efficiency, model, netlist, finger-merge and layout-rule code, then the layout, its extraction, and `signoff run` whole on every configuration in signoff/ |

Both make a Python environment in build/venv first (numpy, scipy, pytest, matplotlib), and every target that simulates builds the drawn core and its extraction first. CI runs both, `make chip` first. Other targets:

| Target | What it does |
|---|---|
| `make bench BENCH=vce CORNER=ss_cold` | One bench at one corner |
| `make gds` | The drawn core, build/gds/aalder_rect.gds (never committed) |
| `make extract` | Magic's extraction of the core through signoff, then its fingers merged into build/extracted/aalder_rect_merged.spice |
| `make records` | The model's VCE, PCE and charge time against amplitude with transistor points beside them, outside CI (about 25 minutes on one core) |
| `make plots`, `make layout-plot` | The datasheet's plots in doc/img |
| `make crossings` | The shortest bench of each block at the crossings of the ranges, outside CI (crossings/aalder_crossings.toml) |
| `make gensweep`, `make leakage` | Records kept outside CI, at ss_cold and ff_hot |
| `make railloop` | The rail loop's carrier and load steps at all three corners (CI runs ss_cold alone), with a plot of the rail, VBP and the pins' amplitude |

## Tools

The project needs ngspice, Magic, Netgen and KLayout (a Python with the klayout module in $PYTHON_EXE) with the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. It runs every bench at the corners of the locked limits and holds each figure to the specification, and for the drawn core it runs DRC, LVS and the extraction. The last line of its report is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list.

## Files

| Path | Content |
|---|---|
| cells/ | One SPICE subcircuit a block, and aalder_top.spice, the macro |
| layout/ | aalder_rect.py, the drawn core; rules.py, the own check of LU.b and the wide-metal spacing; plot.py |
| benches/ | ngspice decks, one a bench; carrier.sp is the steady-state carrier bench that aalder/carrier.py drives, railloop.sp the step bench that aalder/railloop.py drives, and bridge.sp and railstep.sp are the block sweeps that aalder/modelbench.py drives |
| aalder/ | The efficiency code, the carrier bench's search, the model (model.py) and its bench (modelbench.py), netlist flattening, the finger merge of the extraction, and the plots |
| tests/ | Unit tests; tests/cases holds the inputs written for them, tests/faults the planted faults |
| signoff/ | The configurations, the locked limits and the pending list |
| crossings/ | The configuration of the crossing runs |
| doc/ | Datasheet, design review, design failures |
