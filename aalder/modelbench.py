import argparse
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import carrier, efficiency, fingers, model, netlist

ROOT = carrier.ROOT
PERIOD = 1 / carrier.CARRIER_HZ
# The charged case has no load, and near 2.0 V peak its amplitude jumps with
# small changes of EMF and starting rail (at tt 0.1440 V gave 1.966 V and
# 0.1433 V 1.990 V in the clean-clone run), so its search took up to six runs.
# Each guess is the EMF and rail of the run that the search kept there.
CHARGED = {"amplitude": 2.0, "iload": 0.0, "guess": {"tt": (14.14317, 0.92509), "ss_cold": (13.48, 0.921), "ff_hot": (13.70, 0.920)}}
COLD = {"rf_p": "v(RF_P)", "rf_n": "v(RF_N)", "vstore": "v(VSTORE)", "pg": "v(PG)", "ready": "v(xdut.READY)",
        "fgn": "v(xdut.xrect.fgn1)", "fgp": "v(xdut.xrect.fgp1)", "vbn": "v(xdut.VBN)", "vbp": "v(xdut.VBP)"}
BRIDGE = {"rf_p": "v(RF_P)", "rf_n": "v(RF_N)", "i_p": "i(VIP)", "i_n": "i(VIN)", "vstore": "v(VSTORE)", "i_out": "i(VOUT)",
          "ids_p1": "ids_p1", "ids_p2": "ids_p2"}
RAIL = {"vstore": "v(VSTORE)", "ready": "v(READY)", "pg": "v(PG)", "i_rail": "i(VRAIL)", "vbn": "v(VBN)", "vbp": "v(VBP)"}
GATE = {"fgn": "v(xrect.fgn1)", "fgp": "v(xrect.fgp1)", "vbn": "v(VBN)", "vbp": "v(VBP)"}

# SWEEP POINTS
BRIDGE_RAILS = (0.3, 0.7, 1.1, 1.5, 1.85)
# Gate offsets as shares of the corner's V_B: taps at the rails, half way, the
# generator's level, and that level with the lag of a fast charge on top.
BRIDGE_GATES = (0.0, 0.5, 1.0)
GATE_LAG_V = 0.15
STEP_RAILS = (0.8, 1.0, 1.2, 1.4, 1.55, 1.7, 1.85)
ASLEEP_RAILS = (1.2, 2.0, 3.0)
RAMP_RATES = (0.1e6, 0.15e6, 0.2e6)
RAMP_START = 0.1e-6
CHARGE_SHAPES = ((1.8, 2.5e-6), (1.95, 2.5e-6), (1.8, 4e-6), (1.95, 4e-6))    # final rail, time constant
SWEEP_CYCLES = 60

# RECORDS OUTSIDE CI
# Extra bridge runs at the generator's level widen the sweep to the pins'
# range of 0.8 to 3.0 V peak; the EMF scales are shares of the 2.0 V one.
RECORD_EMFS = ((0.45, (0.3, 0.6)), (1.6, (1.5, 2.2, 2.8)))
# One bridge form over 0.6 to 3.1 V peak fits less closely than over the
# charge's range; the records print its rms and put transistor points beside.
RECORD_BRIDGE_LIMIT = 6.0
RECORD_AMPLITUDES = np.round(np.arange(0.8, 3.01, 0.1), 2)
RECORD_LOADS = ((100e-6, "100u"), (1e-3, "1m"))
POINT_AMPLITUDES = (1.2, 2.0, 3.0)
CHARGE_AMPLITUDES = (1.8, 2.0, 2.5, 3.0)    # at 1.8 V the charged rail may stay under the threshold


def run(setting, bench, params, tag, vectors, extra=(), control=("run",)):
    """Write TAG.sp around a bench include, run it, and return the vectors from its wrdata file."""
    folder = Path(setting["dir"])
    data = folder / f"{tag}.dat"
    data.unlink(missing_ok=True)
    saved = [probe for probe in vectors.values() if probe[0] in "vi"]
    lines = [f"* model sweep {tag}", f'.include "{setting["header"]}"', f'.include "{setting["netlist"]}"',
             ".param " + " ".join(f"{name}={value:.6g}" for name, value in params.items()),
             f'.include "{ROOT / "benches" / bench}"', *extra, ".control", f"save {' '.join(saved)}", *control,
             f"wrdata {data.name} {' '.join(vectors.values())}", ".endc", ".end"]
    (folder / f"{tag}.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{tag}.log").write_text(text)
    if done.returncode != 0 or carrier.ERRORS.search(text):
        raise carrier.BenchError(f"ngspice failed in run {tag}; see {tag}.log")
    return efficiency.read_wrdata(data, list(vectors))


def crossing(time, wave, after=0.0):
    """First time after `after` at which wave rises through zero, or nan."""
    index = np.nonzero((wave[1:] > 0) & (wave[:-1] <= 0) & (time[1:] > after))[0]
    if not index.size:
        return float("nan")
    i = index[0]
    return float(time[i] + (time[i + 1] - time[i]) * -wave[i] / (wave[i + 1] - wave[i]))


def mean_complex(wave, time, keep):
    return np.trapezoid(wave[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def bridge_sweep(setting, emf, legs, level, rails=BRIDGE_RAILS, gates=None, prefix="bridge"):
    """Output, input power and reverse charge of the two bridges on a held rail, over rail and gate offset."""
    rows = []
    saved = [f"@n.{path}.nsg13_hv_pmos[ids]" for paths in legs.values() for path in paths]
    if gates is None:
        gates = [share * level for share in BRIDGE_GATES] + [level + GATE_LAG_V]
    for index, (rail, gate) in enumerate((rail, gate) for gate in gates for rail in rails):
        params = {"emf": emf, "vst": rail, "gate": gate, "dstep": 0.0, "tstep": 1.0, "tstop": SWEEP_CYCLES * PERIOD}
        waves = run(setting, "bridge.sp", params, f"{prefix}{index}", BRIDGE | GATE, (),
                    [f"save {' '.join(saved)}", "run", *carrier.leg_sums(legs)])
        result = carrier.figures(waves, power=True)
        edges = efficiency.whole_cycles(waves["time"], waves["rf_p"] - waves["rf_n"], carrier.CYCLES)
        keep = (waves["time"] >= edges[0]) & (waves["time"] <= edges[-1])

        def mean(wave):
            return float(np.trapezoid(wave[keep], waves["time"][keep]) / (edges[-1] - edges[0]))
        offset = 0.5 * (mean(waves["fgn"] - waves["vbn"]) + mean(waves["vbp"] - waves["fgp"])) + gate
        swing = float(np.ptp(waves["fgn"][keep]) / np.ptp(waves["rf_n"][keep]))
        phasor = np.exp(-2j * np.pi * carrier.CARRIER_HZ * waves["time"])
        voltage = 2 * mean_complex(phasor * (waves["rf_p"] - waves["rf_n"]), waves["time"], keep)
        current = 2 * mean_complex(phasor * 0.5 * (waves["i_p"] - waves["i_n"]), waves["time"], keep)
        fundamental = current * np.conj(voltage) / abs(voltage)
        rows.append({"emf_v": emf, "rail_v": rail, "gate_set_v": gate, "gate_v": offset, "amplitude_v": result["amplitude_v"],
                     "iout_a": mean(waves["i_out"]), "pin_w": 1e-6 * result["pin_uw"], "qrev_c": 1e-12 * result["qrev_pc"],
                     "i1_real_a": fundamental.real, "i1_quad_a": fundamental.imag, "swing": swing, "rf_mean_v": mean(0.5 * (waves["rf_p"] + waves["rf_n"]))})
        print(f"* bridge {rail} V, gate {gate:.3g} V ({offset:.3g} V on the gates): amplitude {result['amplitude_v']:.4g} V, "
              f"out {1e6 * rows[-1]['iout_a']:.4g} uA, in {result['pin_uw']:.4g} uW, reverse {result['qrev_pc']:.3g} pC")
    return rows


def gate_step(setting):
    """Response of a floating gate to a 0.1 V step on its tap, with the carrier off."""
    params = {"emf": 0.0, "vst": 1.5, "gate": 0.3, "dstep": 0.1, "tstep": 1e-6, "tstop": 41e-6}
    waves = run(setting, "bridge.sp", params, "gatestep", GATE, (), ["tran 20n 41u 0 100n"])
    return [{"time_s": t - 1e-6, "fg_v": fg} for t, fg in zip(waves["time"], waves["fgn"]) if t >= 1e-6]


def rail_sweep(setting):
    """READY, V_B and the quiescent current after a rail step from 0 V."""
    rows = []
    for index, rail in enumerate(STEP_RAILS):
        params = {"vs": rail, "vr": rail, "rate": 1.0, "tramp": 1.0, "vf": 0.0, "tau": 1.0, "pdv": 0.0, "tstop": 20e-6}
        waves = run(setting, "railstep.sp", params, f"step{index}", RAIL)
        time = waves["time"]
        ready = crossing(time, waves["ready"] - 0.5 * waves["vstore"], 150e-9)
        pg = crossing(time, waves["pg"] - 0.5 * waves["vstore"], 150e-9)
        late = time >= 18e-6
        iq = -float(np.mean(waves["i_rail"][late]))
        vb = 0.5 * float(np.mean(waves["vbn"][late] + waves["vstore"][late] - waves["vbp"][late]))
        if not np.isfinite(ready):
            print(f"* step to {rail} V: no READY within 20 us, left out of the fit")
            continue
        rows.append({"rail_v": rail, "ready_s": ready, "iq_a": iq, "vb_v": vb, "pg_s": pg})
        print(f"* step to {rail} V: READY {1e6 * ready:.4g} us, Iq {1e6 * iq:.4g} uA, V_B {vb:.4g} V")
    return rows


def ramp_sweep(setting):
    """READY and PG on rails that rise from 0 V as in a cold start: linear ramps, and the exponential
    approach of a store charged from the carrier."""
    rows = []
    shapes = [{"rate": rate, "vr": 2.0, "vf": 0.0, "tau": 1.0, "tstop": RAMP_START + 2.0 / rate} for rate in RAMP_RATES]
    shapes += [{"rate": 1.0, "vr": 0.0, "vf": final, "tau": tau, "tstop": 8 * tau} for final, tau in CHARGE_SHAPES]
    for index, shape in enumerate(shapes):
        params = {"vs": 0.0, "tramp": RAMP_START, "pdv": 0.0} | shape
        waves = run(setting, "railstep.sp", params, f"ramp{index}", RAIL)
        time = waves["time"]
        ready = crossing(time, waves["ready"] - 0.5 * waves["vstore"], 0.15e-6)
        pg = crossing(time, waves["pg"] - 0.5 * waves["vstore"], 0.15e-6)
        rows.append({"rate_v_per_s": shape["rate"] if shape["vr"] else 0.0, "start_s": RAMP_START, "final_v": shape["vf"],
                     "tau_s": shape["tau"], "ready_s": ready, "pg_s": pg})
        print(f"* rail {'ramp at %.3g V/us' % (shape['rate'] * 1e-6) if shape['vr'] else 'to %.3g V in %.3g us' % (shape['vf'], shape['tau'] * 1e6)}: "
              f"READY {1e6 * ready:.4g} us, PG {1e6 * pg:.4g} us")
    return rows


def asleep_sweep(setting):
    rows = []
    for index, rail in enumerate(ASLEEP_RAILS):
        params = {"vs": rail, "vr": rail, "rate": 1.0, "tramp": 1.0, "vf": 0.0, "tau": 1.0, "pdv": float(setting["vdd"]),
                  "tstop": 20e-6}
        waves = run(setting, "railstep.sp", params, f"asleep{index}", RAIL)
        late = waves["time"] >= 18e-6
        rows.append({"rail_v": rail, "iasleep_a": -float(np.mean(waves["i_rail"][late]))})
        print(f"* asleep at {rail} V: {1e9 * rows[-1]['iasleep_a']:.4g} nA")
    return rows


def transistor_charge(setting, emf, tstop=40e-6):
    """Time to PG of the whole macro, carrier on at t = 0 and the store empty."""
    params = {"emf": emf, "vst": 0.0, "iload": 0.0, "pdv": 0.0, "tpd": 1e-9, "thold": 1e-9, "tramp": 0.0, "tstop": tstop}
    data = Path(setting["dir"]) / "carrier_charge.dat"
    data.unlink(missing_ok=True)
    carrier.deck(setting, params, "charge", [f"save {' '.join(COLD.values())}", "stop when v(PG) > 1.0", "run",
                                             f"wrdata {data.name} {' '.join(COLD.values())}"])
    waves = efficiency.read_wrdata(data, list(COLD))
    time = waves["time"]
    # PG is timed at half the rail, or at 0.9 V on a rail above 1.8 V, so that
    # the edge lies before the run's stop at 1.0 V.
    pg = crossing(time, waves["pg"] - np.minimum(0.5 * waves["vstore"], 0.9), 0.1e-6)
    ready = crossing(time, waves["ready"] - 0.5 * waves["vstore"], 0.1e-6)
    if not np.isfinite(pg):
        raise carrier.BenchError(f"PG did not rise within {1e6 * tstop:.3g} us of the carrier")
    return pg, ready, waves


def write(folder, name, rows):
    with open(Path(folder) / f"{name}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def report(built):
    for group, result in built.fits:
        values = "  ".join(f"{name} {value:.4g}" for name, value in zip(result.names, result.values))
        print(f"* fit {group}: {values}  (rms {result.rms:.3g} {result.unit})")
    for group, values in (("gates", built.gates), ("generator", built.generator)):
        print(f"* {group}: " + "  ".join(f"{name} {value:.4g}" for name, value in values.items() if np.isscalar(value)))


def sweeps(setting, emf, extra_emfs=(), bridge_limit=3.0):
    """Every block sweep of the model at one corner, written as CSV files into the run's folder."""
    folder = setting["dir"]
    steps = rail_sweep(setting)
    write(folder, "rail", steps)
    write(folder, "step", [{"rail_v": row["rail_v"], "pg_s": row.pop("pg_s")} for row in steps if np.isfinite(row["pg_s"])])
    write(folder, "ramp", ramp_sweep(setting))
    write(folder, "asleep", asleep_sweep(setting))
    write(folder, "gatestep", gate_step(setting))
    level = float(np.mean([row["vb_v"] for row in steps]))
    legs = carrier.pass_devices([setting["netlist"]], "xrect")
    rows = bridge_sweep(setting, emf, legs, level)
    for scale, rails in extra_emfs:
        rows += bridge_sweep(setting, scale * emf, legs, level, rails, [level], f"bridge{scale:g}_")
    write(folder, "bridge", rows)
    built = model.build(folder, bridge_limit)
    report(built)
    return built


def main_charge(setting):
    legs = carrier.pass_devices([setting["netlist"]])
    params, result = carrier.search(setting, CHARGED, legs)
    emf = params["emf"]
    print(f"emf_v = {emf:.6g}")
    print(f"charged_amplitude_v = {result['amplitude_v']:.5g}")
    print(f"charged_rail_v = {result['vstore_v']:.5g}")
    pg, ready, _ = transistor_charge(setting, emf)
    write(setting["dir"], "charge", [{"emf_v": emf, "pg_s": pg, "ready_s": ready}])
    built = sweeps(setting, emf)
    t_model, ready_model = model.charge_time(built, emf)
    print(f"t_ready_transistor_us = {1e6 * ready:.4g}")
    print(f"t_ready_model_us = {1e6 * ready_model:.4g}")
    print(f"t_transistor_us = {1e6 * pg:.4g}")
    print(f"t_model_us = {1e6 * t_model:.4g}")
    print(f"charge_error_pct = {100 * abs(t_model - pg) / pg:.4g}")


def main_records(setting):
    """Model curves of VCE, PCE and charge time against the pins' peak, with transistor points beside them."""
    legs = carrier.pass_devices([setting["netlist"]])
    params, _ = carrier.search(setting, CHARGED, legs)
    emf = params["emf"]
    built = sweeps(setting, emf, RECORD_EMFS, RECORD_BRIDGE_LIMIT)
    curves = []
    for amplitude in RECORD_AMPLITUDES:
        row = {"amplitude_v": amplitude}
        for load, tag in RECORD_LOADS:
            try:
                row[f"vce_{tag}_pct"], row[f"pce_{tag}_pct"] = model.efficiency(amplitude, load, built)
            except model.ModelError:
                row[f"vce_{tag}_pct"] = row[f"pce_{tag}_pct"] = float("nan")
        try:
            row["charge_us"] = 1e6 * model.charge_time(built, emf * amplitude / 2.0)[0]
        except model.ModelError:
            row["charge_us"] = float("nan")
        curves.append(row)
    write(setting["dir"], "records_model", curves)

    points = []
    for amplitude in POINT_AMPLITUDES:
        for load, tag in RECORD_LOADS:
            case = {"amplitude": amplitude, "iload": load, "guess": {"tt": carrier.CASES["vce" if load < 0.5e-3 else "pce"]["guess"]["tt"]}}
            try:
                _, result = carrier.search(setting, case, legs)
                points.append({"kind": "efficiency", "amplitude_v": result["amplitude_v"], "load_a": load,
                               "vce_pct": result["vce_pct"], "pce_pct": result["pce_pct"], "charge_us": float("nan")})
            except carrier.BenchError as error:
                print(f"* no transistor point at {amplitude} V and {1e6 * load:.4g} uA: {error}")
    for amplitude in CHARGE_AMPLITUDES:
        try:
            pg, _, _ = transistor_charge(setting, emf * amplitude / 2.0)
        except carrier.BenchError as error:
            print(f"* no transistor charge time at {amplitude} V: {error}")
            continue
        points.append({"kind": "charge", "amplitude_v": amplitude, "load_a": 0.0, "vce_pct": float("nan"),
                       "pce_pct": float("nan"), "charge_us": 1e6 * pg})
    write(setting["dir"], "records_transistor", points)
    for point in points:
        print("* transistor " + "  ".join(f"{name} {value:.4g}" if isinstance(value, float) else f"{name} {value}"
                                          for name, value in point.items()))
    print(f"record_points = {len(points)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench: block sweeps, fits and the charge time against the transistors")
    parser.add_argument("--records", action="store_true", help="the long records against amplitude instead of the charge-time row")
    args = parser.parse_args(argv)
    setting = carrier.environment()
    if args.records:
        main_records(setting)
    else:
        main_charge(setting)


if __name__ == "__main__":
    try:
        main()
    except (carrier.BenchError, model.ModelError, efficiency.WaveformError, netlist.NetlistError, fingers.FingerError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
