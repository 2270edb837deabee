import numpy as np
import pytest

from aalder import carrier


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


def test_settled_drift_follows_rail_or_load():
    light = {"vstore_v": 1.6, "window_us": 1.475}
    assert carrier.settled_mv(light, 100e-6) == pytest.approx(8.0)
    assert carrier.settled_mv(light, 1e-3) == pytest.approx(29.5)
