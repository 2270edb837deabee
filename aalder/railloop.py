import argparse
import resource
import sys
from pathlib import Path

import numpy as np

from . import carrier, efficiency, fingers, netlist

DECK = carrier.ROOT / "benches" / "railloop.sp"
SAVED = ["v(rf_p)", "v(rf_n)", "v(vstore)", "v(xdut.vbp)"]

# The carrier case steps the EMF by +10 % and back at the pce point (2.0 V peak
# with 1 mA). The load case steps 10 uA to 0.5 mA at the strongest field, 3.0 V
# peak with 10 uA. In runs of this bench (core extracted, other blocks on their
# schematics) a step to 1 mA there took the rail below 0.7 V and still falling
# 8 us later at tt and ss_cold, since the link can't carry 1 mA at that field,
# and an EMF that can puts the pins near 3.7 V at 10 uA. First guesses
# come from runs of this bench: the gain from EMF to pins, the rail's share of
# the amplitude and the RF nodes' mean as a share of the rail.
CASES = {"carrier": {"amplitude": 2.0, "ilow": 1e-3, "ihigh": 1e-3, "steps": ("up", "down"),
                     "guess": {"tt": (7.12, 0.797, 0.428), "ss_cold": (7.18, 0.794, 0.43)}},
         "load": {"amplitude": 3.0, "ilow": 10e-6, "ihigh": 0.5e-3, "steps": ("on", "off"),
                  "guess": {"tt": (13.66, 0.929, 0.40), "ss_cold": (13.39, 0.925, 0.40)}}}

# The store is held at its guess while the tank rings up, then left free until
# the first step, so that the pins' amplitude and the rail's drift before the
# step can be read. Each step is held long enough for the tank and the store
# to settle (a few microseconds) and for a ring of the PMOS tap to show. The
# floating gates' recovery through R_Q (5 to 20 us) is still going on at the
# end of a step, and the tail figure gives its size.
HOLD_S = 1e-6
SETTLE_S = 2e-6
STEP_S = 7e-6
BEFORE_S = 0.5e-6
END_S = 0.5e-6
TAIL_S = 2e-6
BAND = 0.1
MISS = 0.02
RUNS = 3
# reltol=1e-3 as in the stress runs, for less CPU time; only the envelope matters here.
OPTIONS = (".option reltol=1e-3",)


def schedule(name, case):
    """Step times (tup, tdown, tload, tback) and the run's end for a case; a step that the case does not take lies past the end."""
    never = 1.0
    if name == "carrier":
        times = {"tup": SETTLE_S, "tdown": SETTLE_S + STEP_S, "tload": never, "tback": 2 * never}
    else:
        times = {"tup": never, "tdown": 2 * never, "tload": SETTLE_S, "tback": SETTLE_S + STEP_S}
    return times, SETTLE_S + len(case["steps"]) * STEP_S


def cycles(waves):
    """Per carrier cycle: middle time, mean rail and VBP, and peak of v(RF_P, RF_N)."""
    time = waves["time"]
    differential = waves["rf_p"] - waves["rf_n"]
    edges = efficiency.rising_crossings(time, differential)
    if len(edges) < 20:
        raise carrier.BenchError(f"{len(edges)} carrier cycles in the run")
    periods = np.diff(edges)
    if periods.max() > 1.5 * periods.min():
        raise carrier.BenchError(f"carrier periods from {periods.min():.4g} to {periods.max():.4g} s: not a steady carrier")
    spans = list(zip(edges[:-1], edges[1:]))
    mean = lambda values: np.array([efficiency.integral(time, values, start, end) / (end - start) for start, end in spans])
    return {"time": 0.5 * (edges[:-1] + edges[1:]), "vstore": mean(waves["vstore"]), "vbp": mean(waves["xdut.vbp"]),
            "amplitude": efficiency.peaks(time, differential, edges)}


def window_mean(series, name, start, end):
    inside = (series["time"] >= start) & (series["time"] <= end)
    if np.count_nonzero(inside) < 3:
        raise carrier.BenchError(f"fewer than three carrier cycles from {1e6 * start:.4g} to {1e6 * end:.4g} us")
    return float(np.mean(series[name][inside]))


def response(series, name, start, end):
    """{change, overshoot, ring, settle, tail} of one quantity after a step at start, read until end.

    The new level is the mean over the window's last END_S. The overshoot is
    the largest excursion past that level in the step's direction, in % of the
    whole change, so a monotonic approach reads zero. The last END_S, which
    sets the level, is left out of it. A loop that still rings at the end of
    the window leaves that level anywhere in its swing, so the ring figure needs
    no level: it is the largest retreat after a peak, in % of the excursion from
    the level before the step to that peak, counted once the excursion has
    passed half its largest value. A second-order loop reads its overshoot on
    both figures, and an undamped one reads 100 % on the ring. The settling time
    runs until the quantity last leaves a band of BAND of the change around the
    new level. The tail is the move over the last TAIL_S.
    """
    before = window_mean(series, name, start - BEFORE_S, start)
    after = window_mean(series, name, end - END_S, end)
    change = after - before
    if change == 0:
        raise carrier.BenchError(f"{name} did not move on the step at {1e6 * start:.4g} us")
    inside = (series["time"] > start) & (series["time"] <= end - END_S)
    time, values = series["time"][inside], series[name][inside]
    past = np.sign(change) * (values - after)

    excursion = np.sign(change) * (values - before)
    highest = np.maximum.accumulate(excursion)
    counted = highest >= 0.5 * highest.max()
    ring = 100 * float(np.max((highest - excursion)[counted] / highest[counted])) if highest.max() > 0 else 0.0

    outside = np.nonzero(np.abs(values - after) > BAND * abs(change))[0]
    return {"change": change, "overshoot": 100 * max(0.0, float(past.max())) / abs(change), "ring": ring,
            "settle": float(time[outside[-1]] - start) if len(outside) else 0.0,
            "tail": after - window_mean(series, name, end - TAIL_S - END_S, end - TAIL_S)}


def run_case(setting, name, case):
    """The case's transient, repeated with a corrected EMF and rail until the amplitude before the first step is within MISS.

    Returns the per-cycle series, the run's parameters and the CPU time spent.
    """
    gain, share, common = case["guess"].get(setting["corner"], case["guess"]["tt"])
    target = case["amplitude"]
    emf, rail = target / gain, share * target
    times, stop = schedule(name, case)
    spent = 0.0
    tried = []
    for attempt in range(RUNS):
        params = {"emf": emf, "vst": rail, "common": common * rail, "thold": HOLD_S,
                  "ilow": case["ilow"], "ihigh": case["ihigh"], "tstop": stop} | times
        raw = Path(setting["dir"]) / f"railloop_{name}{attempt}.raw"
        raw.unlink(missing_ok=True)
        control = [f"save {' '.join(SAVED)}", "run", "set filetype=binary", f"write {raw.name} {' '.join(SAVED)}"]
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        carrier.deck(setting, params, f"{name}{attempt}", control, [*carrier.AWAKE, *OPTIONS], DECK)
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
        spent += end.ru_utime - start.ru_utime + end.ru_stime - start.ru_stime
        series = cycles(carrier.read_raw(raw))
        amplitude = window_mean(series, "amplitude", SETTLE_S - BEFORE_S, SETTLE_S)
        settled = window_mean(series, "vstore", SETTLE_S - BEFORE_S, SETTLE_S)
        tried.append((round(emf, 5), round(amplitude, 4)))
        if abs(amplitude / target - 1) <= MISS:
            return series, params, spent
        emf *= target / amplitude
        rail = settled * target / amplitude
    raise carrier.BenchError(f"{name}: no run within {100 * MISS:.3g} % of {target} V before the step after {RUNS} runs (emf, amplitude): {tried}")


def write_series(path, series):
    columns = ("time", "vstore", "vbp", "amplitude")
    data = np.column_stack([series[column] for column in columns])
    np.savetxt(path, data, fmt="%.6g", delimiter=",", header="time_s,vstore_v,vbp_v,amplitude_v", comments="")


def read_series(path):
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 3 or data.shape[1] != 4:
        raise carrier.BenchError(f"{path}: not a series written by this bench")
    return dict(zip(("time", "vstore", "vbp", "amplitude"), data.T))


def plot(folders, output):
    """Rail, VBP and the pins' amplitude per carrier cycle for each case, one line a run folder (named by its last part)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, len(CASES), figsize=(9, 5), dpi=100, sharex="col")
    for column, name in enumerate(sorted(CASES)):
        top, bottom = axes[0][column], axes[1][column]
        for folder in folders:
            series = read_series(Path(folder) / f"railloop_{name}.csv")
            time = 1e6 * series["time"]
            line, = top.plot(time, series["vstore"], linewidth=1, label=f"VSTORE {Path(folder).name}")
            top.plot(time, series["vbp"], linewidth=1, linestyle="--", color=line.get_color())
            bottom.plot(time, series["amplitude"], linewidth=1, color=line.get_color(), label=Path(folder).name)
        for index in range(len(CASES[name]["steps"])):
            for axis in (top, bottom):
                axis.axvline(1e6 * (SETTLE_S + index * STEP_S), color="0.6", linewidth=0.8)
        top.set_title(f"{name} steps (VBP dashed)", fontsize=10)
        top.set_ylabel("cycle mean (V)")
        bottom.set_ylabel("pins' peak (V)")
        bottom.set_xlabel("time (us)")
        bottom.legend(fontsize=8)
        for axis in (top, bottom):
            axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rail loop bench for signoff: carrier and load steps around the macro")
    parser.add_argument("cases", nargs="*", choices=sorted(CASES), help="all of them when none is named")
    parser.add_argument("--plot", metavar="PNG", help="plot the series of earlier runs instead of simulating")
    parser.add_argument("--runs", nargs="+", default=[], metavar="FOLDER", help="run folders that hold railloop_*.csv, for --plot")
    args = parser.parse_args(argv)
    if args.plot:
        plot(args.runs, args.plot)
        return
    names = args.cases or sorted(CASES)
    setting = carrier.environment()
    worst = {"rail_overshoot_pct": 0.0, "rail_ring_pct": 0.0, "rail_settle_us": 0.0}
    for name in names:
        case = CASES[name]
        series, params, spent = run_case(setting, name, case)
        write_series(Path(setting["dir"]) / f"railloop_{name}.csv", series)
        print(f"* {name}: {spent:.0f} CPU-seconds in ngspice")
        print(f"{name}_emf_v = {params['emf']:.5g}")
        print(f"{name}_amplitude_v = {window_mean(series, 'amplitude', SETTLE_S - BEFORE_S, SETTLE_S):.5g}")
        print(f"{name}_vstore_v = {window_mean(series, 'vstore', SETTLE_S - BEFORE_S, SETTLE_S):.5g}")
        drift = window_mean(series, "vstore", SETTLE_S - BEFORE_S, SETTLE_S) - window_mean(series, "vstore", HOLD_S, HOLD_S + BEFORE_S)
        print(f"{name}_drift_mv = {1e3 * drift:.4g}")
        drift = window_mean(series, "vbp", SETTLE_S - BEFORE_S, SETTLE_S) - window_mean(series, "vbp", HOLD_S, HOLD_S + BEFORE_S)
        print(f"{name}_vbp_drift_mv = {1e3 * drift:.4g}")
        tap = window_mean(series, "vstore", SETTLE_S - BEFORE_S, SETTLE_S) - window_mean(series, "vbp", SETTLE_S - BEFORE_S, SETTLE_S)
        print(f"{name}_tap_v = {tap:.4g}")
        for index, step in enumerate(case["steps"]):
            start = SETTLE_S + index * STEP_S
            end = start + STEP_S
            rail = response(series, "vstore", start, end)
            label = f"{name}_{step}"
            print(f"{label}_rail_change_mv = {1e3 * rail['change']:.4g}")
            print(f"{label}_rail_overshoot_pct = {rail['overshoot']:.3g}")
            print(f"{label}_rail_ring_pct = {rail['ring']:.3g}")
            print(f"{label}_rail_settle_us = {1e6 * rail['settle']:.3g}")
            print(f"{label}_rail_tail_mv = {1e3 * rail['tail']:.3g}")
            for other in ("vbp", "amplitude"):
                found = response(series, other, start, end)
                print(f"{label}_{other}_overshoot_pct = {found['overshoot']:.3g}")
                print(f"{label}_{other}_ring_pct = {found['ring']:.3g}")
            for figure in ("overshoot", "ring"):
                worst[f"rail_{figure}_pct"] = max(worst[f"rail_{figure}_pct"], rail[figure])
            worst["rail_settle_us"] = max(worst["rail_settle_us"], 1e6 * rail["settle"])
    if len(names) == len(CASES):
        for figure, value in worst.items():
            print(f"{figure} = {value:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (carrier.BenchError, efficiency.WaveformError, netlist.NetlistError, fingers.FingerError) as error:
        print(f"rail loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
