import math

import numpy as np
import pytest

from aalder import carrier, railloop

PERIOD = 1 / carrier.CARRIER_HZ


def second_order(damping, natural_hz=500e3, change=0.2):
    """Per-cycle rail of a second-order loop that steps by change at SETTLE_S, over one step window."""
    time = np.arange(0.5 * PERIOD, railloop.SETTLE_S + railloop.STEP_S, PERIOD)
    after = np.clip(time - railloop.SETTLE_S, 0, None)
    omega = 2 * math.pi * natural_hz
    if damping < 1:
        ringing = omega * math.sqrt(1 - damping**2)
        shape = 1 - np.exp(-damping * omega * after) * (np.cos(ringing * after) + damping / math.sqrt(1 - damping**2) * np.sin(ringing * after))
    else:
        shape = 1 - (1 + omega * after) * np.exp(-omega * after)
    rail = 1.6 + change * shape
    return {"time": time, "vstore": rail, "vbp": rail - 0.4, "amplitude": rail / 0.8}


def margin_damping(degrees):
    """Damping of the second-order closed loop whose open loop has this phase margin."""
    target = math.radians(degrees)
    low, high = 0.0, 2.0
    for _ in range(60):
        damping = 0.5 * (low + high)
        margin = math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping**4) - 2 * damping**2))
        low, high = (damping, high) if margin < target else (low, damping)
    return damping


def overshoot(damping, change=0.2):
    series = second_order(damping, change=change)
    return railloop.response(series, "vstore", railloop.SETTLE_S, railloop.SETTLE_S + railloop.STEP_S)


def test_margin_45_and_none_read_apart():
    at_45, at_0 = overshoot(margin_damping(45)), overshoot(0.0)
    assert 20 < at_45["overshoot"] < 26 and 20 < at_45["ring"] < 26
    assert at_0["ring"] > 95
    assert at_45["settle"] < 4e-6 and at_0["settle"] > railloop.STEP_S - railloop.END_S - 1e-6


def test_monotonic_step_reads_zero_both_ways():
    for change in (0.2, -0.3):
        found = overshoot(1.0, change)
        assert found["change"] == pytest.approx(change, rel=1e-3)
        assert found["overshoot"] == 0 and found["ring"] == 0
        assert 0 < found["settle"] < 2e-6


def test_rail_that_does_not_move_fails():
    series = second_order(0.5, change=0.0)
    with pytest.raises(carrier.BenchError, match="did not move"):
        railloop.response(series, "vstore", railloop.SETTLE_S, railloop.SETTLE_S + railloop.STEP_S)


def test_step_outside_the_run_fails():
    series = second_order(0.5)
    with pytest.raises(carrier.BenchError, match="fewer than three"):
        railloop.response(series, "vstore", railloop.SETTLE_S + railloop.STEP_S, railloop.SETTLE_S + 2 * railloop.STEP_S)
