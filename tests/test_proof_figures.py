import numpy as np
import pytest

import proof_figures
from waveforms import BadWaveform, read_columns

STEP = 0.5e-6
PHASE = 100e-6
VDD = 1.2


def synthetic(runs, end=5.65e-3, dwell=400e-6):
    """A proof record with known answers. Each run: EN edges, the phase of DONE,
    the bridge offset, gain, residual input offset, final code and supply current."""
    time = np.arange(0, end, STEP)
    clock = np.where(((time - 30e-6) % 50e-6) < 25e-6, VDD, 0.0)
    data = {name: np.zeros_like(time) for name in [*proof_figures.COLUMNS, "idd"]}
    data["v(clk)"] = clock
    for run in runs:
        on = (time >= run["enable"]) & (time < run["disable"])
        data["v(en)"][on] = VDD
        done = run["done"]
        data["v(done)"][(time >= done) & on] = VDD
        emf = np.full_like(time, run["bridge"])
        emf[(time >= run["step"]) & (time < run["step"] + dwell)] += 10e-3
        emf[time >= run["step"] + dwell] -= 10e-3
        inside = (time >= run["enable"]) & (time < run["disable"])
        data["emf"][inside] = emf[inside]
        residue = emf - run["bridge"] + run["offset"]
        after = inside & (time >= done)
        data["out"][after] = run["gain"] * residue[after]
        data["idd"][after] = run["idd"]
        for bit in range(7):
            data[f"v(xdut.d{bit})"][after] = VDD * ((run["code"] >> bit) & 1)
    data["time"] = time
    data["out_integral"] = cumulative(time, data["out"])
    data["supply_integral"] = cumulative(time, data["idd"])
    del data["idd"]
    return data


def cumulative(time, values):
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))


def two_runs(first_gain=31.7, second_gain=32.2, first_offset=0.4e-3, second_offset=-0.9e-3):
    return [
        dict(enable=40e-6, disable=2.8e-3, done=1530e-6, step=2.0e-3, bridge=40e-3,
             gain=first_gain, offset=first_offset, code=120, idd=4.5e-6),
        dict(enable=2.9e-3, disable=6e-3, done=4380e-6, step=4.85e-3, bridge=-40e-3,
             gain=second_gain, offset=second_offset, code=6, idd=4.7e-6),
    ]


def test_known_answer():
    found = proof_figures.figures(synthetic(two_runs()))
    assert found["gain_pos"] == pytest.approx(31.7, rel=1e-3)
    assert found["gain_neg"] == pytest.approx(32.2, rel=1e-3)
    assert found["offset_pos_uv"] == pytest.approx(400, abs=5)
    assert found["offset_neg_uv"] == pytest.approx(-900, abs=5)
    assert found["offset_uv"] == pytest.approx(900, abs=5)
    assert found["code_pos"] == 120
    assert found["code_neg"] == 6
    assert found["t_cal_ms"] == pytest.approx((1530e-6 + PHASE - 40e-6) * 1e3, abs=1e-3)
    assert found["idd_ua"] == pytest.approx(4.7, rel=1e-3)
    assert found["offset_before_pos_mv"] == pytest.approx(113 * 0.35716 + 0.4, abs=0.01)
    assert found["offset_before_neg_mv"] == pytest.approx(-115 * 0.35716 - 0.9, abs=0.01)
    assert found["limit_use"] == pytest.approx(0.9 / 1.5, rel=1e-3)


def test_levels_of_one_period_after_a_chop_edge():
    runs = two_runs()
    runs[0].update(step=runs[0]["done"] + 305e-6, disable=runs[0]["done"] + 905e-6)
    runs[1].update(step=runs[1]["done"] + 305e-6)
    found = proof_figures.figures(synthetic(runs, dwell=300e-6))
    assert found["gain_pos"] == pytest.approx(31.7, rel=1e-3)
    assert found["offset_neg_uv"] == pytest.approx(-900, abs=5)


def test_level_too_short_after_its_step_fails():
    runs = two_runs()
    runs[0].update(step=runs[0]["done"] + 305e-6, disable=runs[0]["done"] + 905e-6)
    with pytest.raises(BadWaveform, match="no whole chop period"):
        proof_figures.figures(synthetic(runs, dwell=280e-6))


def first_run_unstepped(first_offset=0.4e-3, second_gain=32.2):
    """The proof's record: the +40 mV calibration holds its bridge only, and the
    -40 mV one is followed by the +-10 mV steps."""
    runs = two_runs(second_gain=second_gain, first_offset=first_offset)
    runs[0].update(step=10e-3, disable=runs[0]["done"] + 305e-6)
    runs[1].update(step=runs[1]["done"] + 305e-6)
    return synthetic(runs, dwell=300e-6)


def test_unstepped_run_takes_the_other_gain():
    found = proof_figures.figures(first_run_unstepped())
    assert "gain_pos" not in found
    assert found["gain_neg"] == pytest.approx(32.2, rel=1e-3)
    assert found["gain"] == pytest.approx(32.2, rel=1e-3)
    # OUT of the first run is 31.7 x 0.4 mV, read with the second run's gain
    assert found["offset_pos_uv"] == pytest.approx(31.7 * 400 / 32.2, abs=5)
    assert found["offset_neg_uv"] == pytest.approx(-900, abs=5)
    assert found["code_pos"] == 120


def test_unstepped_run_offset_counts_in_the_worst():
    found = proof_figures.figures(first_run_unstepped(first_offset=1.3e-3))
    assert found["offset_uv"] == pytest.approx(31.7 * 1300 / 32.2, abs=5)
    assert found["limit_use"] == pytest.approx(31.7 * 1.3 / 32.2 / 1.5, rel=1e-2)


def test_no_stepped_run_fails():
    runs = two_runs()
    runs[0].update(step=10e-3, disable=runs[0]["done"] + 305e-6)
    runs[1].update(step=10e-3)
    with pytest.raises(BadWaveform, match="no calibration is followed"):
        proof_figures.figures(synthetic(runs, dwell=300e-6))


def test_gain_halved_is_seen():
    found = proof_figures.figures(synthetic(two_runs(first_gain=16.0)))
    assert found["gain"] == pytest.approx(16.0, rel=1e-3)
    assert found["limit_use"] == pytest.approx(0.5 / 0.02, rel=1e-3)


def test_worst_gain_in_either_order():
    first = proof_figures.figures(synthetic(two_runs(first_gain=31.0, second_gain=32.3)))
    second = proof_figures.figures(synthetic(two_runs(first_gain=32.3, second_gain=31.0)))
    assert first["gain"] == pytest.approx(31.0, rel=1e-3)
    assert second["gain"] == pytest.approx(31.0, rel=1e-3)


def test_worst_offset_in_either_order():
    first = proof_figures.figures(synthetic(two_runs(first_offset=1.2e-3, second_offset=-0.2e-3)))
    second = proof_figures.figures(synthetic(two_runs(first_offset=0.2e-3, second_offset=-1.2e-3)))
    assert first["offset_uv"] == pytest.approx(1200, abs=5)
    assert second["offset_uv"] == pytest.approx(1200, abs=5)


def test_offset_sign_follows_output():
    found = proof_figures.figures(synthetic(two_runs(first_offset=-0.4e-3)))
    assert found["offset_pos_uv"] == pytest.approx(-400, abs=5)


def test_missing_done_fails():
    runs = two_runs()
    runs[1]["done"] = 7e-3
    with pytest.raises(BadWaveform, match="DONE never rose"):
        proof_figures.figures(synthetic(runs))


def test_one_enable_fails():
    data = synthetic(two_runs())
    data["v(en)"][data["time"] > 2.8e-3] = 0
    with pytest.raises(BadWaveform, match="rise twice"):
        proof_figures.figures(data)


def write(path, data, names):
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        np.savetxt(handle, np.column_stack([data["time"], *(data[name] for name in names)]))


def test_missing_file_fails(tmp_path):
    assert proof_figures.main(["proof_figures.py", str(tmp_path / "absent.txt")]) == 1


def test_missing_column_fails(tmp_path):
    path = tmp_path / "proof.txt"
    write(path, synthetic(two_runs()), proof_figures.COLUMNS[:-1])
    with pytest.raises(BadWaveform, match="no column"):
        read_columns(path, proof_figures.COLUMNS)


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "proof.txt"
    write(path, synthetic(two_runs()), proof_figures.COLUMNS)
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert proof_figures.main(["proof_figures.py", str(path)]) == 1


def test_round_trip_through_file(tmp_path, capsys):
    path = tmp_path / "proof.txt"
    write(path, synthetic(two_runs()), proof_figures.COLUMNS)
    assert proof_figures.main(["proof_figures.py", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["gain"]) == pytest.approx(31.7, rel=1e-3)
