import argparse
import csv
import re
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import carrier, efficiency  # noqa: E402


def chip(data, output):
    waves = efficiency.read_wrdata(data, ["vstore", "vload", "pg", "pd"])
    time = 1e6 * waves["time"]
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    for name, label in (("vstore", "VSTORE"), ("vload", "VLOAD"), ("pg", "PG"), ("pd", "PD")):
        axis.plot(time, waves[name], label=label, linewidth=1)
    axis.axvspan(18, 38, color="0.9", label="carrier off")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Cold start, sleep and wake, tt (chip bench, extracted core)", fontsize=11)
    axis.legend(loc="center right", fontsize=8, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def steady(folder, output):
    runs = sorted(Path(folder).glob("carrier_s*.dat"), key=lambda path: int(re.search(r"s(\d+)", path.name)[1]))
    if not runs:
        raise SystemExit(f"no carrier run in {folder}")
    waves = efficiency.read_wrdata(runs[-1], list(carrier.VECTORS))
    edges = efficiency.whole_cycles(waves["time"], waves["rf_p"] - waves["rf_n"], 3)
    keep = waves["time"] >= edges[0]
    time = 1e9 * (waves["time"][keep] - edges[0])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), dpi=100, sharex=True)
    for name, label in (("rf_p", "RF_P"), ("rf_n", "RF_N"), ("vstore", "VSTORE")):
        top.plot(time, waves[name][keep], label=label, linewidth=1)
    top.set_ylabel("V")
    top.legend(fontsize=8, ncol=3)
    top.set_title("Last three carrier cycles, 1.8 V peak, 100 uA, tt (vce, extracted core)", fontsize=11)
    for leg, node, label in ((1, "rf_p", "PMOS on RF_P"), (2, "rf_n", "PMOS on RF_N")):
        signed = np.where(waves["vstore"] > waves[node], 1, -1) * waves[f"ids_p{leg}"]
        bottom.plot(time, 1e3 * signed[keep], label=label, linewidth=1)
    bottom.set_ylabel("mA, rail to RF > 0")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=8, ncol=2)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return {name: np.array([float(row[name]) if name != "kind" else np.nan for row in rows]) for name in rows[0]} | {
        "kind": np.array([row.get("kind", "") for row in rows])}


def efficiency_curves(folder, output):
    curves = table(Path(folder) / "records_model.csv")
    points = table(Path(folder) / "records_transistor.csv")
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharex=True)
    for axis, figure_name, label in ((left, "vce", "VCE (%)"), (right, "pce", "PCE (%)")):
        for load, tag, colour in ((100e-6, "100u", "C0"), (1e-3, "1m", "C1")):
            axis.plot(curves["amplitude_v"], curves[f"{figure_name}_{tag}_pct"], color=colour, linewidth=1,
                      label=f"model, {1e6 * load:.0f} uA")
            mine = (points["kind"] == "efficiency") & np.isclose(points["load_a"], load)
            axis.plot(points["amplitude_v"][mine], points[f"{figure_name}_pct"][mine], "o", color=colour, markersize=4,
                      label=f"transistors, {1e6 * load:.0f} uA")
        axis.set_xlabel("carrier at the pins (V peak)")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    left.legend(fontsize=7)
    figure.suptitle("Efficiency against amplitude, tt (records, extracted core)", fontsize=11)
    figure.tight_layout()
    figure.savefig(output)


def finish(figure, axis, xlabel, ylabel, title, output, legend=True):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=11)
    if legend:
        axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def charge_curve(folder, output):
    curves = table(Path(folder) / "records_model.csv")
    points = table(Path(folder) / "records_transistor.csv")
    mine = points["kind"] == "charge"
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(curves["amplitude_v"], curves["charge_us"], linewidth=1, label="model")
    axis.plot(points["amplitude_v"][mine], points["charge_us"][mine], "o", markersize=4, label="transistors")
    finish(figure, axis, "carrier at the pins, store charged (V peak)", "1 nF from 0 V to PG (us)",
           "Charge time, tt (records, extracted core)", output)


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def by_temperature(folder, bench, name):
    """(temperature, value) of a figure from each run of a bench swept with --at temp=..."""
    found = []
    for run in sorted((Path(folder) / bench).glob("*temp_*")):
        temperature = float(re.search(r"temp_(-?[0-9.]+)", run.name)[1])
        values = dict(FIGURE.findall((run / "run.log").read_text(errors="replace")))
        if name not in values:
            raise SystemExit(f"{run}: no {name} in run.log")
        found.append((temperature, float(values[name])))
    if not found:
        raise SystemExit(f"no run of {bench} in {folder}")
    return np.array(sorted(found)).T


def temperature_plots(folder, thresholds, current):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for bench, name, label in (("pgth", "vrise_v", "rising"), ("pgfall", "vfall_v", "falling")):
        temperature, value = by_temperature(folder, bench, name)
        axis.plot(temperature, value, "o-", linewidth=1, markersize=4, label=label)
    finish(figure, axis, "temperature (C)", "rail at the PG edge (V)", "Power-good thresholds, tt (schematic blocks)", thresholds)

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    temperature, value = by_temperature(folder, "pdcurrent", "ipd_ua")
    axis.plot(temperature, 1e3 * value, "o-", linewidth=1, markersize=4)
    finish(figure, axis, "temperature (C)", "current from a 3.0 V rail (nA)", "Power-down current, tt (extracted core)", current,
           legend=False)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the runs at tt")
    parser.add_argument("--chip", required=True, help="chip.dat of the chip bench")
    parser.add_argument("--vce", required=True, help="run folder of the vce bench")
    parser.add_argument("--records", required=True, help="run folder of the records bench")
    parser.add_argument("--temperatures", required=True, help="spec folder of the pgth, pgfall and pdcurrent runs over temperature")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    chip(args.chip, out / "chip_tt.png")
    steady(args.vce, out / "carrier_tt.png")
    efficiency_curves(args.records, out / "efficiency_tt.png")
    charge_curve(args.records, out / "charge_tt.png")
    temperature_plots(args.temperatures, out / "thresholds_tt.png", out / "pd_current_tt.png")


if __name__ == "__main__":
    main()
