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

The figures come from one clean-clone run of `.ci/run` (`make chip`, then `make test`, which runs `signoff run` on signoff/aalder.toml and signoff/aalder_rect.toml) at the commit that precedes the documents' last update; it took 25 min on eight cores and 139 CPU-minutes, and a rerun of the same code with only the documents changed took 26 min and 147 CPU-minutes with the same figures, over the 120 that CI allows (open in signoff/pending). The rectifier core is simulated from its extraction in every bench. The other blocks are schematics with estimated wire loads, so signoff labels the macro's rows "on the schematic". The corners are tt (27 C, VDDL 1.2 V), ss_cold (-40 C, 1.08 V) and ff_hot (105 C, 1.32 V). Sampled rows show the spread of their 20 mismatch samples, or the sigma of those samples where the row is held to a sigma. A dash marks a corner that the row does not set. Rows still missed are in signoff/pending; pg_load_margin, bias_ready_level and bias_release_overshoot are marked out of reach in signoff/aalder.toml with their attempts in doc/attempts, and device_stress, a row of the specification, is open: asleep at the largest field a PMOS pass device sees about 3.8 V. The macro's configuration therefore ends SIGNOFF OPEN, not signed off. The drawn core is DRC clean and LVS matched, and its configuration ends SIGNOFF PASS. Of the four planted faults in tests/faults, three fail their rows in that run (two in circuits, one in the layout); the fourth, a divider tap one unit low, no longer leaves pg_falling's window and is listed as a miss in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| vce | min 65 % | 89.07 | 91.03 | 88.51 | vce |
| vce_stretch (stretch) | min 80 % | 89.07 | - | - | vce |
| pce | min 55 % | 79.73 | 78.96 | 77.48 | pce |
| cold_start | max 2 V | 1.635 | 1.633 | 1.65 | coldstart |
| pg_threshold | min 1.44, max 1.56 V | 1.496 to 1.509 (20 samples) | 1.497 to 1.51 (20 samples) | 1.495 to 1.508 (20 samples) | pgth |
| pd_current | max 1 uA | - | - | 0.1658 | pdcurrent |
| pd_current_stretch (stretch) | max 0.1 uA | 0.07379 | - | - | pdcurrent |
| wakeup | max 20 us | 5.717 | 12.23 | 2.439 | wakeup |
| iq | max 10 uA | 7.453 | - | - | iq |
| device_stress (missed, pending) | max 3.6 V | 3.831 | 3.828 | 3.779 | stress |
| function_tt | min 1.5 V | 1.891 | - | - | chip |
| function | min 1.5 V | 1.891 | 1.886 | 1.853 | chip |
| bias_startup | max 10 us | 2.492 | 4.687 | 1.274 | biasstart |
| model_charge_time | max 15 % | 2.928 | 2.526 | 2.944 | model |
| load_held_off | min -0.1, max 0.1 V | 0.009237 | 0.009517 | 0.01188 | chip |
| load_off_asleep | min -0.1, max 0.1 V | 9.54e-05 | 6.71e-05 | 0.0003874 | chip |
| pg_falling | min 1.2, max 1.4 V | 1.241 | 1.228 | 1.244 | pgfall |
| pg_single_rise | min 1, max 1| 1 | 1 | 1 | pgload |
| wake_from_sleep | max 20 us | 6.503 | 12.12 | 3.234 | wakeslept |
| ls_powerup_low | max 0.5 V | - | 0.3395 to 0.3734 (20 samples) | - | lsw |
| wakeup_low_rail | max 20 us | - | 11.05 to 14.11 (20 samples) | - | wakelow |
| wake_below_threshold | max 0.1 V | 5.493e-05 | 5.913e-05 | 0.0001303 | wakebelow |
| ready_mismatch | max 1.15 V | 0.6985 to 0.7342 (20 samples) | 0.8003 to 0.8649 (20 samples) | 0.6027 to 0.6614 (20 samples) | readylevel |
| taps_level_n (sigma of 20 samples) | max 15 mV | 6.65 | 9.321 | 5.568 | taps |
| taps_level_p (sigma of 20 samples) | max 15 mV | 6.28 | 11.91 | 4.5 | taps |
| taps_ratio_n | min 0.57, max 0.63| 0.599 to 0.6016 (20 samples) | 0.599 to 0.6016 (20 samples) | 0.599 to 0.6015 (20 samples) | taps |
| taps_ratio_p | min 0.57, max 0.63| 0.5988 to 0.6005 (20 samples) | 0.5989 to 0.6005 (20 samples) | 0.5985 to 0.6002 (20 samples) | taps |
| comp_bias_loss | max 5 us | 1.96 | 2.165 | 1.638 | biasloss |
| bias_ready_level (missed, pending) | min 85 % | 51.42 | 60.92 | 42.17 | readylevel |
| bias_release_overshoot (missed, pending) | max 150 % | 323.8 | 279.6 | 378.2 | biasstart |
| pg_load_margin (missed, pending) | min 1.4 V | 1.357 | 1.395 | 1.333 | pgload |
| load_held_off_ramp | min -0.1, max 0.1 V | 0.02067 | 0.01937 | 0.03246 | biasstart |
| vce, drawn-core configuration | min 65 % | 89.07 | 91.03 | 88.51 | vce (aalder_rect.toml) |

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
| `make gensweep`, `make leakage`, `make tapstep` | Records kept outside CI, at ss_cold and ff_hot |

## Tools

The project needs ngspice, Magic, Netgen and KLayout (a Python with the klayout module in $PYTHON_EXE) with the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. It runs every bench at the corners of the locked limits and holds each figure to the specification, and for the drawn core it runs DRC, LVS and the extraction. The last line of its report is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list.

## Files

| Path | Content |
|---|---|
| cells/ | One SPICE subcircuit a block, and aalder_top.spice, the macro |
| layout/ | aalder_rect.py, the drawn core; rules.py, the own check of LU.b and the wide-metal spacing; plot.py |
| benches/ | ngspice decks, one a bench; carrier.sp is the steady-state carrier bench that aalder/carrier.py drives, and bridge.sp and railstep.sp are the block sweeps that aalder/modelbench.py drives |
| aalder/ | The efficiency code, the carrier bench's search, the model (model.py) and its bench (modelbench.py), netlist flattening, the finger merge of the extraction, and the plots |
| tests/ | Unit tests; tests/cases holds the inputs written for them, tests/faults the planted faults |
| signoff/ | The configurations, the locked limits and the pending list |
| crossings/ | The configuration of the crossing runs |
| doc/ | Datasheet, design review, design failures |
