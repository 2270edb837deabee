from pathlib import Path

import pytest

from aalder import fingers

CASES = Path(__file__).parent / "cases"


def merged_cards():
    text, count, devices = fingers.merge((CASES / "fingers.spice").read_text())
    cards = {line.split()[0]: line.split() for line in text.splitlines() if line and not line.startswith("*")}
    return text, count, devices, cards


def parameters(card):
    return {key: fingers.number(value) for key, value in (word.split("=") for word in card if "=" in word)}


def test_parallel_fingers_become_one_device():
    _, count, devices, cards = merged_cards()
    assert (count, devices) == (6, 3)
    assert cards["X0"][1:6] == ["rf", "fg", "vss", "vss", "sg13_hv_nmos"]
    values = parameters(cards["X0"])
    assert values["w"] == pytest.approx(80e-6)
    assert values["ng"] == 4
    assert values["l"] == pytest.approx(0.45e-6)
    assert not {"X1", "X2", "X3"} & set(cards)


def test_swapped_fingers_add_to_the_other_side():
    values = parameters(merged_cards()[3]["X0"])
    assert values["as"] == pytest.approx(4e-12 + 7e-12 + 4e-12 + 7e-12)
    assert values["ad"] == pytest.approx(6e-12 + 5e-12 + 6e-12 + 5e-12)
    assert values["pd"] == pytest.approx(42e-6 + 43e-6 + 42e-6 + 43e-6)


def test_other_nets_and_lengths_stay_apart():
    cards = merged_cards()[3]
    assert parameters(cards["X4"])["w"] == pytest.approx(20e-6)
    assert parameters(cards["X5"])["l"] == pytest.approx(0.9e-6)


def test_parasitics_and_other_devices_are_kept():
    text, _, _, cards = merged_cards()
    assert cards["C0"] == ["C0", "fg", "vss", "12.5f"]
    assert cards["X6"][-3:] == ["cap_cmim", "w=10u", "l=20u"]
    assert text.splitlines()[0].startswith("* extracted core")
    assert text.splitlines()[1] == ".subckt core rf fg vss out"


def test_netlist_without_transistors_fails():
    with pytest.raises(fingers.FingerError, match="no MOS"):
        fingers.merge(".subckt core a b\nC0 a b 1f\n.ends\n")


def test_multiplier_and_garbled_width_fail():
    with pytest.raises(fingers.FingerError, match="multiplier"):
        fingers.merge("X0 a g s b sg13_hv_nmos w=1u l=0.45u m=2\n")
    with pytest.raises(fingers.FingerError, match="not a number"):
        fingers.merge("X0 a g s b sg13_hv_nmos w=abc l=0.45u\n")
    with pytest.raises(fingers.FingerError, match="no w="):
        fingers.merge("X0 a g s b sg13_hv_nmos l=0.45u\n")
