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
    assert emf == pytest.approx(1.8 / 12.22) and rail == pytest.approx(0.909 * 1.8)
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
