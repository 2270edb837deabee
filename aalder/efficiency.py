import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """The waveform file can't give a trustworthy figure."""


def read_wrdata(path, names):
    """Vectors written by one wrdata call, as {name: array}, with 'time' first.

    wrdata writes a time column before every vector. Every time column must be the
    same, every row complete and numeric, and time strictly rising.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 * len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 3:
        raise WaveformError(f"{path}: {len(rows)} rows, too few for a waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: holds nan or inf")
    time = data[:, 0]
    if np.any(np.abs(data[:, 0::2] - time[:, None]) > 1e-15 + 1e-9 * np.abs(time[:, None])):
        raise WaveformError(f"{path}: the time columns disagree")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not rise")
    return {"time": time} | {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def rising_crossings(time, signal):
    """Times at which the signal rises through zero, interpolated."""
    below, above = signal[:-1] < 0, signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    share = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def whole_cycles(time, differential, count):
    """The start and end of the last `count` whole carrier cycles."""
    edges = rising_crossings(time, differential)
    if len(edges) < count + 1:
        raise WaveformError(f"{len(edges) - 1 if len(edges) else 0} whole carrier cycles, {count} needed")
    periods = np.diff(edges[-count - 1:])
    if periods.max() > 1.5 * periods.min():
        raise WaveformError(f"carrier periods from {periods.min():.4g} to {periods.max():.4g} s: not a steady carrier")
    return edges[-count - 1:]


def integral(time, values, start, end):
    """Trapezoidal integral from start to end, with the ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise WaveformError(f"window {start:.6g} to {end:.6g} s lies outside the run")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)))


def peaks(time, values, edges):
    """The largest value within each cycle."""
    return np.array([values[(time >= start) & (time <= end)].max() for start, end in zip(edges[:-1], edges[1:])])


def conversion(waves, count=20, power=True):
    """VCE and PCE over the last whole cycles.

    waves holds time, rf_p, rf_n, i_p and i_n (currents into the macro's RF pins),
    vstore and i_out (current out of the VSTORE pin into the storage capacitor and load).
    Without power, PCE is left out, for a run with no load whose input power is
    only the quiescent draw.
    """
    time = waves["time"]
    differential = waves["rf_p"] - waves["rf_n"]
    edges = whole_cycles(time, differential, count)
    start, end = edges[0], edges[-1]
    span = end - start
    amplitude = float(np.mean(peaks(time, differential, edges)))
    if amplitude <= 0:
        raise WaveformError("the carrier has no positive peak")
    rail = integral(time, waves["vstore"], start, end) / span
    result = {"amplitude_v": amplitude, "vstore_v": rail, "vce_pct": 100 * rail / amplitude, "cycles": count, "window_us": 1e6 * span}
    if not power:
        return result
    power_in = (integral(time, waves["rf_p"] * waves["i_p"], start, end) + integral(time, waves["rf_n"] * waves["i_n"], start, end)) / span
    power_out = integral(time, waves["vstore"] * waves["i_out"], start, end) / span
    if power_in <= 0:
        raise WaveformError(f"input power {power_in:.4g} W is not positive")
    return result | {"pin_uw": 1e6 * power_in, "pout_uw": 1e6 * power_out, "pce_pct": 100 * power_out / power_in}


def reverse_charge(time, current, edges):
    """Charge per cycle carried against the intended direction (positive current), in C."""
    backward = np.clip(current, 0, None)
    total = integral(time, backward, edges[0], edges[-1])
    return total / (len(edges) - 1)


def worst(values, minimum=True):
    """The worst of several figures: the lowest, or the highest where minimum is False."""
    if not len(values) or any(not math.isfinite(value) for value in values):
        raise WaveformError(f"no worst among {list(values)}")
    return min(values) if minimum else max(values)
