"""Behavioural model of AALDER: tank, bridge, bias, power-good and supply currents.

Every parameter is fitted from block sweeps that aalder.modelbench runs at one
corner. The carrier is one EMF per corner, the one that gives 2.0 V peak at the
pins with the store charged and only the quiescent load, and the same EMF
drives the model and the transistor run of the charge time.

The bridge is a pair of compensated switches. Its gate offset g is the mean of
the floating gates' DC drive on both sides (VFGN above VSS, VSTORE above
VFGP). During the charge g is the lag of the gates behind the rising RF
mean, since the generator holds its taps at the rails before READY and the
charge leaves out their rise after it. In steady state the taps sit at V_B.
"""
import csv
import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

CARRIER_HZ = 13.56e6
OMEGA = 2 * math.pi * CARRIER_HZ
STORE_F = 1e-9
SMOOTH_V = 0.005     # knee of the switches' conduction, for a smooth fit
STEP_S = 5e-9
STEP_START_S = 0.1e-6    # rail steps of the sweep reach their level after 100 ns
LONGEST_S = 200e-6

SWEEPS = {
    "bridge": ["emf_v", "rail_v", "gate_v", "amplitude_v", "iout_a", "pin_w", "qrev_c", "i1_real_a", "i1_quad_a", "swing",
               "rf_mean_v"],
    "rail": ["rail_v", "ready_s", "iq_a", "vb_v"],
    "ramp": ["rate_v_per_s", "start_s", "final_v", "tau_s", "ready_s", "pg_s"],
    "step": ["rail_v", "pg_s"],
    "gatestep": ["time_s", "fg_v"],
    "asleep": ["rail_v", "iasleep_a"],
}


# A rail that stays close to the threshold may see no PG within its run.
MAY_BE_NAN = {("ramp", "pg_s")}


class ModelError(RuntimeError):
    pass


# SWEEP FILES

def read_sweep(folder, name):
    """{column: array} of one sweep file, with every required column numeric and finite."""
    path = Path(folder) / f"{name}.csv"
    if not path.is_file():
        raise ModelError(f"{path}: sweep file is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ModelError(f"{path}: sweep file has no rows")
    missing = [column for column in SWEEPS[name] if column not in rows[0]]
    if missing:
        raise ModelError(f"{path}: sweep file lacks {', '.join(missing)}")
    table = {}
    for column in SWEEPS[name]:
        try:
            values = np.array([float(row[column]) for row in rows])
        except (TypeError, ValueError):
            raise ModelError(f"{path}: column {column} is not numeric") from None
        if not np.all(np.isfinite(values)) and (name, column) not in MAY_BE_NAN:
            raise ModelError(f"{path}: column {column} has a value that is not finite")
        table[column] = values
    return table


# FITTING

@dataclass
class Fit:
    names: list
    values: np.ndarray
    rms: float          # residual in the unit of the fitted data
    unit: str

    def __getitem__(self, name):
        return self.values[self.names.index(name)]


def fit(residual, names, start, lower, upper, scale, unit, limit=1.0, diff_step=None, x_scale=1.0):
    """Least squares; a fit that does not converge, or whose rms error exceeds limit, raises ModelError."""
    try:
        result = least_squares(residual, start, bounds=(lower, upper), max_nfev=2000, diff_step=diff_step,
                               x_scale=x_scale)
    except ValueError as error:
        raise ModelError(f"fit of {', '.join(names)} could not start: {error}") from None
    rms = float(np.sqrt(np.mean(result.fun ** 2))) * scale
    if not result.success or not np.all(np.isfinite(result.x)):
        raise ModelError(f"fit of {', '.join(names)} did not converge: {result.message}")
    if not rms <= limit * scale:
        raise ModelError(f"fit of {', '.join(names)} left an rms error of {rms:.3g} {unit}")
    return Fit(list(names), result.x, rms, unit)


def softplus(x, knee):
    return knee * np.logaddexp(0.0, x / knee)


# TANK

def tank_amplitude(emf, fundamental, tank):
    """Pins' peak behind the detuned tank: the open-circuit peak G emf less Z_th times the bridge's current.

    fundamental is the bridge's input current at the carrier as a complex
    number, in phase with the pins' voltage for its real part.
    """
    drop = (tank["R_th"] + 1j * tank["X_th"]) * fundamental
    return tank["G"] * emf, drop


def tank_rise(time, tank):
    """Envelope of the tank's response to a carrier switched on at t = 0, with tau = 2 Q / omega and Q = G."""
    return 1.0 - math.exp(-time * OMEGA / (2 * tank["G"]))


# BRIDGE

def switch_drop(rail, gate, bridge):
    """Threshold drop of the conducting switch pair, cancelled by the gate offset."""
    return bridge["V_d0"] - bridge["k_g"] * gate + bridge["k_v"] * rail


def switch_resistance(rail, gate, bridge):
    return bridge["R_0"] * np.exp(-bridge["r_g"] * gate - bridge["r_v"] * rail)


def forward_current(amplitude, rail, gate, bridge):
    """Mean current through the switches while the input exceeds rail plus drop."""
    headroom = amplitude - rail - switch_drop(rail, gate, bridge)
    return softplus(headroom, SMOOTH_V) / switch_resistance(rail, gate, bridge)


def reverse_charge(rail, gate, reverse):
    """Charge per cycle that a pass device returns from the rail, square law in its gate drive."""
    drive = softplus(gate - reverse["g_0"] + reverse["k_v"] * rail, reverse["s"])
    return reverse["Q_0"] * drive ** 2


def bridge_output(amplitude, rail, gate, bridge, reverse):
    return forward_current(amplitude, rail, gate, bridge) - CARRIER_HZ * reverse_charge(rail, gate, reverse)


def input_power(amplitude, rail, gate, bridge, reverse):
    """The forward charge is drawn at the peak; a share alpha of the reverse charge goes back to the tank."""
    back = reverse["alpha"] * CARRIER_HZ * reverse_charge(rail, gate, reverse)
    return amplitude * (forward_current(amplitude, rail, gate, bridge) - back)


def input_current(amplitude, rail, gate, model):
    """Bridge's current at the carrier: 2 P_in / A in phase, and the input capacitance with a share
    beta of the reverse current in quadrature."""
    power = input_power(amplitude, rail, gate, model.bridge, model.reverse)
    quadrature = OMEGA * model.pins["C_in"] * amplitude + model.pins["beta"] * CARRIER_HZ * reverse_charge(rail, gate, model.reverse)
    return 2 * power / amplitude + 1j * quadrature


def pin_amplitude(emf, rail, gate, model):
    """Pins' peak where the tank's Thevenin source meets the bridge's input current."""
    open_circuit = model.tank["G"] * emf
    if open_circuit <= 1e-9:
        return 0.0

    def balance(amplitude):
        peak, drop = tank_amplitude(emf, input_current(amplitude, rail, gate, model), model.tank)
        return abs(amplitude + drop) - peak

    # The capacitive input current can lift the pins above the open-circuit
    # peak of the detuned tank, so the search reaches past it.
    low, high = 1e-4 * open_circuit, 3 * open_circuit
    if balance(high) <= 0:
        return high
    if balance(low) >= 0:
        return low
    return brentq(balance, low, high, xtol=1e-6)


# FLOATING GATES AND GENERATOR

def rf_mean(rail, gates):
    """Mean of the RF nodes against the rail, from the passive bridge's sweep, zero on an empty rail."""
    return float(np.interp(rail, gates["rail_v"], gates["rf_mean_v"]))


def gate_lag_step(lag, rail, new_rail, step, gates):
    """The RF mean couples w_in into each gate, and R_Q returns the gate to its tap."""
    return lag + gates["w_in"] * (rf_mean(new_rail, gates) - rf_mean(rail, gates)) - step * lag / gates["tau_Q"]


# BIAS START-UP

def startup_time(rail, bias):
    """Start-up time of the bias at a held rail, t0 + k / (V - V_R); infinite under V_R."""
    over = rail - bias["V_R"]
    return bias["t_0"] + bias["k"] / over if over > 0 else math.inf


# COMPARATOR

def comparator_step(decision, rail, step, comparator):
    """The comparator integrates the rail's overdrive above V_PG once its bias is alive, and decides at K.

    Below the threshold the integral falls to a floor, which is how far the
    first stage can be driven low, so a comparator held low for long decides
    later than one that wakes up at the threshold.
    """
    return max(decision + step * (rail - comparator["V_PG"]), -comparator["floor"])


# SUPPLY CURRENTS

def quiescent_current(rail, supply):
    return supply["I_q0"] + supply["g_q"] * rail


def asleep_current(rail, supply):
    return supply["I_s0"] + supply["g_s"] * rail


# WHOLE MACRO

@dataclass
class Model:
    tank: Fit
    bridge: Fit
    reverse: Fit
    gates: dict
    generator: dict
    pins: dict
    bias: Fit
    comparator: Fit
    supply: dict
    fits: list = field(default_factory=list)


def crossing(time, step, before, after, level):
    """Time within a step at which a quantity going from before to after passes level."""
    return time + step * (level - before) / (after - before)


def charge_time(model, emf, store=STORE_F, step=STEP_S, longest=LONGEST_S, trace=None):
    """Time from the carrier's start to PG, from an empty store; returns (t_pg, t_ready).

    The store charges through the bridge with its gates at the lag alone. The
    generator's rise after READY is left out: with it the model came out 24 %
    slow at ff_hot, where the transistors kept delivering what the sweep shows
    at the lag while the NMOS taps overshot and the PMOS taps trailed.
    READY comes when the bias's progress, the integral of dt over its start-up
    time at the present rail, reaches one, and the comparator's bias is alive
    from a progress of beta. Crossings are placed within their step by linear
    interpolation.
    """
    time, rail, lag, progress, decision = 0.0, 0.0, 0.0, 0.0, 0.0
    ready = math.nan
    while time < longest:
        amplitude = pin_amplitude(emf * tank_rise(time, model.tank), rail, lag, model)
        current = bridge_output(amplitude, rail, lag, model.bridge, model.reverse) - quiescent_current(rail, model.supply)
        if trace is not None:
            trace.append((time, rail, amplitude, lag, current))
        new_rail = max(rail + step * current / store, 0.0)
        gain = step / startup_time(rail, model.bias)
        if math.isnan(ready) and progress + gain >= 1.0:
            ready = crossing(time, step, progress, progress + gain, 1.0)
        progress += gain
        if progress >= model.comparator["beta"]:
            new_decision = comparator_step(decision, rail, step, model.comparator)
            if new_decision >= model.comparator["K"]:
                return crossing(time, step, decision, new_decision, model.comparator["K"]), ready
            decision = new_decision
        lag = gate_lag_step(lag, rail, new_rail, step, model.gates)
        rail = new_rail
        time += step
    raise ModelError(f"no PG within {1e6 * longest:.3g} us of the carrier at {emf:.4g} V EMF")


def steady_rail(amplitude, load, gate, model):
    """Rail of the bridge at a pins' peak, a load current and a gate offset."""
    def balance(rail):
        return bridge_output(amplitude, rail, gate, model.bridge, model.reverse) - load - quiescent_current(rail, model.supply)

    if balance(1e-3) <= 0:
        raise ModelError(f"the bridge can't carry {1e6 * load:.3g} uA at {amplitude:.3g} V peak")
    return brentq(balance, 1e-3, amplitude + 1.0, xtol=1e-6)


def efficiency(amplitude, load, model):
    """(VCE, PCE) in percent at a pins' peak and a load current.

    The taps sit at V_B where the rail lets the bias start (above V_R), and at
    the rails otherwise, which leaves the passive path.
    """
    gate = model.generator["V_B"]
    rail = steady_rail(amplitude, load, gate, model)
    if rail <= model.bias["V_R"]:
        gate = 0.0
        rail = steady_rail(amplitude, load, gate, model)
    power = input_power(amplitude, rail, gate, model.bridge, model.reverse)
    return 100 * rail / amplitude, 100 * rail * load / power


# FITS FROM THE SWEEPS

def fit_tank(sweep):
    amplitude, emf = sweep["amplitude_v"], sweep["emf_v"]
    fundamental = sweep["i1_real_a"] + 1j * sweep["i1_quad_a"]

    def residual(p):
        return (np.abs(amplitude + (p[1] + 1j * p[2]) * fundamental) - p[0] * emf) / 0.01
    return fit(residual, ["G", "R_th", "X_th"], [14.0, 1000.0, 0.0], [1.0, 0.0, -1e5], [100.0, 1e5, 1e5], 0.01, "V", limit=2.0)


def fit_pins(sweep, reverse):
    """Input capacitance and the reverse current's share of the quadrature current, by linear least squares."""
    columns = np.column_stack([OMEGA * sweep["amplitude_v"], CARRIER_HZ * reverse_charge(sweep["rail_v"], sweep["gate_v"], reverse)])
    solution, residuals, *_ = np.linalg.lstsq(columns, sweep["i1_quad_a"], rcond=None)
    rms = float(np.sqrt(np.mean((columns @ solution - sweep["i1_quad_a"]) ** 2)))
    return Fit(["C_in", "beta"], solution, rms, "A")


def fit_bridge(sweep, limit=3.0):
    amplitude, rail, gate = sweep["amplitude_v"], sweep["rail_v"], sweep["gate_v"]
    forward = sweep["iout_a"] + CARRIER_HZ * sweep["qrev_c"]
    weight = 10e-6 + 0.03 * np.abs(forward)
    names = ["R_0", "r_g", "r_v", "V_d0", "k_g", "k_v"]

    def residual(p):
        return (forward_current(amplitude, rail, gate, dict(zip(names, p))) - forward) / weight
    best = None
    for drop in (-0.5, 0.0, 0.3):
        try:
            candidate = fit(residual, names, [1000.0, 1.0, 0.0, drop, 0.5, 0.5], [10.0, -10, -10, -6, -6, -6],
                            [1e6, 10, 10, 6, 6, 6], 1.0, "of the weight", limit=limit)
        except ModelError:
            continue
        if best is None or candidate.rms < best.rms:
            best = candidate
    if best is None:
        raise ModelError("the bridge's forward current could not be fitted from any start")
    return best


def fit_reverse(sweep):
    rail, gate, charge = sweep["rail_v"], sweep["gate_v"], sweep["qrev_c"]
    # under 1 fC a cycle (14 nA) the reverse charge is left out, as noise against the forward current
    used = charge > 1e-15
    if used.sum() < 4:
        raise ModelError("fewer than four sweep points show reverse charge")
    names = ["Q_0", "g_0", "k_v", "s"]

    # Q_0 is fitted as its logarithm, which spans many decades over corners
    def residual(p):
        params = dict(zip(names, [math.exp(p[0]), *p[1:]]))
        return np.log(reverse_charge(rail[used], gate[used], params)) - np.log(charge[used])
    best = None
    for threshold in (0.3, 0.6, 0.9):
        for slope in (0.03, 0.1):
            candidate = fit(residual, names, [math.log(1e-10), threshold, 0.2, slope], [-60, -2, -3, 0.005], [0, 3, 3, 1],
                            1.0, "in ln Q", limit=1.0)
            if best is None or candidate.rms < best.rms:
                best = candidate
    reverse = Fit(names, np.array([math.exp(best.values[0]), *best.values[1:]]), best.rms, best.unit)
    forward = sweep["iout_a"] + CARRIER_HZ * charge
    back = CARRIER_HZ * charge
    big = back > 0.05 * np.abs(forward) + 1e-6
    alpha = float(np.clip(np.mean((sweep["amplitude_v"][big] * forward[big] - sweep["pin_w"][big])
                                  / (sweep["amplitude_v"][big] * back[big])), 0, 1)) if big.any() else 0.0
    return reverse, alpha


def rail_shapes(ramps):
    """The rails of the ramp sweep as functions of the time since their start."""
    return [lambda t, rate=rate, final=final, tau=tau: rate * t + final * (1 - math.exp(-t / tau))
            for rate, final, tau in zip(ramps["rate_v_per_s"], ramps["final_v"], ramps["tau_s"])]


def rail_ready(rail_at, start, bias):
    """READY on a forced rail by the bias's progress, placed within its step."""
    time, progress = start, 0.0
    while time < LONGEST_S:
        gain = STEP_S / startup_time(rail_at(time - start), bias)
        if progress + gain >= 1.0:
            return crossing(time, STEP_S, progress, progress + gain, 1.0)
        progress += gain
        time += STEP_S
    return LONGEST_S


def fit_bias(steps, ramps=None):
    """t_0, k and V_R from READY after rail steps and, where given, on rising rails."""
    names = ["t_0", "k", "V_R"]
    cases = [(lambda t, rail=rail: rail, STEP_START_S, ready) for rail, ready in zip(steps["rail_v"], steps["ready_s"])]
    if ramps is not None:
        cases += [(shape, start, ready) for shape, start, ready in zip(rail_shapes(ramps), ramps["start_s"], ramps["ready_s"])]

    def residual(p):
        params = dict(zip(names, p))
        return np.array([(rail_ready(rail_at, start, params) - ready) / ready for rail_at, start, ready in cases]) / 0.01
    return fit(residual, names, [1e-6, 1.5e-6, 0.45], [0, 0, 0], [1e-4, 1e-4, 0.99 * steps["rail_v"].min()], 0.01,
               "relative", limit=20.0, diff_step=1e-3)


def rail_pg(rail_at, start, bias, comparator):
    """PG on a forced rail, rail_at(time) from 0 V at start, by the same bias and comparator as the charge."""
    time, progress, decision = start, 0.0, 0.0
    while time < LONGEST_S:
        rail = rail_at(time - start)
        progress += STEP_S / startup_time(rail, bias)
        if progress >= comparator["beta"]:
            new_decision = comparator_step(decision, rail, STEP_S, comparator)
            if new_decision >= comparator["K"]:
                return crossing(time, STEP_S, decision, new_decision, comparator["K"])
            decision = new_decision
        time += STEP_S
    return LONGEST_S


def fit_comparator(ramps, steps, bias):
    """V_PG, K, floor and beta from PG on rail steps and on rising rails.

    The integrator's clamp makes the error piecewise smooth, so a coarse grid
    picks the start of the least-squares fit.
    """
    names = ["V_PG", "K", "floor", "beta"]
    cases = [(shape, start, pg) for shape, start, pg in zip(rail_shapes(ramps), ramps["start_s"], ramps["pg_s"]) if np.isfinite(pg)]
    cases += [(lambda t, rail=rail: rail, STEP_START_S, pg) for rail, pg in zip(steps["rail_v"], steps["pg_s"])]
    if len(cases) < 5:
        raise ModelError(f"only {len(cases)} sweep runs show PG, fewer than five")

    def residual(p):
        params = dict(zip(names, p))
        return np.array([(rail_pg(rail_at, start, bias, params) - pg) / pg for rail_at, start, pg in cases]) / 0.01
    grid = itertools.product((1.45, 1.5, 1.55, 1.6), (0.02e-6, 0.1e-6, 0.3e-6), (0.0, 0.2e-6, 0.6e-6), (0.8, 1.0, 1.2))
    start = min(grid, key=lambda p: float(np.sum(residual(p) ** 2)))
    return fit(residual, names, list(start), [1.2, 1e-9, 0.0, 0.1], [1.8, 2e-6, 2e-6, 1.5], 0.01, "relative", limit=10.0,
               diff_step=1e-2, x_scale=[0.05, 0.05e-6, 0.1e-6, 0.1])


def fit_gate(step):
    time, voltage = step["time_s"], step["fg_v"]
    final = voltage[-1]
    names = ["tau_Q", "v_0", "v_1"]

    def residual(p):
        return (p[2] + (p[1] - p[2]) * np.exp(-time / p[0]) - voltage) / 1e-3
    return fit(residual, names, [10e-6, voltage[0], final], [1e-7, -1, -1], [1e-3, 3, 3], 1e-3, "V", limit=5.0)


def line(x, y, names, unit):
    coefficients, residuals, *_ = np.polyfit(x, y, 1, full=True)
    rms = float(np.sqrt(residuals[0] / len(x))) if len(residuals) else 0.0
    return Fit(names, np.array([coefficients[1], coefficients[0]]), rms, unit)


def build(folder, bridge_limit=3.0):
    """Fit every mechanism from the sweep files in folder.

    bridge_limit is the largest rms error of the bridge's forward current,
    in units of 10 uA plus 3 %, that the fit may leave.
    """
    bridge_sweep = read_sweep(folder, "bridge")
    rail_sweep = read_sweep(folder, "rail")
    ramps = read_sweep(folder, "ramp")
    steps = read_sweep(folder, "step")
    step = read_sweep(folder, "gatestep")
    asleep = read_sweep(folder, "asleep")
    tank = fit_tank(bridge_sweep)
    reverse, alpha = fit_reverse(bridge_sweep)
    reverse = Fit(reverse.names + ["alpha"], np.append(reverse.values, alpha), reverse.rms, reverse.unit)
    bridge = fit_bridge(bridge_sweep, bridge_limit)
    pins = fit_pins(bridge_sweep, reverse)
    bias = fit_bias(rail_sweep, ramps)
    comparator = fit_comparator(ramps, steps, bias)
    gate = fit_gate(step)
    quiescent = line(rail_sweep["rail_v"], rail_sweep["iq_a"], ["I_q0", "g_q"], "A")
    sleeping = line(asleep["rail_v"], asleep["iasleep_a"], ["I_s0", "g_s"], "A")
    taps_off = np.abs(bridge_sweep["gate_v"]) < 0.05
    passive = np.argsort(np.where(taps_off, bridge_sweep["rail_v"], np.inf))[:np.sum(taps_off)]
    if passive.size < 2:
        raise ModelError("the bridge sweep has fewer than two points with the taps at the rails")
    gates = {"w_in": float(np.mean(bridge_sweep["swing"])), "tau_Q": gate["tau_Q"],
             "rail_v": np.concatenate([[0.0], bridge_sweep["rail_v"][passive]]),
             "rf_mean_v": np.concatenate([[0.0], bridge_sweep["rf_mean_v"][passive]])}
    generator = {"V_B": float(np.mean(rail_sweep["vb_v"]))}
    supply = dict(zip(quiescent.names, quiescent.values)) | dict(zip(sleeping.names, sleeping.values))
    fits = [("tank", tank), ("bridge", bridge), ("reverse", reverse), ("bias", bias), ("comparator", comparator),
            ("gate", gate), ("quiescent", quiescent), ("asleep", sleeping)]
    fits.insert(3, ("pins", pins))
    return Model(tank, bridge, reverse, gates, generator, dict(zip(pins.names, pins.values)), bias, comparator, supply, fits)
