import numpy as np
import pytest

import datasheet_plots
from waveforms import BadWaveform

BENCHES = """== typical: signoff sim signoff/altzin.toml model --corner typical
model typical: zin_error_pct=0.7, zin_static_mohm=600.5, gain_model=32.0, load_transistor_pct=0.25, code_lowest=0
model slow_cold: zin_error_pct=1.7, zin_static_mohm=700.0, gain_model=31.5, load_transistor_pct=0.3, code_lowest=0
model fast_hot: zin_error_pct=1.0, zin_static_mohm=400.0, gain_model=31.0, load_transistor_pct=0.4, code_lowest=0
"""


def write_records(folder):
    (folder / "benches.txt").write_text(BENCHES)
    emf = np.linspace(-45e-3, 45e-3, 11)
    for corner in datasheet_plots.LOCKED:
        rows = np.column_stack([emf, np.arange(11), 0.01 * np.ones(11), 0.03 * np.ones(11), np.full(11, 1.76e-3)])
        with open(folder / f"{corner}_sweep.txt", "w") as handle:
            handle.write("# written for a test\nemf code out_first out_second t_cal\n")
            np.savetxt(handle, rows)
        arms = [0, 1e3, 1e6, 5e6, 1e3, 1e6, 5e6]
        sensors = [0, 0, 0, 0, 1e-7, 1e-7, 1e-7]
        swing = [0.64, 0.64, 0.639, 0.635, 0.64, 0.63, 0.61]
        rows = np.column_stack([arms, sensors, np.array(swing) / 2, -np.array(swing) / 2])
        with open(folder / f"{corner}_loading.txt", "w") as handle:
            handle.write("# written for a test\narm_ohm sensor_farad out_plus out_minus\n")
            np.savetxt(handle, rows)


def test_model_figure_reads_the_right_corner(tmp_path):
    (tmp_path / "benches.txt").write_text(BENCHES)
    assert datasheet_plots.model_figure(tmp_path / "benches.txt", "slow_cold", "gain_model") == 31.5
    assert datasheet_plots.model_figure(tmp_path / "benches.txt", "typical", "zin_static_mohm") == 600.5


def test_model_figure_missing_fails(tmp_path):
    (tmp_path / "benches.txt").write_text(BENCHES)
    with pytest.raises(BadWaveform, match="gives no gain_model at ss_hot_low"):
        datasheet_plots.model_figure(tmp_path / "benches.txt", "ss_hot_low", "gain_model")


def test_table_without_generator_line_fails(tmp_path):
    path = tmp_path / "typical_sweep.txt"
    path.write_text("emf code out_first out_second t_cal\n0 0 0 0 0\n1 1 1 1 1\n")
    with pytest.raises(BadWaveform, match="generator line"):
        datasheet_plots.model_table(path, ["emf", "code", "out_first", "out_second", "t_cal"])


def test_row_values_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nzin,typical,517.0,MOhm,x\nzin,fast_hot,380.7,MOhm,x\n"
                    "zin_stretch,typical,517.0,MOhm,x\n")
    assert datasheet_plots.row_values(path, "zin") == {"typical": 517.0, "fast_hot": 380.7}
    with pytest.raises(BadWaveform, match="no value of noise"):
        datasheet_plots.row_values(path, "noise")


def test_printed_figure(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("vn_nv = 92.4\nvn_sampled_nv = 279.6\n")
    assert datasheet_plots.printed(log, "vn_sampled_nv") == 279.6
    with pytest.raises(BadWaveform, match="prints no vn_white_nv"):
        datasheet_plots.printed(log, "vn_white_nv")


def test_model_plots_are_written(tmp_path):
    write_records(tmp_path)
    datasheet_plots.plot_residue(tmp_path, tmp_path / "residue.png")
    datasheet_plots.plot_loading(tmp_path, tmp_path / "loading.png")
    assert (tmp_path / "residue.png").stat().st_size > 1000
    assert (tmp_path / "loading.png").stat().st_size > 1000


def test_missing_signoff_output_fails(tmp_path, capsys):
    write_records(tmp_path)
    assert datasheet_plots.main(["datasheet_plots.py", str(tmp_path / "absent"), str(tmp_path), str(tmp_path)]) == 1
    assert "can't read zin" in capsys.readouterr().err
