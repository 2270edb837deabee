import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aalder import carrier, netlist


def test_backward_current_counts_only_rail_to_rf():
    time = np.linspace(0, 1e-6, 101)
    waves = {"time": time, "vstore": np.full(101, 1.5), "rf_p": np.where(time < 0.5e-6, 1.0, 2.0),
             "rf_n": np.where(time < 0.5e-6, 2.0, 1.0), "ids_p1": np.full(101, 1e-3), "ids_p2": np.full(101, 2e-3)}
    assert carrier.backward(waves, 1) == pytest.approx(np.where(time < 0.5e-6, 1e-3, 0.0))
    assert carrier.backward(waves, 2) == pytest.approx(np.where(time < 0.5e-6, 0.0, 2e-3))


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(carrier.BenchError, match="signoff"):
        carrier.environment()


def test_first_guess_follows_the_corner():
    emf, rail = carrier.first_guess(carrier.CASES["vce"], "ss_cold")
    gain, share = carrier.CASES["vce"]["guess"]["ss_cold"]
    assert emf == pytest.approx(1.8 / gain) and rail == pytest.approx(share * 1.8)
    assert emf != pytest.approx(carrier.first_guess(carrier.CASES["vce"], "tt")[0])
    assert carrier.first_guess(carrier.CASES["vce"], "sf_hot") == carrier.first_guess(carrier.CASES["vce"], "tt")


def test_settled_drift_follows_rail_or_load():
    light = {"vstore_v": 1.6, "window_us": 1.475}
    assert carrier.settled_mv(light, 100e-6) == pytest.approx(8.0)
    assert carrier.settled_mv(light, 1e-3) == pytest.approx(29.5)


# PASS DEVICES BY THEIR NETS

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"


def test_schematic_pass_devices():
    assert carrier.pass_devices([CELLS / "aalder_rect.spice"]) == {1: ["xdut.xrect.xmp1"], 2: ["xdut.xrect.xmp2"]}


def test_extracted_pass_devices_are_found_by_gate_and_channel():
    legs = carrier.pass_devices([CASES / "rect_extracted.spice"])
    assert legs == {1: ["xdut.xrect.x0", "xdut.xrect.x1", "xdut.xrect.x2"], 2: ["xdut.xrect.x3"]}


def test_leg_currents_are_summed_over_fingers():
    lines = carrier.leg_sums({1: ["xdut.xrect.x0", "xdut.xrect.x1"], 2: ["xdut.xrect.x3"]})
    assert lines == ["let ids_p1 = @n.xdut.xrect.x0.nsg13_hv_pmos[ids]",
                     "let ids_p1 = ids_p1 + @n.xdut.xrect.x1.nsg13_hv_pmos[ids]",
                     "let ids_p2 = @n.xdut.xrect.x3.nsg13_hv_pmos[ids]"]


def test_core_without_named_gates_fails():
    with pytest.raises(carrier.BenchError, match="no sg13_hv_pmos has its gate on xdut.xrect.fgp1"):
        carrier.pass_devices([CASES / "rect_renamed.spice"])


def test_gate_device_on_the_wrong_node_fails(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(".subckt aalder_rect RF_P RF_N VSTORE VSS VBN VCN VBP VCP\n"
                    "X0 RF_N FGP1 VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u\n"
                    "X1 RF_N FGP2 VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u\n.ends\n")
    with pytest.raises(carrier.BenchError, match="not vstore and rf_p"):
        carrier.pass_devices([core])


def test_netlist_without_the_core_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt aalder_bias a b\n.ends\n")
    with pytest.raises(carrier.BenchError, match="no aalder_rect"):
        carrier.pass_devices([other])
    with pytest.raises(netlist.NetlistError, match="no such file"):
        carrier.pass_devices([tmp_path / "absent.spice"])


# ASLEEP START FROM A SETTLED TRANSIENT

@pytest.fixture
def settled_raw(ngspice_case):
    return ngspice_case("settle.sp", "settle.raw")


def test_last_point_of_a_settled_divider(settled_raw):
    voltages = carrier.final_voltages(settled_raw)
    assert voltages == pytest.approx({"a": 2.0, "b": 1.0}, abs=1e-6)


def test_raw_cut_short_fails(tmp_path, settled_raw):
    text = settled_raw.read_text().rstrip("\n").splitlines()
    short = tmp_path / "short.raw"
    short.write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(carrier.BenchError, match="complete last point"):
        carrier.final_voltages(short)
    with pytest.raises(carrier.BenchError, match="no raw file"):
        carrier.final_voltages(tmp_path / "absent.raw")


def test_raw_with_a_nan_fails(tmp_path, settled_raw):
    text = settled_raw.read_text()
    head, values = text.split("Values:\n")
    lines = values.rstrip("\n").split("\n")
    lines[-2] = "\tnan"
    broken = tmp_path / "nan.raw"
    broken.write_text(head + "Values:\n" + "\n".join(lines) + "\n")
    with pytest.raises(carrier.BenchError, match="not finite"):
        carrier.final_voltages(broken)


def test_wiring_of_the_floating_gates_is_read_from_the_extraction():
    wiring = carrier.wiring_ff([CASES / "rect_extracted.spice"], gates=("fgp1", "fgp2", "fgn1"))
    assert wiring["fgp1"] == pytest.approx(12.5)
    assert wiring["fgp2"] == pytest.approx(3.1)
    assert wiring["fgn1"] == 0.0


def test_schematic_core_has_no_wiring():
    assert set(carrier.wiring_ff([Path(carrier.ROOT) / "cells" / "aalder_rect.spice"]).values()) == {0.0}


# STRESS CASES

def write_raw(path, names, rows, flags="real", points=None):
    """A binary raw file as ngspice writes it."""
    rows = np.asarray(rows, dtype=float)
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + rows.astype("<f8").tobytes())
    return path


def test_binary_raw_is_read_by_node(tmp_path):
    raw = write_raw(tmp_path / "a.raw", ["time", "v(xdut.vbp)", "v(rf_p)"], [[0, 2.5, 0.1], [1e-9, 2.4, -0.2], [2e-9, 2.3, 0.3]])
    waves = carrier.read_raw(raw)
    assert set(waves) == {"time", "xdut.vbp", "rf_p"}
    assert waves["xdut.vbp"] == pytest.approx([2.5, 2.4, 2.3])
    assert waves["rf_p"] == pytest.approx([0.1, -0.2, 0.3])


def test_garbled_raw_fails(tmp_path, settled_raw):
    rows = [[0, 1.0], [1e-9, 2.0], [2e-9, 3.0]]
    with pytest.raises(carrier.BenchError, match="2 of 3 points"):
        carrier.read_raw(write_raw(tmp_path / "short.raw", ["time", "v(a)"], rows[:2], points=3))
    with pytest.raises(carrier.BenchError, match="nan"):
        carrier.read_raw(write_raw(tmp_path / "nan.raw", ["time", "v(a)"], [[0, 1.0], [1e-9, np.nan], [2e-9, 3.0]]))
    with pytest.raises(carrier.BenchError, match="not a real transient"):
        carrier.read_raw(write_raw(tmp_path / "complex.raw", ["time", "v(a)"], rows, flags="complex"))
    with pytest.raises(carrier.BenchError, match="time does not rise"):
        carrier.read_raw(write_raw(tmp_path / "back.raw", ["time", "v(a)"], [[0, 1.0], [2e-9, 2.0], [1e-9, 3.0]]))
    with pytest.raises(carrier.BenchError, match="not a binary raw file"):
        carrier.read_raw(settled_raw)
    with pytest.raises(carrier.BenchError, match="no raw file"):
        carrier.read_raw(tmp_path / "absent.raw")


def pair_waves(spike=0.0):
    """Three nets over five points; the cap's nets reach 1 + spike apart at 4 us."""
    return {"time": np.array([0, 1, 2, 3, 4]) * 1e-6, "a": np.array([0, 1, 3.2, 1, 0]), "b": np.array([0, 0, 0, 0, -0.5]),
            "c": np.array([1, 1, 1, 1, 0.5 + spike])}


MOS = ("x1", "sg13_hv_nmos", {"d": "a", "g": "b", "s": "0", "b": "0"})
CAP = ("x2", "cap_cmim", {"plus": "c", "minus": "b"})


def test_worst_pair_is_the_largest_span_of_any_device():
    assert carrier.worst_pair(pair_waves(), [MOS, CAP], 0, 4e-6) == pytest.approx((3.2, "x1", "d-g", 2e-6))
    assert carrier.worst_pair(pair_waves(), [CAP, MOS], 0, 4e-6) == pytest.approx((3.2, "x1", "d-g", 2e-6))
    assert carrier.worst_pair(pair_waves(3.5), [MOS, CAP], 0, 4e-6) == pytest.approx((4.5, "x2", "plus-minus", 4e-6))
    assert carrier.worst_pair(pair_waves(3.5), [CAP, MOS], 0, 4e-6) == pytest.approx((4.5, "x2", "plus-minus", 4e-6))


def test_worst_pair_keeps_to_its_window_and_reads_either_sign():
    assert carrier.worst_pair(pair_waves(3.5), [MOS, CAP], 0, 3e-6)[:3] == pytest.approx((3.2, "x1", "d-g"))
    waves = pair_waves()
    waves["b"] = np.array([0, 0, 0, 0, 3.7])
    assert carrier.worst_pair(waves, [MOS], 0, 4e-6) == pytest.approx((3.7, "x1", "d-g", 4e-6))


def test_worst_pair_without_a_waveform_or_a_window_fails():
    waves = pair_waves()
    del waves["c"]
    with pytest.raises(carrier.BenchError, match="x2: no waveform of c"):
        carrier.worst_pair(waves, [MOS, CAP], 0, 4e-6)
    with pytest.raises(carrier.BenchError, match="no points"):
        carrier.worst_pair(pair_waves(), [MOS, CAP], 4.5e-6, 5e-6)


def test_amplitude_is_read_near_the_moment():
    period = 1 / carrier.CARRIER_HZ
    time = np.linspace(0, 10 * period, 4001)
    differential = np.where(time < 5 * period, 2.5, 1.0) * np.sin(2 * np.pi * time / period)
    assert carrier.amplitude_near(time, differential, 2 * period) == pytest.approx(2.5, rel=1e-3)
    assert carrier.amplitude_near(time, differential, 8 * period) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(carrier.BenchError, match="outside the run"):
        carrier.amplitude_near(time, differential, 11 * period)


def test_common_mean_of_half_waves():
    period = 1 / carrier.CARRIER_HZ
    time = np.linspace(0, 4 * period, 8001)
    sine = 3.0 * np.sin(2 * np.pi * time / period)
    waves = {"time": time, "rf_p": np.clip(sine, 0, None), "rf_n": np.clip(-sine, 0, None) + 0.2}
    edges = np.array([0.0, period, 2 * period, 3 * period])
    assert carrier.common_mean(waves, edges) == pytest.approx(3.0 / np.pi + 0.1, rel=1e-4)


RC_DECK = """* RC step, tau = 1 us
V1 A 0 pwl(0 0 1n 1)
R1 A B 1k
C1 B 0 1n
.tran 10n {stop}
.control
{control}
.endc
.end
"""


def run_settle(tmp_path, tolerance, condition="1", limit=15e-6):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    control = carrier.settle_control(["v(a)", "v(b)"], ["vecmax(v(b)[{chunk}])"], 1e-6, 0.5e-6, limit, tolerance, condition, "rc.raw")
    (tmp_path / "rc.sp").write_text(RC_DECK.format(stop=limit + 1e-6, control="\n".join(control)))
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True)
    text = done.stdout + done.stderr
    assert not re.search(r"No such file|checkvalid|^Error on line", text, re.M), text
    found = re.search(r"^settled_s\s*=\s*(\S+)", text, re.M)
    return text, float(found[1])


def test_settle_loop_stops_once_the_chunks_agree(tmp_path):
    # The chunk maxima are 1 - exp(-t/tau); two chunks 0.5 us apart differ by
    # under 1 mV from the chunk that ends at 6.5 us on.
    text, stop = run_settle(tmp_path, 1e-3)
    assert 6.45e-6 < stop < 6.6e-6
    waves = carrier.read_raw(tmp_path / "rc.raw")
    assert waves["time"][-1] == pytest.approx(stop)
    assert waves["b"][-1] == pytest.approx(1 - np.exp(-stop / 1e-6), abs=2e-4)


def test_settle_loop_waits_for_its_condition(tmp_path):
    # v(b) passes 0.9995 at 7.6 us, so the chunk that ends at 8 us is the first.
    _, stop = run_settle(tmp_path, 1e-3, "v(b)[{last}] gt 0.9995")
    assert 7.95e-6 < stop < 8.1e-6


def test_settle_loop_past_its_limit_prints_an_error(tmp_path):
    text, stop = run_settle(tmp_path, 1e-9, limit=4e-6)
    assert carrier.ERRORS.search(text) and "not settled by 4e-06 s" in text
    assert 4e-6 <= stop < 4.2e-6
