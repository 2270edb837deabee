import argparse
import itertools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import efficiency, fingers, netlist

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "aalder_top.spice"
PINS = ["rf_p", "rf_n", "vstore", "vload", "0", "pd", "vddl", "vref", "pg"]
VECTORS = {"rf_p": "v(RF_P)", "rf_n": "v(RF_N)", "i_p": "i(VIP)", "i_n": "i(VIN)", "vstore": "v(VSTORE)", "i_out": "i(VOUT)",
           "ids_p1": "ids_p1", "ids_p2": "ids_p2"}
BRIDGE = "xdut.xrect"
LEGS = {1: "rf_p", 2: "rf_n"}
# First guesses of the gain from EMF to pins and of the rail's share of the
# amplitude at each corner, read from earlier runs; the search corrects both,
# and a corner not listed starts from the typical one. The stress case starts
# its rail high on purpose, since it takes the rail as it comes.
CASES = {"vce": {"amplitude": 1.8, "iload": 100e-6, "guess": {"tt": (12.754, 0.891), "ss_cold": (12.22, 0.909), "ff_hot": (12.51, 0.886)}},
         "pce": {"amplitude": 2.0, "iload": 1e-3, "guess": {"tt": (7.023, 0.807), "ss_cold": (6.81, 0.841), "ff_hot": (6.98, 0.781)}},
         "stress": {"amplitude": 3.0, "iload": 0.0, "guess": {"tt": (13.12, 0.95), "ss_cold": (13.36, 0.95), "ff_hot": (13.12, 0.95)},
                    "unsettled": True}}
CARRIER_HZ = 13.56e6
RUN = {"thold": 1e-9, "tramp": 0.0}
AWAKE = [".nodeset v(xdut.PDH)=0 v(xdut.READY)={vst}"]
# The asleep start settles with the carrier off for this long: the floating
# gates follow their taps through R_Q with 5 to 20 us over corners.
SETTLE_S = 150e-6
STORE_F = 1e-9
CYCLES = 20
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted|Unable to open", re.M)


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "corner")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this through signoff") from None


def pass_devices(paths, instance=BRIDGE):
    """{leg: [device paths]} of the PMOS pass devices, found by their nets.

    An extracted core is flat and renumbered, and its fingers may come out as
    separate devices, so a leg is every sg13_hv_pmos of the bridge whose gate
    is that leg's floating gate (fgp1, fgp2). Each must join the rail to the
    leg's RF node.
    """
    circuits = netlist.subcircuits(paths)
    if "aalder_rect" not in circuits:
        raise BenchError(f"no aalder_rect in {', '.join(str(path) for path in paths)}")
    ports = circuits["aalder_rect"][0]
    devices = netlist.flatten(circuits, "aalder_rect", instance, ports)
    legs = {}
    for leg, node in LEGS.items():
        gate = f"{instance}.fgp{leg}"
        found = [(path, nets) for path, model, nets in devices if model == "sg13_hv_pmos" and nets["g"] == gate]
        if not found:
            raise BenchError(f"no sg13_hv_pmos has its gate on {gate}, so leg {leg} can't be read")
        for path, nets in found:
            if {nets["d"], nets["s"]} != {node, "vstore"}:
                raise BenchError(f"{path} has its gate on {gate} but joins {nets['d']} and {nets['s']}, not vstore and {node}")
        legs[leg] = [path for path, _ in found]
    return legs


def wiring_ff(paths, gates=("fgn1", "fgp1")):
    """Capacitance of the drawn wiring on each floating gate, in fF; zero on the schematic."""
    circuits = netlist.subcircuits(paths)
    if "aalder_rect" not in circuits:
        raise BenchError(f"no aalder_rect in {', '.join(str(path) for path in paths)}")
    total = {gate: 0.0 for gate in gates}
    for words in circuits["aalder_rect"][1]:
        if words[0].startswith("c") and len(words) >= 4:
            for gate in gates:
                if gate in words[1:3]:
                    total[gate] += 1e15 * fingers.number(words[3])
    return total


def leg_sums(legs):
    """ngspice lines that add the drain currents of each leg's devices into ids_p1 and ids_p2."""
    lines = []
    for leg, paths in legs.items():
        for index, path in enumerate(paths):
            current = f"@n.{path}.nsg13_hv_pmos[ids]"
            lines.append(f"let ids_p{leg} = {current}" if index == 0 else f"let ids_p{leg} = ids_p{leg} + {current}")
    return lines


def deck(setting, params, tag, control, extra=()):
    """Write carrier_TAG.sp around benches/carrier.sp, run it, and return the log text."""
    folder = Path(setting["dir"])
    lines = [f"* carrier run {tag}", f'.include "{setting["header"]}"', f'.include "{setting["netlist"]}"', f'.include "{TOP}"',
             ".param " + " ".join(f"{name}={value:.6g}" for name, value in (RUN | params).items()),
             f'.include "{ROOT / "benches" / "carrier.sp"}"', *extra, ".control", *control, ".endc", ".end"]
    (folder / f"carrier_{tag}.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", f"carrier_{tag}.sp"], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"carrier_{tag}.log").write_text(text)
    if done.returncode != 0 or ERRORS.search(text):
        raise BenchError(f"ngspice failed in run {tag}; see carrier_{tag}.log")
    return text


def simulate(setting, params, tag, vectors, legs=None, extra=()):
    """One transient of benches/carrier.sp; returns {name: waveform} for the vectors given.

    With legs, the pass devices' currents are saved and summed by leg first.
    extra holds deck lines for the operating point, such as nodesets.
    """
    data = Path(setting["dir"]) / f"carrier_{tag}.dat"
    probes = " ".join(vectors.values())
    saved = [probe for probe in vectors.values() if not probe.startswith("ids_p")]
    sums = []
    if legs:
        saved += [f"@n.{path}.nsg13_hv_pmos[ids]" for paths in legs.values() for path in paths]
        sums = leg_sums(legs)
    data.unlink(missing_ok=True)
    deck(setting, params, tag, [f"save {' '.join(saved)}", "run", *sums, f"wrdata {data.name} {probes}"], extra)
    return efficiency.read_wrdata(data, list(vectors))


def final_voltages(path):
    """{node: voltage} at the last point of an ASCII raw file, device-internal nodes left out."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no raw file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        rows = [line.split() for line in lines[lines.index("Values:") + 1:] if line.strip()]
        if points < 1 or len(rows) != points * count or len(rows[-count]) != 2:
            raise ValueError
        last = [float(rows[-count][1])] + [float(row[0]) for row in rows[-count + 1:]]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ASCII raw file with a complete last point") from None
    found = {name[2:-1]: value for name, value in zip(names, last) if name.startswith("v(") and "#" not in name}
    if not all(math.isfinite(value) for value in found.values()):
        raise BenchError(f"{path}: a node voltage is not finite")
    if not found:
        raise BenchError(f"{path}: no node voltages")
    return found


def asleep_start(setting, params):
    """Nodesets that put the operating point of a run with PD high at its settled asleep state.

    The operating point with PD high on its own failed at ss, 105 C, where the
    divider string floats at the rail with its foot switch off. A transient
    with no operating point finds the state instead: PD high, the carrier off
    and the store ramped up through the precharge switch, until the floating
    gates have settled.
    """
    settle = params | {"emf": 0.0, "pdv": float(setting["vdd"]), "tpd": 1.0, "thold": 1.0, "tramp": 1e-6, "tstop": SETTLE_S}
    raw = Path(setting["dir"]) / "carrier_asleep.raw"
    raw.unlink(missing_ok=True)
    deck(setting, settle, "asleep", [f"tran 10n {SETTLE_S:.6g} {SETTLE_S - 0.2e-6:.6g} 1u uic", "set filetype=ascii", f"write {raw.name}"])
    return [f".nodeset v({node})={value:.9g}" for node, value in final_voltages(raw).items()]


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


def first_guess(case, corner):
    """(EMF, rail) that the search starts from at a corner."""
    gain, share = case["guess"].get(corner, case["guess"]["tt"])
    return case["amplitude"] / gain, share * case["amplitude"]


def search(setting, case, legs, runs=8):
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
    emf, rail = first_guess(case, setting["corner"])
    tried, low, high = [], None, None
    for run in range(runs):
        params = {"emf": emf, "vst": rail, "iload": iload, "pdv": 0, "tpd": 1e-9, "tstop": 90 * period}
        result = figures(simulate(setting, params, f"s{run}", VECTORS, legs, AWAKE), iload > 0)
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
    waves = simulate(setting, params, "stress", {net: f"v({net})" for net in nets}, extra=AWAKE)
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
    parser.add_argument("--wake-at", metavar="CORNER", help="run the case that starts from a PD release at this corner only")
    args = parser.parse_args(argv)
    setting = environment()
    legs = pass_devices([setting["netlist"]])
    for gate, capacitance in wiring_ff([setting["netlist"]]).items():
        print(f"{gate}_wiring_ff = {capacitance:.4g}")
    params, result = search(setting, CASES[args.case], legs)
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
    elif not args.no_wake and args.wake_at in (None, setting["corner"]):
        wake = params | {"pdv": float(setting["vdd"]), "tpd": 2e-6, "tstop": 2e-6 + 400 / CARRIER_HZ}
        result = figures(simulate(setting, wake, "wake", VECTORS, legs, asleep_start(setting, params)))
        print(f"wake_amplitude_v = {result['amplitude_v']:.5g}")
        print(f"wake_{args.case}_pct = {result[args.case + '_pct']:.5g}")
        print(f"wake_qrev_pc = {result['qrev_pc']:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, efficiency.WaveformError, netlist.NetlistError, fingers.FingerError) as error:
        print(f"carrier bench failed: {error}", file=sys.stderr)
        sys.exit(1)
