import numpy as np
import pytest

import model_bench as mb


def sweep(codes, outs):
    outs = np.asarray(outs, dtype=float)
    return {"emf": np.arange(len(codes)) * 1e-4, "code": np.asarray(codes, dtype=float),
            "out_first": outs, "out_second": outs, "t_cal": np.full(len(codes), 1.7625e-3)}


def test_sweep_counts_every_step_down():
    found = mb.sweep_figures(sweep([0, 0, 1, 3, 2, 4, 5, 4], [1e-3] * 8), 32.0)
    assert found["codes_nonmonotonic"] == 2
    assert found["code_lowest"] == 0 and found["code_highest"] == 4
    assert found["codes_used"] == 6
    assert found["t_cal_ms"] == pytest.approx(1.7625)


def test_sweep_largest_residue_either_sign():
    # OUT of 22.4 mV at a gain of 32 is 0.7 mV at the input.
    assert mb.sweep_figures(sweep([0, 1, 2], [1e-3, -22.4e-3, 3e-3]), 32.0)["residue_max_mv"] == pytest.approx(0.7)
    assert mb.sweep_figures(sweep([0, 1, 2], [22.4e-3, -1e-3, 3e-3]), 32.0)["residue_max_mv"] == pytest.approx(0.7)


def test_sweep_halves_out_over_the_period():
    data = sweep([5, 6], [0.0, 0.0])
    data["out_first"] = np.array([10e-3, 0.0])
    data["out_second"] = np.array([-2e-3, 0.0])
    assert mb.sweep_figures(data, 10.0)["residue_max_mv"] == pytest.approx(0.4)


def test_loading_known_answer():
    rows = np.array([
        [0.0, 0.0, 0.32, -0.32],
        [1e6, 0.0, 0.32, -0.32],
        [1e6, 1e-7, 0.3184, -0.3184],
        [5e6, 4e-11, 0.3168, -0.3168],
    ])
    found = mb.loading_figures(rows, 999e6)
    assert found["load_1m_bare_pct"] == pytest.approx(0.0, abs=1e-12)
    assert found["load_1m_sensor_pct"] == pytest.approx(0.5)
    assert found["load_1m_formula_pct"] == pytest.approx(0.1)
    assert found["load_settled_pct"] == pytest.approx(1.0)
    assert "load_5m_formula_pct" not in found


def test_loading_labels():
    rows = np.array([[0.0, 0.0, 1.0, -1.0], [1e3, 0.0, 1.0, -1.0], [5e5, 0.0, 1.0, -1.0], [2e6, 0.0, 1.0, -1.0],
                     [5e6, 4e-11, 1.0, -1.0]])
    assert {"load_1k_bare_pct", "load_500k_bare_pct", "load_2m_bare_pct"} <= set(mb.loading_figures(rows, 1e9))


def test_mim_deck_lists_each_size():
    text = mb.mim_deck([(8100, 8100), (8150, 8150)], "/h/header.spice")
    assert text.splitlines()[0] == "altzin cap_cmim capacitance per drawn size"
    assert "xmim1 top1 0 cap_cmim w=8150n l=8150n" in text
    assert 'echo "mim1 = $&mim1"' in text
