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
CASES = {"vce": {"amplitude": 1.8, "iload": 100e-6, "guess": {"tt": (12.754, 0.891), "ss_cold": (12.39444, 0.908772), "ff_hot": (12.67758, 0.886)}},
         "pce": {"amplitude": 2.0, "iload": 1e-3, "guess": {"tt": (7.055346, 0.82), "ss_cold": (6.918716, 0.840), "ff_hot": (7.01525, 0.79)}},
         "stress": {"amplitude": 3.0, "iload": 0.0, "guess": {"tt": (13.38354, 0.95), "ss_cold": (14.66742, 0.95), "ff_hot": (13.25058, 0.95)},
                    "unsettled": True}}
CARRIER_HZ = 13.56e6
RUN = {"thold": 1e-9, "tramp": 0.0}
# Awake PG, VLOAD, the pump switch's gate and the PMOS pulls' inner nodes sit
# at the rail. Only leakage defines the sleep pump's two nodes, so they are
# held at the rail (.ic), where a long rest leaves them. Without this some
# restarts near 2.8 V found no operating point.
AWAKE = [".option itl1=1000",
         ".nodeset v(xdut.PDH)=0 v(xdut.READY)={vst} v(pg)={vst} v(vload)={vst} v(xdut.xgen.npl3)={vst} v(xdut.xgen.npl4)={vst}"
         " v(xdut.xgen.pdhb)={vst}",
         ".ic v(xdut.xgen.xpu)={vst} v(xdut.xgen.npu)={vst}"]
# The asleep start settles with the carrier off for this long: the floating
# gates follow their taps through R_Q with 5 to 20 us over corners.
SETTLE_S = 150e-6
STORE_F = 1e-9
CYCLES = 20
# Newton's path to the whole macro's operating point depends on small changes
# of its start. In a clean-clone run the stress search at ff_hot found none
# with 1000 iterations but did with the default 100 or with more gmin steps, so
# a run that finds none is repeated with each of these.
OP_FAILED = re.compile(r"operating point could not be simulated|Transient op failed")
OP_RETRIES = ((), (".option itl1=100",), (".option gminsteps=50",))
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted|Unable to open|not available or has zero length", re.M)
CARRIER_DECK = ROOT / "benches" / "carrier.sp"
STRESS_DECK = ROOT / "benches" / "stress.sp"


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


def deck(setting, params, tag, control, extra=(), bench=CARRIER_DECK):
    """Write carrier_TAG.sp around a bench deck (benches/carrier.sp unless given), run it, and return the log text.

    Where ngspice finds no operating point, the run is repeated with each line
    of OP_RETRIES added in turn, and the retry that served is printed. A run
    that no retry serves fails.
    """
    folder = Path(setting["dir"])
    for attempt, retry in enumerate(OP_RETRIES):
        lines = [f"* carrier run {tag}", f'.include "{setting["header"]}"', f'.include "{setting["netlist"]}"', f'.include "{TOP}"',
                 ".param " + " ".join(f"{name}={value:.6g}" for name, value in (RUN | params).items()),
                 f'.include "{bench}"', *extra, *retry, ".control", *control, ".endc", ".end"]
        (folder / f"carrier_{tag}.sp").write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", f"carrier_{tag}.sp"], cwd=folder, capture_output=True, text=True)
        text = done.stdout + done.stderr
        (folder / f"carrier_{tag}.log").write_text(text)
        if not OP_FAILED.search(text):
            break
        (folder / f"carrier_{tag}_op{attempt}.log").write_text(text)
    if done.returncode != 0 or ERRORS.search(text):
        raise BenchError(f"ngspice failed in run {tag}; see carrier_{tag}.log")
    if attempt:
        print(f"* run {tag}: no operating point until {' '.join(retry)} was added (carrier_{tag}_op*.log)")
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
    result["rf_mean_v"] = common_mean(waves, edges)
    return result


def common_mean(waves, edges):
    """Mean of the two RF nodes over the whole cycles between the first and last edge."""
    common = 0.5 * (waves["rf_p"] + waves["rf_n"])
    return efficiency.integral(waves["time"], common, edges[0], edges[-1]) / (edges[-1] - edges[0])


def settled_mv(result, iload):
    """The rail drift across the window that still counts as steady.

    Either 0.5% of the rail, or a net charging current of 2% of the load into
    the 1 nF store, whichever is larger.
    """
    return max(5 * result["vstore_v"], 0.02 * iload * result["window_us"] * 1e-6 / STORE_F * 1e3)


# Each run starts its taps from the DC operating point, and the carrier's onset
# pulls the PMOS tap off its level. At ss_cold the boost then leaves the last
# 40 mV to the slow tops, and the rail still drifted 16 mV over the last 20 of
# 90 cycles in every run of a search, so a run that has not settled is
# followed by a longer one.
SEARCH_CYCLES = 90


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
    cycles = SEARCH_CYCLES
    for run in range(runs):
        params = {"emf": emf, "vst": rail, "iload": iload, "pdv": 0, "tpd": 1e-9, "tstop": cycles * period}
        result = figures(simulate(setting, params, f"s{run}", VECTORS, legs, AWAKE), iload > 0)
        amplitude = result["amplitude_v"]
        tried.append((params, result))
        steady = abs(result["drift_mv"]) <= settled_mv(result, iload) or case.get("unsettled", False)
        if not steady:
            rail = result["end_v"] * target / amplitude
            cycles = min(2 * cycles, 4 * SEARCH_CYCLES)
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


# STRESS CASES

def read_raw(path):
    """{name: waveform} from an ngspice binary raw file of one real analysis, time first.

    A node voltage is named by its node, v(xdut.vbp) as xdut.vbp. The file
    must hold every point it declares, finite values and a rising time.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: not a binary raw file")
    lines = data[:marker].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
    except (KeyError, ValueError, IndexError):
        raise BenchError(f"{path}: raw header without its variables") from None
    if "real" not in fields.get("Flags", "") or names[0] != "time":
        raise BenchError(f"{path}: not a real transient")
    body = data[marker + len("Binary:\n"):]
    if points < 2 or len(body) < 8 * count * points:
        raise BenchError(f"{path}: {len(body) // (8 * count)} of {points} points present")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: holds nan or inf")
    if np.any(np.diff(values[:, 0]) < 0):
        raise BenchError(f"{path}: time does not rise")
    return {re.sub(r"^v\((.*)\)$", r"\1", name): values[:, index].copy() for index, name in enumerate(names)}


def worst_pair(waves, devices, start, end):
    """(volts, device, terminal pair, time) of the largest voltage across two terminals of one device, from start to end.

    devices is [(path, model, {terminal: net})]; the ground net reads 0 V.
    Among equal spans the first device listed is named.
    """
    time = waves["time"]
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no points from {start:.4g} to {end:.4g} s")
    spans, worst = {}, None
    for path, _, terminals in devices:
        for (one, first), (two, second) in itertools.combinations(terminals.items(), 2):
            if first == second:
                continue
            key = tuple(sorted((first, second)))
            if key not in spans:
                missing = [net for net in key if net != "0" and net not in waves]
                if missing:
                    raise BenchError(f"{path}: no waveform of {', '.join(missing)}")
                low, high = (np.zeros_like(time) if net == "0" else waves[net] for net in key)
                difference = np.abs(high[inside] - low[inside])
                index = int(np.argmax(difference))
                spans[key] = (float(difference[index]), float(time[inside][index]))
            span, moment = spans[key]
            if worst is None or span > worst[0]:
                worst = (span, path, f"{one}-{two}", moment)
    if worst is None:
        raise BenchError("no device with two distinct nets")
    return worst


def amplitude_near(time, differential, moment, period=1 / CARRIER_HZ):
    """Peak of |v(RF_P, RF_N)| within one carrier period either side of moment."""
    if not time[0] <= moment <= time[-1]:
        raise BenchError(f"{moment:.4g} s lies outside the run")
    near = (time >= moment - period) & (time <= moment + period)
    return float(np.max(np.abs(differential[near])))


def settle_control(saved, checks, start, chunk, limit, tolerance, condition="1", raw="settle.raw"):
    """ngspice control lines that run a transient chunk by chunk until it has settled.

    checks are expressions over one chunk, with [{chunk}] where the chunk's
    index range goes. The run first stops at start, then at the end of each
    chunk, and ends once every check has moved by less than tolerance since
    the chunk before and condition holds at the chunk's end ([{last}] indexes
    it). Past limit it prints an error line instead. The saved vectors are
    written to raw, and the stop time is printed as settled_s.
    """
    window = "$&first,$&last"
    lines = [f"save {' '.join(saved)}", f"stop when time > {start:.6g}", "run",
             "let first = 0", "let count = 0", "let settled = 0", "let now = 0",
             "while settled = 0",
             "  let last = length(time) - 1",
             "  let now = time[last]"]
    lines += [f"  let check{index} = {check.format(chunk=window)}" for index, check in enumerate(checks)]
    moved = " + ".join(f"(abs(check{index} - before{index}) lt {tolerance:.6g})" for index in range(len(checks)))
    lines += ["  if count > 0",
              f"    let still = ({moved}) eq {len(checks)}",
              f"    let ready = {condition.format(last='$&last')}",
              "    if still * ready",
              "      let settled = 1",
              "    end",
              "  end"]
    lines += [f"  let before{index} = check{index}" for index in range(len(checks))]
    lines += ["  let first = last",
              "  let count = count + 1",
              "  if settled = 0",
              f"    if now ge {limit:.6g}",
              f'      echo "Error: not settled by {limit:.6g} s"',
              "      break",
              "    end",
              f"    let next = now + {chunk:.6g}",
              "    delete all",
              "    stop when time > $&next",
              "    resume",
              "  end",
              "end",
              "let settled_s = now",
              "print settled_s",
              "set filetype=binary",
              f"write {raw} {' '.join(saved)}"]
    return lines


# The stress runs take reltol=1e-3: at ff_hot and 3.0 V peak the settled hold
# read 2.9946 V at the pins and 3.154 V on the worst pass device against
# 2.9906 V and 3.150 V with the project's 1e-4, in 27 % less CPU time. The
# step stays at 0.5 ns, since 2 ns moved the amplitude by 4 %.
STRESS_OPTIONS = (".option reltol=1e-3",)
CHUNK_CYCLES = 20
ONSET_S = 20e-6
SKIP_S = 2e-6
HOLD_CYCLES = 20
ONSET_LIMIT_S = 80e-6
ASLEEP_LIMIT_S = 60e-6
TAP_MV = 5.0
ENTRY_S = 6e-6
PROBE_S = 4e-6
# Asleep, the sleep pump moves the PMOS taps and gates for over 100 us, and the
# rail follows. In one asleep run at ss_cold given 250 us, a 2 mV step a chunk
# came only at 115 us, where the worst pair read 3.05 V and still rose by about
# 1 mV/us. 4 mV stops such a run near 30 us, short of that level.
SETTLED_MV = 4.0
PINS_PEAK = "vecmax(abs(v(rf_p)[{chunk}] - v(rf_n)[{chunk}]))"
TAP_CHECKS = ("mean(v(vstore)[{chunk}] - v(xdut.vbp)[{chunk}])", "mean(v(xdut.vbn)[{chunk}])")
ASLEEP_CHECKS = (PINS_PEAK, "vecmax(v(vstore)[{chunk}])", "vecmax(v(xdut.xrect.fgp1)[{chunk}])", "vecmax(v(xdut.xrect.fgp2)[{chunk}])",
                 "vecmin(v(xdut.xrect.fgn1)[{chunk}])", "vecmin(v(xdut.xrect.fgn2)[{chunk}])", TAP_CHECKS[0])
READY_HIGH = "v(xdut.ready)[{last}] gt 0.5 * v(vstore)[{last}]"
ASLEEP = [".nodeset v(xdut.PDH)={vst} v(xdut.READY)=0"]


def stress_run(setting, params, tag, saved, stop, checks=(), limit=None, tolerance=None, condition="1", extra=()):
    """One stress transient; returns its waveforms and the time at which it ended.

    Without checks the run ends at stop. With them it runs from stop on until
    they have settled (settle_control), and fails past limit.
    """
    chunk = CHUNK_CYCLES / CARRIER_HZ
    raw = Path(setting["dir"]) / f"carrier_{tag}.raw"
    raw.unlink(missing_ok=True)
    vectors = [f"v({net})" for net in saved]
    if checks:
        control = settle_control(vectors, checks, stop, chunk, limit, 1e-3 * tolerance, condition, raw.name)
        tstop = limit + 2 * chunk
    else:
        control = [f"save {' '.join(vectors)}", "run", "let settled_s = time[length(time) - 1]", "print settled_s",
                   "set filetype=binary", f"write {raw.name} {' '.join(vectors)}"]
        tstop = stop
    text = deck(setting, params | {"tstop": tstop}, tag, control, [*STRESS_OPTIONS, *extra], STRESS_DECK)
    found = re.search(r"^settled_s\s*=\s*(\S+)", text, re.M)
    if not found:
        raise BenchError(f"run {tag} printed no stop time; see carrier_{tag}.log")
    waves = read_raw(raw)
    raw.unlink()
    return waves, float(found[1])


def taps_and_common(waves):
    """The rail, the RF nodes' mean and the PMOS taps' means over a run's last whole cycles, as .ic lines.

    The PMOS taps rest where the sleep pump and the replica hold them, which no
    operating point finds, since the pump runs on the carrier alone.
    """
    edges = efficiency.whole_cycles(waves["time"], waves["rf_p"] - waves["rf_n"], CYCLES)
    span = edges[-1] - edges[0]
    means = {net: efficiency.integral(waves["time"], waves[net], edges[0], edges[-1]) / span for net in ("xdut.vcp", "xdut.vbp")}
    middle = common_mean(waves, edges)
    line = f".ic v(rf_p)={middle:.6g} v(rf_n)={middle:.6g} " + " ".join(f"v({net})={value:.6g}" for net, value in means.items())
    return float(waves["vstore"][-1]), line


def stress_cases(setting, params, result):
    """Worst pair of the onset, the hold and PD entry at the search's EMF, and each run's stop time.

    Each case is (volts, amplitude at the pins, device, pair, run, time). The
    pd case is the worse of its two runs, entry and asleep, which are kept as
    well. Entry's stop time counts from the PD edge.

    onset ramps the carrier in over ONSET_S onto an empty rail with VDDL and PD
    at 0 V, as at a cold start, and runs until READY is high and both taps have
    settled. From there the rail and the pins climb towards the hold from
    below, so the rest of the approach is the hold's.

    hold starts at the rail that the search ended on, with the RF nodes'
    operating point at their mean under the carrier so that the floating gates
    start at their settled level, and is read from SKIP_S on: the first
    microseconds hold the tank's start-up overshoot. PD then rises, and the
    run goes on for ENTRY_S, while the pins and the rail respond.

    The rail, the pins and the floating gates keep rising for longer than
    ENTRY_S after the edge. So the asleep run goes on from where entry ended:
    its operating point has PD high, with the rail, the RF nodes' mean and the
    PMOS taps held at their level over entry's last cycles, and it runs until
    the pins, the rail, the taps and the floating gates have settled. A probe
    run of PROBE_S asleep, started the same way, first moves that state closer
    to settled. The pd case is the worse of the two runs.
    """
    circuits = netlist.subcircuits([setting["netlist"], TOP])
    devices = netlist.flatten(circuits, "aalder_top", "xdut", PINS)
    saved = sorted({net for _, _, terminals in devices for net in terminals.values() if net != "0"} | {"xdut.ready", "xdut.vbp", "xdut.vbn"})
    vdd = float(setting["vdd"])
    period = 1 / CARRIER_HZ
    cases, stops = {}, {}

    def measure(waves, start, end, run):
        span, path, pair, moment = worst_pair(waves, devices, start, end)
        return span, amplitude_near(waves["time"], waves["rf_p"] - waves["rf_n"], moment), path, pair, run, moment

    onset = params | {"tonset": ONSET_S, "vst": 0.0, "vddl": 0.0, "pd0": 0.0, "pd1": 0.0, "tpd": 1.0}
    waves, stops["onset"] = stress_run(setting, onset, "onset", saved, ONSET_S, TAP_CHECKS, ONSET_LIMIT_S, TAP_MV, READY_HIGH)
    cases["onset"] = measure(waves, 0.0, stops["onset"], "onset")

    tpd = SKIP_S + HOLD_CYCLES * period
    common = [f".ic v(rf_p)={result['rf_mean_v']:.6g} v(rf_n)={result['rf_mean_v']:.6g}"]
    entry = params | {"tonset": 1e-12, "vst": result["end_v"], "vddl": vdd, "pd0": 0.0, "pd1": vdd, "tpd": tpd}
    waves, stops["entry"] = stress_run(setting, entry, "entry", saved, tpd + ENTRY_S, extra=[*AWAKE, *common])
    cases["hold"] = measure(waves, SKIP_S, tpd, "entry")
    cases["entry"] = measure(waves, tpd, stops["entry"], "entry")
    stops["entry"] -= tpd
    rail, start = taps_and_common(waves)

    asleep = params | {"tonset": 1e-12, "vddl": vdd, "pd0": vdd, "pd1": vdd, "tpd": 1.0}
    waves, _ = stress_run(setting, asleep | {"vst": rail}, "probe", saved, SKIP_S + PROBE_S, extra=[*ASLEEP, start])
    rail, start = taps_and_common(waves)
    waves, stops["asleep"] = stress_run(setting, asleep | {"vst": rail}, "asleep", saved, 2 * SKIP_S, ASLEEP_CHECKS, ASLEEP_LIMIT_S,
                                        SETTLED_MV, extra=[*ASLEEP, start])
    cases["asleep"] = measure(waves, SKIP_S, stops["asleep"], "asleep")
    cases["pd"] = max(cases["entry"], cases["asleep"], key=lambda case: case[0])
    return cases, stops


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
        cases, stops = stress_cases(setting, params, result)
        for name, (span, amplitude, path, pair, run, moment) in cases.items():
            print(f"{name}_vmax_v = {span:.5g}")
            print(f"{name}_amplitude_v = {amplitude:.5g}")
            print(f"* {name} set by {path}, {pair}, {1e6 * moment:.4g} us into run {run}")
        for name, stop in stops.items():
            print(f"{name}_stop_us = {1e6 * stop:.4g}")
        print(f"vmax_v = {max(cases[name][0] for name in ('onset', 'hold', 'pd')):.5g}")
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
