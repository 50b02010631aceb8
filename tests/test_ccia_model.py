import subprocess
from pathlib import Path

import pytest

import model_params as mp
from waveforms import read_columns

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "logic_model.params"
COLUMNS = ["oa", "out", "phase", "dem_integral", "bridge", "emf"]


def rig(tmp_path, name, source_ohm, parameters=PARAMETERS):
    program = tmp_path / "rig.vvp"
    if not program.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model/altzin_ccia_model.sv"),
                        str(ROOT / "model/altzin_model_rig.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+model_params={parameters}", f"+rig_out={tmp_path / name}",
                             f"+source_ohm={source_ohm}", "+sensor_farad=0", "+swing=0.01", "+flip_us=550",
                             "+stop_us=860", "+code=64"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    static = [line.split()[1] for line in result.stdout.splitlines() if line.startswith("static_zin_ohm")]
    return read_columns(tmp_path / name, COLUMNS), float(static[0])


def test_model_gain_and_impedance(tmp_path):
    near, static = rig(tmp_path, "near.txt", 0)
    far, _ = rig(tmp_path, "far.txt", 10e6)

    # C_res = C_xx - G (C_PFL + C_o - C_s + C_IN / A), with the case's
    # 4000 + 60 + 127 fF at X, a gain of 32, 127 fF of PFL and an OTA gain of 1e6
    c_res = (4000 + 60 + 127) * 1e-15 - 32 * (127e-15 + 4e-12 / 1e6)
    assert static == pytest.approx(100e-6 / c_res, rel=1e-6)
    assert mp.held_gain(near) == pytest.approx(32.0, rel=1e-6)
    # With the loop settled at once, the source loses R C_res / T of the EMF over
    # each phase, which the zin bench's reading turns into Z_in less R.
    assert mp.zin_ohm(near, far, 10e6) == pytest.approx(static - 10e6, rel=1e-4)


def test_model_input_conductance(tmp_path):
    # A DC conductance of 2 nS at each X sits beside 1/(2 f_chop C_res) as 1 GOhm.
    case = tmp_path / "leaky.params"
    case.write_text(PARAMETERS.read_text().replace("input_conductance 0.0", "input_conductance 2e-9"))
    _, static = rig(tmp_path, "near.txt", 0, case)
    c_res = (4000 + 60 + 127) * 1e-15 - 32 * (127e-15 + 4e-12 / 1e6)
    assert static == pytest.approx(1 / (c_res / 100e-6 + 1e-9), rel=1e-6)


def test_model_without_parameters_fails(tmp_path):
    broken = tmp_path / "broken.params"
    broken.write_text("\n".join(line for line in PARAMETERS.read_text().splitlines() if not line.startswith("gain")))
    with pytest.raises(AssertionError, match="21 of 22 parameters"):
        rig(tmp_path, "near.txt", 0, broken)


def test_model_garbled_parameter_fails(tmp_path):
    broken = tmp_path / "broken.params"
    broken.write_text(PARAMETERS.read_text().replace("short_ohm 2.5e3", "short_ohm two"))
    with pytest.raises(AssertionError, match="unreadable line"):
        rig(tmp_path, "near.txt", 0, broken)
