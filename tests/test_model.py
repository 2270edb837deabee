import math

import numpy as np
import pytest

from aalder import model


def fitted(names, values):
    return model.Fit(list(names), np.array(values, dtype=float), 0.0, "")


def current_source(amps):
    """A macro whose only current into the store is a constant one: bridge and reverse path off,
    READY at once, and a comparator that decides at its threshold."""
    return model.Model(
        tank=fitted(["G", "R_th", "X_th"], [14.0, 600.0, 800.0]),
        bridge=fitted(["R_0", "r_g", "r_v", "V_d0", "k_g", "k_v"], [1e15, 0, 0, 5.0, 0, 0]),
        reverse=fitted(["Q_0", "g_0", "k_v", "s", "alpha"], [0.0, 1.0, 0.0, 0.01, 0.0]),
        gates={"w_in": 0.3, "tau_Q": 10e-6, "rail_v": np.array([0.0, 2.0]), "rf_mean_v": np.array([0.0, 1.0])},
        generator={"V_B": 0.4},
        pins={"C_in": 2e-12, "beta": 0.0},
        bias=fitted(["t_0", "k", "V_R"], [1e-12, 1e-18, 0.0]),
        comparator=fitted(["V_PG", "K", "floor", "beta"], [1.5, 1e-12, 0.0, 0.0]),
        supply={"I_q0": -amps, "g_q": 0.0, "I_s0": 0.0, "g_s": 0.0})


def test_constant_current_charges_the_store_linearly():
    amps = 1e-3
    t_pg, t_ready = model.charge_time(current_source(amps), emf=0.0)
    expected = model.STORE_F * 1.5 / amps + math.sqrt(2 * 1e-12 * model.STORE_F / amps)
    assert t_ready < 2 * model.STEP_S
    assert abs(t_pg - expected) < 2 * model.STEP_S


def write_rail(folder, text):
    (folder / "rail.csv").write_text(text)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.read_sweep(tmp_path, "rail")


@pytest.mark.parametrize("text, message", [
    ("rail_v,ready_s,iq_a,vb_v\n0.8,6.1e-6,2.2e-6,0.39\n1.0,#REF!,2.6e-6,0.39\n", "not numeric"),
    ("rail_v,ready_s,iq_a\n0.8,6.1e-6,2.2e-6\n", "lacks vb_v"),
    ("rail_v,ready_s,iq_a,vb_v\n0.8,nan,2.2e-6,0.39\n", "not finite"),
], ids=["garbled", "column missing", "failed measure"])
def test_bad_sweep_file_fails(tmp_path, text, message):
    write_rail(tmp_path, text)
    with pytest.raises(model.ModelError, match=message):
        model.read_sweep(tmp_path, "rail")


def test_startup_that_no_bias_could_show_does_not_fit():
    # a start-up that slows down as the rail rises has no t0 + k / (V - V_R)
    sweep = {"rail_v": np.array([0.8, 1.0, 1.2, 1.4]), "ready_s": np.array([1e-6, 2e-6, 4e-6, 8e-6])}
    with pytest.raises(model.ModelError):
        model.fit_bias(sweep)


def test_fit_that_cannot_start_fails():
    with pytest.raises(model.ModelError, match="could not start"):
        model.fit(lambda p: np.array([np.nan, 1.0]), ["a"], [1.0], [0.0], [2.0], 1.0, "V")
