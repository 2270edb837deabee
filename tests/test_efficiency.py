import math
from pathlib import Path

import numpy as np
import pytest

from aalder import efficiency
from aalder.efficiency import WaveformError

CASES = Path(__file__).parent / "cases"
NAMES = ["rf_p", "rf_n", "i_p", "i_n", "vstore", "i_out"]
PERIOD = 1 / 13.56e6


def write(path, time, columns):
    rows = [" ".join(f"{value:.10e}" for pair in ((t, column[k]) for column in columns) for value in pair) for k, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def divider_waves(cycles=25, points=150, r1=1e3, r2=3e3, amplitude=1.6):
    time = np.sort(np.concatenate((np.linspace(0, cycles * PERIOD, cycles * points), np.random.default_rng(7).uniform(0, cycles * PERIOD, 400))))
    time = np.unique(time)
    drive = amplitude * np.sin(2 * np.pi * time / PERIOD)
    current = drive / (r1 + r2)
    return {"time": time, "rf_p": drive / 2, "rf_n": -drive / 2, "i_p": current, "i_n": -current,
            "vstore": current * r2, "i_out": current}


# KNOWN ANSWERS

def test_divider_pce_is_the_resistor_ratio():
    result = efficiency.conversion(divider_waves(), 20)
    assert result["pce_pct"] == pytest.approx(75.0, abs=0.1)
    assert result["amplitude_v"] == pytest.approx(1.6, rel=2e-3)


def test_divider_from_ngspice(ngspice_case):
    waves = efficiency.read_wrdata(ngspice_case("divider.sp", "divider.dat"), NAMES)
    result = efficiency.conversion(waves, 20)
    assert result["pce_pct"] == pytest.approx(75.0, abs=0.2)
    assert result["pin_uw"] == pytest.approx(1e6 * 1.6 ** 2 / 2 / 4e3, rel=0.01)


def test_vce_of_a_flat_rail():
    waves = divider_waves()
    waves["vstore"] = np.full_like(waves["time"], 1.2)
    result = efficiency.conversion(waves, 20)
    assert result["vce_pct"] == pytest.approx(75.0, rel=2e-3)


def test_half_input_power_is_caught():
    waves = divider_waves()
    waves["i_n"] = np.zeros_like(waves["i_n"])
    assert efficiency.conversion(waves, 20)["pce_pct"] == pytest.approx(150.0, rel=0.01)


def test_swapped_current_sign_fails():
    waves = divider_waves()
    waves["i_p"], waves["i_n"] = -waves["i_p"], -waves["i_n"]
    with pytest.raises(WaveformError, match="input power"):
        efficiency.conversion(waves, 20)


def test_window_is_whole_cycles():
    waves = divider_waves(cycles=23)
    edges = efficiency.whole_cycles(waves["time"], waves["rf_p"] - waves["rf_n"], 20)
    assert len(edges) == 21
    assert np.diff(edges) == pytest.approx(np.full(20, PERIOD), rel=1e-3)


# WORST CASES

def test_reverse_charge_picks_the_larger_leg_in_either_order():
    waves = divider_waves()
    edges = efficiency.whole_cycles(waves["time"], waves["rf_p"] - waves["rf_n"], 20)
    small = efficiency.reverse_charge(waves["time"], 1e-3 * np.sin(2 * np.pi * waves["time"] / PERIOD), edges)
    large = efficiency.reverse_charge(waves["time"], 3e-3 * np.sin(2 * np.pi * waves["time"] / PERIOD), edges)
    assert large == pytest.approx(3 * small, rel=1e-3)
    assert small == pytest.approx(1e-3 * PERIOD / math.pi, rel=2e-3)
    assert efficiency.worst([small, large], minimum=False) == large
    assert efficiency.worst([large, small], minimum=False) == large
    assert efficiency.worst([small, large]) == small
    assert efficiency.worst([large, small]) == small


def test_worst_of_nothing_fails():
    with pytest.raises(WaveformError):
        efficiency.worst([])
    with pytest.raises(WaveformError):
        efficiency.worst([1.0, float("nan")])


# BROKEN INPUT

@pytest.fixture
def good_file(tmp_path):
    waves = divider_waves()
    path = tmp_path / "good.dat"
    write(path, waves["time"], [waves[name] for name in NAMES])
    return path


def test_good_file_reads(good_file):
    assert efficiency.conversion(efficiency.read_wrdata(good_file, NAMES), 20)["pce_pct"] == pytest.approx(75.0, abs=0.1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        efficiency.read_wrdata(tmp_path / "absent.dat", NAMES)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(WaveformError, match="too few"):
        efficiency.read_wrdata(path, NAMES)


def test_truncated_file_fails(good_file):
    text = good_file.read_text()
    good_file.write_text(text[: len(text) // 2])
    with pytest.raises(WaveformError, match="columns"):
        efficiency.read_wrdata(good_file, NAMES)


def test_garbled_number_fails(good_file):
    lines = good_file.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    good_file.write_text("\n".join(lines))
    with pytest.raises(WaveformError, match="not a number"):
        efficiency.read_wrdata(good_file, NAMES)


def test_nan_fails(good_file):
    lines = good_file.read_text().splitlines()
    words = lines[12].split()
    words[3] = "nan"
    lines[12] = " ".join(words)
    good_file.write_text("\n".join(lines))
    with pytest.raises(WaveformError, match="nan"):
        efficiency.read_wrdata(good_file, NAMES)


def test_shuffled_rows_fail(good_file):
    lines = good_file.read_text().splitlines()
    lines[10], lines[20] = lines[20], lines[10]
    good_file.write_text("\n".join(lines))
    with pytest.raises(WaveformError, match="rise"):
        efficiency.read_wrdata(good_file, NAMES)


def test_wrong_vector_count_fails(good_file):
    with pytest.raises(WaveformError, match="columns"):
        efficiency.read_wrdata(good_file, NAMES + ["extra"])


def test_too_few_cycles_fail():
    with pytest.raises(WaveformError, match="whole carrier cycles"):
        efficiency.conversion(divider_waves(cycles=12), 20)


def test_stopped_carrier_fails():
    waves = divider_waves(cycles=30)
    late = waves["time"] > 15 * PERIOD
    for name in ("rf_p", "rf_n"):
        waves[name] = np.where(late & (waves["time"] < 22 * PERIOD), 0.2, waves[name])
    with pytest.raises(WaveformError, match="steady"):
        efficiency.conversion(waves, 20)


def test_without_power_there_is_no_pce():
    result = efficiency.conversion(divider_waves(), 20, power=False)
    assert "pce_pct" not in result
    assert result["amplitude_v"] == pytest.approx(1.6, rel=2e-3)
