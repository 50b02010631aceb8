import pytest

import vgdc_figures
from waveforms import BadWaveform

POINT = {"vgp_v": 0.52, "vgn_v": 0.50, "oap_v": 0.47, "oan_v": 0.49, "tail_v": 0.86, "vdd_v": 1.2,
         "d1p_v": 0.28, "d1n_v": 0.29, "tail_vdsat_v": 0.14, "pairp_vdsat_v": 0.11, "pairn_vdsat_v": 0.10}


def write(path, values):
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in values.items()))
    return str(path)


def test_known_answer():
    found = vgdc_figures.figures(POINT)
    assert found["vg_oa_mv"] == pytest.approx(40.0)
    assert found["pair_vsg_mv"] == pytest.approx(360.0)
    assert found["tail_vds_mv"] == pytest.approx(340.0)
    assert found["tail_vdsat_mv"] == pytest.approx(140.0)
    assert found["sat_margin_mv"] == pytest.approx(200.0)


def test_worst_side_in_both_orders():
    swapped = dict(POINT, vgp_v=POINT["vgn_v"], vgn_v=POINT["vgp_v"])
    assert vgdc_figures.figures(swapped)["vg_oa_mv"] == pytest.approx(40.0)
    assert vgdc_figures.figures(swapped)["pair_vsg_mv"] == pytest.approx(360.0)
    below = dict(POINT, vgp_v=0.43, vgn_v=0.46)
    assert vgdc_figures.figures(below)["vg_oa_mv"] == pytest.approx(-50.0)
    assert vgdc_figures.figures(dict(below, vgp_v=0.46, vgn_v=0.43))["vg_oa_mv"] == pytest.approx(-50.0)


def test_smallest_margin_in_each_place():
    assert vgdc_figures.figures(dict(POINT, tail_v=1.15))["sat_margin_mv"] == pytest.approx(-90.0)
    assert vgdc_figures.figures(dict(POINT, d1p_v=0.8))["sat_margin_mv"] == pytest.approx(-50.0)
    assert vgdc_figures.figures(dict(POINT, d1n_v=0.8))["sat_margin_mv"] == pytest.approx(-40.0)


def test_tail_outside_the_supplies_fails():
    with pytest.raises(BadWaveform, match="between the supplies"):
        vgdc_figures.figures(dict(POINT, tail_v=1.3))


def test_file_round_trip_and_bad_files(tmp_path):
    assert vgdc_figures.main(["vgdc_figures.py", write(tmp_path / "good.txt", POINT)]) == 0
    missing = dict(POINT)
    del missing["d1n_v"]
    assert vgdc_figures.main(["vgdc_figures.py", write(tmp_path / "missing.txt", missing)]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text((tmp_path / "good.txt").read_text().replace("tail_v = 8", "tail_v = x8"))
    assert vgdc_figures.main(["vgdc_figures.py", str(garbled)]) == 1
    assert vgdc_figures.main(["vgdc_figures.py", str(tmp_path / "absent.txt")]) == 1
