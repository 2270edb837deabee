import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/aalder.toml"
OUT = ROOT / "build" / "signoff" / "chip"
LOG = OUT / "spec" / "chip" / "tt" / "run.log"
STOP_US = 62
POLL_S = 2
EVERY_S = 10
QUIET_S = 25

# Figures of the chip bench that the table shows, with their names and units.
# A figure that a row judges must be here; the others are intermediate measures.
FIGURES = {
    "tpg_us": ("Time to power-good from an empty rail", "us", 1.0),
    "vload_early_v": ("VLOAD before power-good, 15 kohm load", "V", 1.0),
    "vrail_off": ("Rail when the carrier stops, asleep", "V", 1.0),
    "vrail_back": ("Rail when the carrier returns", "V", 1.0),
    "droop_mv": ("Rail droop over the 20 us carrier loss", "mV", 1.0),
    "pg_sleep_v": ("PG asleep", "mV", 1e3),
    "vload_sleep_v": ("VLOAD asleep", "V", 1.0),
    "wake_us": ("Wake-up, PD release to VLOAD at 90 %", "us", 1.0),
    "vload_v": ("VLOAD at the end of the run", "V", 1.0),
    "vin_end_v": ("Carrier peak at the pins at the end", "V", 1.0),
}

PROGRESS = re.compile(r"^simulated to ([0-9.eE+-]+) us of")
SUMMARY = re.compile(r"^chip tt: (.+)$", re.M)
ROW = re.compile(r"^row (\w+), (met|missed|not met|unmet|failed)([^:]*): ([-0-9.eE+]+) (\S+) \(([^)]*)\) at tt", re.M)


class ChipError(RuntimeError):
    pass


def bench_figures(text):
    """{figure: value} from signoff's summary line of the chip bench at tt."""
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise ChipError("signoff printed no single summary line for chip at tt")
    figures = {}
    for item in found[0].split(", "):
        name, _, value = item.partition("=")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise ChipError(f"unreadable figure in signoff's summary: {item!r}") from None
    return figures


def judged_rows(text):
    """[(row, figure value, unit, limit text, signoff's words)] for every row that signoff judged."""
    rows = []
    for name, verdict, detail, value, unit, limit in ROW.findall(text):
        rows.append((name, float(value), unit, limit, (verdict + detail).strip()))
    judged = [line for line in text.splitlines() if line.startswith("row ")]
    if len(judged) != len(rows):
        raise ChipError(f"{len(judged) - len(rows)} of signoff's row lines could not be read")
    if not rows:
        raise ChipError("signoff judged no row of the chip bench")
    return rows


def row_figures(config_text):
    """{row: figure name} of the chip bench's rows, from the limits and the configuration."""
    return {name: figure for name, figure in re.findall(r'name = "(\w+)"\s*\nfigure = "chip\.(\w+)"', config_text)}


def table(figures, rows, figure_of_row):
    """The closing table as lines: every figure with its unit, and the row that judges it."""
    by_figure = {}
    for name, value, unit, limit, words in rows:
        if name not in figure_of_row:
            raise ChipError(f"row {name} is not a row of the chip bench")
        by_figure.setdefault(figure_of_row[name], []).append((name, value, unit, limit, words))
    missing = [figure for figure in by_figure if figure not in FIGURES]
    if missing:
        raise ChipError(f"no name for the judged figure(s) {', '.join(missing)}")
    absent = [figure for figure in FIGURES if figure not in figures]
    if absent:
        raise ChipError(f"the chip bench printed no {', '.join(absent)}")
    lines = [f"{'Figure':44} {'Value':>9} {'Unit':5} {'Limit':30} Holds"]
    for figure, (label, unit, scale) in FIGURES.items():
        value = figures[figure] * scale
        judged = by_figure.get(figure)
        if not judged:
            lines.append(f"{label:44} {value:9.4g} {unit:5} {'none':30} -")
            continue
        for name, judged_value, row_unit, limit, words in judged:
            shown = f"{limit} {row_unit}"
            holds = "yes" if words.startswith("met") else "NO"
            lines.append(f"{label:44} {judged_value:9.4g} {row_unit:5} {shown:30} {holds} ({name}, {words})")
    return lines


def watch(process, started):
    """Print the simulated time that the run has reached, at least every QUIET_S seconds."""
    reached, told = None, started
    while process.poll() is None:
        time.sleep(POLL_S)
        now = time.monotonic()
        latest = None
        if LOG.is_file():
            for line in LOG.read_text(errors="replace").splitlines():
                match = PROGRESS.match(line)
                if match:
                    latest = float(match.group(1))
        if latest is not None and latest != reached and now - told >= EVERY_S:
            reached, told = latest, now
            print(f"chip: simulated {latest:g} of {STOP_US} us ({now - started:.0f} s)", flush=True)
        elif now - told >= QUIET_S:
            where = f"still at {reached:g} of {STOP_US} us" if reached is not None else "netlists and operating point"
            print(f"chip: {where} ({now - started:.0f} s)", flush=True)
            told = now


def main():
    print("chip: the whole macro at tt, from an empty rail through power-good, load on, sleep with a"
          " 20 us carrier loss, and wake", flush=True)
    shutil.rmtree(OUT, ignore_errors=True)
    started = time.monotonic()
    command = ["signoff", "sim", CONFIG, "chip", "--corner", "tt", "--out", str(OUT.relative_to(ROOT))]
    with open(ROOT / "build" / "chip-signoff.log", "w") as output:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, text=True)
        watch(process, started)
    text = (ROOT / "build" / "chip-signoff.log").read_text(errors="replace")
    if process.returncode != 0:
        print(text, end="")
        raise ChipError(f"signoff sim ended with exit {process.returncode}")
    config = (ROOT / "signoff" / "aalder.limits.toml").read_text() + (ROOT / CONFIG).read_text()
    rows = judged_rows(text)
    for line in table(bench_figures(text), rows, row_figures(config)):
        print(line)
    missed = [name for name, _, _, _, words in rows if not words.startswith("met")]
    elapsed = time.monotonic() - started
    if missed:
        print(f"chip: {len(missed)} of {len(rows)} rows missed at tt ({', '.join(missed)}), after {elapsed:.0f} s")
        return 1
    print(f"chip: all {len(rows)} rows of this bench hold at tt, after {elapsed:.0f} s. This is one bench at one"
          " corner, with the core extracted and the other blocks as schematics. The sign-off is `make test`, and only"
          " its SIGNOFF PASS is signed off.")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ChipError as error:
        print(f"chip: failed: {error}", file=sys.stderr)
        sys.exit(1)
