import math

import numpy as np
import pytest

import model_params as mp
from core_caps import BadNetlist
from waveforms import BadWaveform

CORE = """* test core
.subckt altzin_core VDD VSS XP XN VGP VGN OAP OAN
X0 xp VGP cap_cmim l=8u w=8u
X1 xp VGP cap_cmim l=8u w=8u
X2 xn VGN cap_cmim w=8u l=8u m=2
X3 OAP VGP cap_cmim l=8u w=8u
X4 OAN VGN cap_cmim l=8u w=8u
X5 OAN xp cap_cmim l=9u w=9u
X6 OAP xn cap_cmim l=9u w=9u
X7 VSS VSS cap_cmim l=8u w=8u
Cw0 VGP xp 20f
Cw1 xp VSS 40f
Cw2 xn VSS 44f
Cw3 xp xn 1f
Cw4 OAN xp 1.5f
Cw5 OAP xp 0.1f
Cw6 OAP xn 1.5f
Cw7 OAN xn 0.1f
Cw8 OAP VGP 0.7f
Cw9 VGP VSS 60f
Cw10 VGN VSS 62f
Cw11 VGP VGN 5f
Cw12 OAN VGN 0.7f
.ends altzin_core
"""
MIM = {(8000, 8000): 100e-15, (9000, 9000): 120e-15}


# NETLIST

def test_mim_devices_read_sizes_and_counts():
    devices = mp.mim_devices(CORE)
    assert ("xn", "vgn", 8000, 8000, 2.0) in devices
    assert mp.geometries(devices) == [(8000, 8000), (9000, 9000)]


def test_core_capacitances_known_sums():
    mean, sides = mp.core_capacitances(CORE, MIM)
    assert sides["p"]["c_in"] == pytest.approx(200e-15 + 20e-15)
    assert sides["n"]["c_in"] == pytest.approx(200e-15)
    assert sides["p"]["c_fb"] == pytest.approx(100.7e-15)
    assert sides["p"]["c_pfl"] == pytest.approx(120e-15)
    assert sides["p"]["c_opposite"] == pytest.approx(1.5e-15)
    assert sides["p"]["c_same"] == pytest.approx(0.1e-15)
    # X to ground, and the X-to-X coupling twice
    assert sides["p"]["c_x"] == pytest.approx(40e-15 + 2e-15)
    assert sides["n"]["c_x"] == pytest.approx(44e-15 + 2e-15)
    # VG to ground, and the VG-to-VG coupling twice
    assert sides["p"]["c_vg"] == pytest.approx(60e-15 + 10e-15)
    assert mean["c_in"] == pytest.approx(210e-15)


def test_missing_size_fails():
    with pytest.raises(BadNetlist, match="no capacitance"):
        mp.core_capacitances(CORE, {(8000, 8000): 100e-15})


def test_cap_without_width_fails():
    with pytest.raises(BadNetlist, match="no w or l"):
        mp.mim_devices(CORE.replace("X5 OAN xp cap_cmim l=9u w=9u", "X5 OAN xp cap_cmim l=9u"))


def test_missing_pfl_fails():
    text = CORE.replace("X5 OAN xp cap_cmim l=9u w=9u\n", "")
    with pytest.raises(BadNetlist, match="C_PFL"):
        mp.core_capacitances(text, MIM)


def test_garbled_size_fails():
    with pytest.raises(BadNetlist, match="not a number"):
        mp.mim_devices(CORE.replace("w=9u", "w=nine"))


# CHOPPER RUN

def chopper_run(c_xx=3.4e-12, inject=(0.2e-15, -0.3e-15), levels=(10e-3, -10e-3), leak=(0.0, 0.0), conductance=0.0):
    """Charge meters of the chopper deck: reset to 200 us, edges every 100 us from 250 us.

    leak is the current out of INP in phase 1 and in phase 2; INN leaks the other
    way round. conductance draws a further current into each input, its half of
    the differential level times the conductance.
    """
    time = np.arange(0, 600e-6, 0.1e-6)
    phase = np.where(((time - 50e-6) // 100e-6).astype(int) % 2 == 0, 1.0, 2.0)
    both = (time < 200.1e-6).astype(float)
    bridge = np.where(time < 400e-6, levels[0], levels[1])
    qinp = np.zeros_like(time)
    qinn = np.zeros_like(time)
    for edge in np.arange(250e-6, 600e-6, 100e-6):
        new_phase = 1 if int((edge + 1e-9 - 50e-6) // 100e-6) % 2 == 0 else 2
        level = levels[0] if edge < 400e-6 else levels[1]
        # P delivers C v - k/2 and N delivers -C v + k/2, so P - N is 2 C v - k
        step = time >= edge
        qinp += step * (c_xx * level - inject[new_phase - 1] / 2) * 1e12
        qinn += step * (-c_xx * level + inject[new_phase - 1] / 2) * 1e12
    step = np.diff(time, prepend=0.0) * (time > 200.1e-6)
    qinp -= np.cumsum(step * (np.where(phase == 1, leak[0], leak[1]) - conductance * bridge / 2)) * 1e12
    qinn -= np.cumsum(step * (np.where(phase == 1, leak[1], leak[0]) + conductance * bridge / 2)) * 1e12
    return {"time": time, "v(qinp)": qinp, "v(qinn)": qinn, "phase": phase, "both": both, "bridge": bridge}


def test_chopper_known_answer():
    found = mp.chopper_figures(chopper_run(), 2.5e3)
    assert found["c_xx"] == pytest.approx(3.4e-12, rel=1e-6)
    assert found["inject_phase1"] == pytest.approx(0.2e-15, rel=1e-4)
    assert found["inject_phase2"] == pytest.approx(-0.3e-15, rel=1e-4)


def test_chopper_leakage_taken_out():
    # 140 and 150 pA alternating between the sides move 0.15 fC over a charge window.
    found = mp.chopper_figures(chopper_run(leak=(140e-12, 150e-12)), 2.5e3)
    assert found["c_xx"] == pytest.approx(3.4e-12, rel=1e-5)
    assert found["inject_phase1"] == pytest.approx(0.2e-15, rel=2e-3)
    assert found["inject_phase2"] == pytest.approx(-0.3e-15, rel=2e-3)


def test_chopper_input_conductance():
    found = mp.chopper_figures(chopper_run(leak=(140e-12, 150e-12), conductance=1.4e-9), 2.5e3)
    assert found["input_conductance"] == pytest.approx(1.4e-9, rel=1e-3)
    assert found["c_xx"] == pytest.approx(3.4e-12, rel=1e-5)
    assert found["inject_phase1"] == pytest.approx(0.2e-15, rel=2e-3)
    assert mp.chopper_figures(chopper_run(levels=(-10e-3, 10e-3), conductance=1.4e-9), 2.5e3)[
        "input_conductance"] == pytest.approx(1.4e-9, rel=1e-3)


def test_chopper_levels_in_either_order():
    found = mp.chopper_figures(chopper_run(levels=(-5e-3, 15e-3)), 2.5e3)
    assert found["c_xx"] == pytest.approx(3.4e-12, rel=1e-6)
    assert found["inject_phase1"] == pytest.approx(0.2e-15, rel=1e-4)


def test_chopper_one_level_fails():
    with pytest.raises(BadWaveform, match="two input levels"):
        mp.chopper_figures(chopper_run(levels=(10e-3, 10e-3)), 2.5e3)


def test_chopper_never_released_fails():
    data = chopper_run()
    data["both"] = np.ones_like(data["time"])
    with pytest.raises(BadWaveform, match="never leaves reset"):
        mp.chopper_figures(data, 2.5e3)


def test_chopper_bad_short_fails():
    with pytest.raises(BadWaveform, match="resistance"):
        mp.chopper_figures(chopper_run(), -1.0)


# DAC

DAC = {"dac_q0_fc": 290.0, "dac_q64_fc": -2.3, "dac_q127_fc": -290.0, "lsb_fc": -580.0 / 127}


def test_dac_known_unit_and_null():
    found = mp.dac_figures(DAC, 0.15)
    assert found["dac_unit"] == pytest.approx(290e-15 / 127 / (2 * 0.15))
    assert found["dac_offset_charge"] == pytest.approx(0.0, abs=1e-21)
    parameters = {**found, "c_in": 3.2e-12}
    assert mp.dac_null(parameters, 0) == pytest.approx(-290e-15 / 6.4e-12)
    assert mp.dac_null(parameters, 127) == pytest.approx(290e-15 / 6.4e-12)
    assert mp.dac_null(parameters, 64) > 0 > mp.dac_null(parameters, 63)


def test_dac_adding_fails():
    with pytest.raises(BadWaveform, match="not negative"):
        mp.dac_figures({**DAC, "lsb_fc": 4.5}, 0.15)


# RIG RUNS

def rig_run(source_loss=0.0, gain=31.9, ota_gain=3e4, tau=5e-6, oa_offset=-1e-3, track=0.999, out_offset=2e-4,
            polarity_sign=1, swing=10e-3):
    """A rig waveform: OA settles from the other polarity with tau after each chop edge.

    source_loss lowers X over the first microsecond of each phase, as a source
    resistance would, by that share of the EMF over the whole phase, and OA
    follows that dip at once.
    """
    step = 0.05e-6
    time = np.arange(0, 860e-6, step)
    edges = 50.03e-6 + 100e-6 * np.arange(9)
    phase = np.full_like(time, 1.0)
    since = np.full_like(time, 1.0)
    for index, edge in enumerate(edges):
        after = time >= edge
        phase[after] = 1.0 if index % 2 == 0 else 2.0
        since[after] = time[after] - edge
    polarity = (3 - 2 * phase) * polarity_sign
    emf = np.where(time < 550.5e-6, swing, -swing)
    short = 1e-6
    bridge = emf * (1 - source_loss * 100e-6 / short * (since < short))
    settled = oa_offset - polarity * gain * emf
    start = oa_offset + polarity * gain * emf
    oa = settled + (start - settled) * np.exp(-since / tau) - polarity * gain * (bridge - emf)
    out = track * (-polarity * oa) + out_offset
    vg = -(oa - oa_offset) / ota_gain
    dem = -polarity * oa
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (dem[1:] + dem[:-1]) * np.diff(time))))
    return {"time": time, "oa": oa, "out": out, "phase": phase, "dem_integral": integral,
            "bridge": bridge, "emf": emf, "vg": vg}


def test_gain_figures_known_answer():
    found = mp.gain_figures(rig_run())
    assert found["gain"] == pytest.approx(31.9, rel=1e-6)
    assert found["ota_gain"] == pytest.approx(3e4, rel=1e-4)
    assert found["loop_tau"] == pytest.approx(5e-6, rel=2e-3)
    assert found["oa_offset"] == pytest.approx(-1e-3, rel=1e-6)
    assert found["track_gain"] == pytest.approx(0.999, rel=1e-6)
    assert found["out_middle"] == pytest.approx(2e-4, rel=1e-6)
    assert found["phase"] == pytest.approx(100e-6, rel=1e-3)


def test_swapped_polarity_fails():
    with pytest.raises(BadWaveform, match="settled amplifier"):
        mp.gain_figures(rig_run(polarity_sign=-1))


def test_zin_known_answer():
    # The near run's whole-phase mean is the settled swing less 2 tau / T of it. The
    # far run loses 1.7% of the settled swing more, and the bench reads far / loss.
    near, far = rig_run(), rig_run(source_loss=0.017)
    kept = 1 - 2 * 5e-6 / 100e-6
    assert mp.zin_ohm(near, far, 10e6) == pytest.approx(10e6 * (kept - 0.017) / 0.017, rel=2e-3)


def test_zin_without_loss_fails():
    with pytest.raises(BadWaveform, match="no less"):
        mp.zin_ohm(rig_run(source_loss=0.01), rig_run(), 10e6)


def test_held_gain_known_answer():
    assert mp.held_gain(rig_run()) == pytest.approx(31.9 * 0.999, rel=1e-6)
    assert mp.held_gain(rig_run(swing=-10e-3)) == pytest.approx(31.9 * 0.999, rel=1e-6)


def test_no_flip_fails():
    data = rig_run()
    data["emf"] = np.abs(data["emf"])
    with pytest.raises(BadWaveform, match="changes sign 0 times"):
        mp.held_gain(data)


# PARAMETER FILE

def parameters():
    return {name: float(index + 1) for index, name in enumerate(mp.MODEL_PARAMETERS)}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    mp.write_parameters(path, parameters())
    lines = path.read_text().splitlines()
    assert len(lines) == len(mp.MODEL_PARAMETERS) == 22
    assert lines[0].split()[0] == "c_in" and float(lines[0].split()[1]) == 1.0


def test_parameter_missing_fails(tmp_path):
    values = parameters()
    del values["gain"]
    with pytest.raises(BadWaveform, match="no model parameter gain"):
        mp.write_parameters(tmp_path / "model.params", values)


def test_parameter_not_a_number_fails(tmp_path):
    values = parameters()
    values["loop_tau"] = math.nan
    with pytest.raises(BadWaveform, match="loop_tau is nan"):
        mp.write_parameters(tmp_path / "model.params", values)
