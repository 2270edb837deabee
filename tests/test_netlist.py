from pathlib import Path

import pytest

from aalder import netlist

CASES = Path(__file__).parent / "cases"


def devices():
    circuits = netlist.subcircuits([CASES / "hierarchy.spice"])
    return netlist.flatten(circuits, "top", "xdut", ["rf", "0"])


def test_devices_and_nets_are_named_as_ngspice_names_them():
    found = {path: (model, terminals) for path, model, terminals in devices()}
    assert set(found) == {"xdut.x1.xm1", "xdut.x1.xr1", "xdut.x2.xm1", "xdut.x2.xr1", "xdut.xc1"}
    assert found["xdut.x1.xm1"] == ("sg13_hv_nmos", {"d": "rf", "g": "0", "s": "0", "b": "0"})
    assert found["xdut.x2.xm1"][1]["d"] == "0" and found["xdut.x2.xm1"][1]["g"] == "rf"
    assert found["xdut.x1.xr1"][1] == {"1": "rf", "2": "xdut.x1.mid", "bn": "0"}
    assert found["xdut.xc1"][1] == {"plus": "rf", "minus": "0"}


def test_first_definition_wins(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt leaf a b\nXM9 a b 0 0 sg13_hv_pmos w=1u l=0.4u\n.ends\n")
    circuits = netlist.subcircuits([other, CASES / "hierarchy.spice"])
    assert [model for _, model, _ in netlist.flatten(circuits, "leaf", "x", ["a", "b"])] == ["sg13_hv_pmos"]


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="no .subckt"):
        netlist.flatten(netlist.subcircuits([CASES / "hierarchy.spice"]), "absent", "x", [])


def test_wrong_port_count_fails():
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.flatten(netlist.subcircuits([CASES / "hierarchy.spice"]), "top", "x", ["a"])
