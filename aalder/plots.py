import argparse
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


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the chip and vce runs at tt")
    parser.add_argument("--chip", required=True, help="chip.dat of the chip bench")
    parser.add_argument("--vce", required=True, help="run folder of the vce bench")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    chip(args.chip, Path(args.out) / "chip_tt.png")
    steady(args.vce, Path(args.out) / "carrier_tt.png")


if __name__ == "__main__":
    main()
