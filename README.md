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

The figures come from one clean-clone run of `.ci/run` (`make chip`, then `make test`, which runs `signoff run` on signoff/aalder.toml and signoff/aalder_rect.toml) at the commit that precedes the documents' last update; it took 19 min 44 s on eight cores and 110.6 CPU-minutes, within the 120 that CI allows. An earlier clean-clone run, whose model and pce searches took five more runs before they found the same operating points, gave the same figures in 118.9 CPU-minutes. The rectifier core is simulated from its extraction in every bench. The other blocks are schematics with estimated wire loads, so signoff labels the macro's rows "on the schematic". The corners are tt (27 C, VDDL 1.2 V), ss_cold (-40 C, 1.08 V) and ff_hot (105 C, 1.32 V). Sampled rows show the spread of their 20 mismatch samples, or the sigma of those samples where the row is held to a sigma. A dash marks a corner that the row does not set. Rows still missed are in signoff/pending; pg_load_margin, bias_ready_level and bias_release_overshoot are marked out of reach in signoff/aalder.toml with their attempts in doc/attempts. The macro's configuration therefore ends SIGNOFF OPEN, not signed off. The drawn core is DRC clean and LVS matched, and its configuration ends SIGNOFF PASS. Of the four planted faults in tests/faults, three fail their rows in that run (two in circuits, one in the layout); the fourth, a divider tap one unit low, no longer leaves pg_falling's window and is listed as a miss in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| vce | min 65 % | 89.07 | 91.03 | 88.52 | vce |
| vce_stretch (stretch) | min 80 % | 89.07 | - | - | vce |
| pce | min 55 % | 79.1 | 78.82 | 77.42 | pce |
| cold_start | max 2 V | 1.651 | 1.658 | 1.656 | coldstart |
| pg_threshold | min 1.44, max 1.56 V | 1.497 to 1.507 (20 samples) | 1.498 to 1.509 (20 samples) | 1.497 to 1.506 (20 samples) | pgth |
| pd_current | max 1 uA | - | - | 0.1664 | pdcurrent |
| pd_current_stretch (stretch) | max 0.1 uA | 0.07379 | - | - | pdcurrent |
| wakeup | max 20 us | 5.717 | 12.23 | 2.439 | wakeup |
| iq | max 10 uA | 6.302 | - | - | iq |
| device_stress | max 3.6 V | 3.167 | 3.163 | 3.167 | stress |
| function_tt | min 1.5 V | 1.848 | - | - | chip |
| function | min 1.5 V | 1.848 | 1.905 | 1.822 | chip |
| bias_startup | max 10 us | 2.494 | 4.687 | 1.275 | biasstart |
| model_charge_time | max 15 % | 2.314 | 2.319 | 3.481 | model |
| load_held_off | min -0.1, max 0.1 V | 0.009233 | 0.009504 | 0.01189 | chip |
| load_off_asleep | min -0.1, max 0.1 V | 0.0009977 | 0.0009547 | 0.001018 | chip |
| pg_falling | min 1.2, max 1.4 V | 1.241 | 1.228 | 1.244 | pgfall |
| pg_single_rise | min 1, max 1| 1 | 1 | 1 | pgload |
| wake_from_sleep | max 20 us | 6.51 | 12.3 | 3.261 | wakeslept |
| ls_powerup_low | max 0.5 V | - | 0.3395 to 0.3734 (20 samples) | - | lsw |
| wakeup_low_rail | max 20 us | - | 11.56 to 14.35 (20 samples) | - | wakelow |
| wake_below_threshold | max 0.1 V | 5.593e-05 | 4.544e-05 | 0.000138 | wakebelow |
| ready_mismatch | max 1.15 V | 0.7053 to 0.7518 (20 samples) | 0.8073 to 0.9591 (20 samples) | 0.6086 to 0.6426 (20 samples) | readylevel |
| taps_level_n (sigma of 20 samples) | max 15 mV | 4.433 | 7.514 | 3.414 | taps |
| taps_level_p (sigma of 20 samples) | max 15 mV | 5.702 | 9.722 | 4.22 | taps |
| taps_ratio_n | min 0.57, max 0.63| 0.599 to 0.6016 (20 samples) | 0.599 to 0.6016 (20 samples) | 0.599 to 0.6015 (20 samples) | taps |
| taps_ratio_p | min 0.57, max 0.63| 0.5988 to 0.6005 (20 samples) | 0.5989 to 0.6005 (20 samples) | 0.5985 to 0.6002 (20 samples) | taps |
| comp_bias_loss | max 5 us | 1.96 | 2.165 | 1.638 | biasloss |
| bias_ready_level (missed, pending) | min 85 % | 51.42 | 60.92 | 42.19 | readylevel |
| bias_release_overshoot (missed, pending) | max 150 % | 323.7 | 279.6 | 378.9 | biasstart |
| pg_load_margin (missed, pending) | min 1.4 V | 1.351 | 1.387 | 1.332 | pgload |
| load_held_off_ramp | min -0.1, max 0.1 V | 0.02067 | 0.01936 | 0.03246 | biasstart |
| vce, drawn-core configuration | min 65 % | 89.07 | 91.03 | 88.52 | vce (aalder_rect.toml) |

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
