import argparse
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import efficiency, netlist

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "aalder_top.spice"
PINS = ["rf_p", "rf_n", "vstore", "vload", "0", "pd", "vddl", "vref", "pg"]
VECTORS = {"rf_p": "v(RF_P)", "rf_n": "v(RF_N)", "i_p": "i(VIP)", "i_n": "i(VIN)", "vstore": "v(VSTORE)", "i_out": "i(VOUT)",
           "ids_p1": "@n.xdut.xrect.xmp1.nsg13_hv_pmos[ids]", "ids_p2": "@n.xdut.xrect.xmp2.nsg13_hv_pmos[ids]"}
# First guesses of the gain from EMF to pins and of the rail's share of the
# amplitude, read from runs at tt; the search corrects both.
CASES = {"vce": {"amplitude": 1.8, "iload": 100e-6, "gain": 12, "share": 0.89},
         "pce": {"amplitude": 2.0, "iload": 1e-3, "gain": 6.8, "share": 0.83},
         "stress": {"amplitude": 3.0, "iload": 0.0, "gain": 14, "share": 0.95, "unsettled": True}}
CARRIER_HZ = 13.56e6
STORE_F = 1e-9
CYCLES = 20
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted|Unable to open", re.M)


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this through signoff") from None


def simulate(setting, params, tag, vectors):
    """One transient of benches/carrier.sp; returns {name: waveform} for the vectors given."""
    folder = Path(setting["dir"])
    deck, data = folder / f"carrier_{tag}.sp", folder / f"carrier_{tag}.dat"
    probes = " ".join(vectors.values())
    lines = [f"* carrier run {tag}", f'.include "{setting["header"]}"', f'.include "{setting["netlist"]}"', f'.include "{TOP}"',
             ".param " + " ".join(f"{name}={value:.6g}" for name, value in params.items()),
             f'.include "{ROOT / "benches" / "carrier.sp"}"',
             ".control", f"save {probes}", "run", f"wrdata {data.name} {probes}", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    data.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"carrier_{tag}.log").write_text(text)
    if done.returncode != 0 or ERRORS.search(text):
        raise BenchError(f"ngspice failed in run {tag}; see carrier_{tag}.log")
    return efficiency.read_wrdata(data, list(vectors))


def backward(waves, leg):
    """Current of a PMOS pass device from the rail to its RF node, zero the other way.

    The kit's PSP model gives ids as a magnitude, whichever terminal acts as
    the drain, so the direction comes from the voltage across the device.
    """
    node = waves["rf_p"] if leg == 1 else waves["rf_n"]
    return np.where(waves["vstore"] > node, waves[f"ids_p{leg}"], 0.0)


def figures(waves, power=True):
    result = efficiency.conversion(waves, CYCLES, power)
    edges = efficiency.whole_cycles(waves["time"], waves["rf_p"] - waves["rf_n"], CYCLES)
    legs = [efficiency.reverse_charge(waves["time"], backward(waves, leg), edges) for leg in (1, 2)]
    result["qrev_pc"] = 1e12 * efficiency.worst(legs, minimum=False)
    start = np.interp(edges[0], waves["time"], waves["vstore"])
    result["end_v"] = float(np.interp(edges[-1], waves["time"], waves["vstore"]))
    result["drift_mv"] = 1e3 * (result["end_v"] - start)
    return result


def settled_mv(result, iload):
    """The rail drift across the window that still counts as steady.

    Either 0.5% of the rail, or a net charging current of 2% of the load into
    the 1 nF store, whichever is larger.
    """
    return max(5 * result["vstore_v"], 0.02 * iload * result["window_us"] * 1e-6 / STORE_F * 1e3)


def search(setting, case, runs=8):
    """Secant search over the EMF for the target peak of v(RF_P, RF_N) in steady state.

    A run counts once its amplitude is within 1% of the target and the rail
    has settled (settled_mv). The rail starts where the last
    unsteady run ended. The secant step falls back to bisection once the
    target is bracketed. At ss_cold the amplitude can jump by several percent
    for a change of EMF under 0.1%, so a bracket narrower than 0.05% ends the
    search at its nearer end, and the miss is printed. The stress case takes
    its rail as it comes: with no load the rail drifts for hundreds of
    microseconds, and a rail still above its final value only adds stress.
    """
    period = 1 / CARRIER_HZ
    target, iload = case["amplitude"], case["iload"]
    emf, rail = target / case["gain"], case["share"] * target
    tried, low, high = [], None, None
    for run in range(runs):
        params = {"emf": emf, "vst": rail, "iload": iload, "pdv": 0, "tpd": 1e-9, "tstop": 90 * period}
        result = figures(simulate(setting, params, f"s{run}", VECTORS), iload > 0)
        amplitude = result["amplitude_v"]
        tried.append((params, result))
        steady = abs(result["drift_mv"]) <= settled_mv(result, iload) or case.get("unsettled", False)
        if not steady:
            rail = result["end_v"] * target / amplitude
        elif abs(amplitude - target) <= 0.01 * target:
            return params, result
        if steady and amplitude < target and (low is None or emf > low[0]):
            low = (emf, amplitude)
        if steady and amplitude > target and (high is None or emf < high[0]):
            high = (emf, amplitude)
        if low and high and high[0] - low[0] < 5e-4 * high[0]:
            params, result = min(tried, key=lambda pair: abs(pair[1]["amplitude_v"] - target))
            return params, result
        if len(tried) == 1 or tried[-1][1]["amplitude_v"] == tried[-2][1]["amplitude_v"]:
            step = emf * target / amplitude
        else:
            (e0, a0), (e1, a1) = [(pair[0]["emf"], pair[1]["amplitude_v"]) for pair in tried[-2:]]
            step = e1 + (target - a1) * (e1 - e0) / (a1 - a0)
        if low and high and not low[0] < step < high[0]:
            step = 0.5 * (low[0] + high[0])
        emf = step
    summary = [(round(p["emf"], 6), round(r["amplitude_v"], 4), round(r["drift_mv"], 1)) for p, r in tried]
    raise BenchError(f"no steady run within 1% of {target} V after {runs} runs (emf, amplitude, drift in mV): {summary}")


def stress(setting, params):
    """Largest voltage across any terminal pair of any device, over the run."""
    circuits = netlist.subcircuits([setting["netlist"], TOP])
    devices = netlist.flatten(circuits, "aalder_top", "xdut", PINS)
    nets = sorted({net for _, _, terminals in devices for net in terminals.values() if net != "0"})
    waves = simulate(setting, params, "stress", {net: f"v({net})" for net in nets})
    waves["0"] = np.zeros_like(waves["time"])
    worst = (-1.0, "", "")
    for path, model, terminals in devices:
        for (one, first), (two, second) in itertools.combinations(terminals.items(), 2):
            if first != second:
                span = float(np.max(np.abs(waves[first] - waves[second])))
                worst = max(worst, (span, path, f"{one}-{two}"))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Steady-state carrier bench for signoff")
    parser.add_argument("case", choices=sorted(CASES))
    parser.add_argument("--no-wake", action="store_true", help="skip the case that starts from a PD release")
    args = parser.parse_args(argv)
    setting = environment()
    params, result = search(setting, CASES[args.case])
    print(f"amplitude_v = {result['amplitude_v']:.5g}")
    print(f"amplitude_miss_pct = {100 * (result['amplitude_v'] / CASES[args.case]['amplitude'] - 1):.3g}")
    print(f"vstore_v = {result['vstore_v']:.5g}")
    print(f"vce_pct = {result['vce_pct']:.5g}")
    if "pce_pct" in result:
        print(f"pce_pct = {result['pce_pct']:.5g}")
    print(f"qrev_pc = {result['qrev_pc']:.5g}")
    print(f"drift_mv = {result['drift_mv']:.5g}")
    if args.case == "stress":
        span, path, pair = stress(setting, params | {"tstop": 60 / CARRIER_HZ})
        print(f"vmax_v = {span:.5g}")
        print(f"* set by {path}, {pair}")
    elif not args.no_wake:
        wake = params | {"pdv": float(setting["vdd"]), "tpd": 2e-6, "tstop": 2e-6 + 400 / CARRIER_HZ}
        result = figures(simulate(setting, wake, "wake", VECTORS))
        print(f"wake_amplitude_v = {result['amplitude_v']:.5g}")
        print(f"wake_{args.case}_pct = {result[args.case + '_pct']:.5g}")
        print(f"wake_qrev_pc = {result['qrev_pc']:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, efficiency.WaveformError, netlist.NetlistError) as error:
        print(f"carrier bench failed: {error}", file=sys.stderr)
        sys.exit(1)
