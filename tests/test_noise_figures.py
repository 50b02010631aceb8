import numpy as np
import pytest

import noise_figures
from waveforms import BadWaveform

FREQUENCY = np.logspace(1, 7, 121)
GAIN = 31.5
TRACK_POLE = 2e5


def spectrum(floor=80e-9, corner=3e3, slope=1.0, bridge=0.0, bandwidth=20e3):
    """Input-referred density of a white floor and a flicker slope, and OA's density
    through a closed loop of the given bandwidth."""
    power = floor**2 * (1 + (corner / FREQUENCY) ** slope) + bridge**2
    loop = GAIN / np.sqrt(1 + (FREQUENCY / bandwidth) ** 2)
    return {"frequency": FREQUENCY.copy(), "inoise_spectrum": np.sqrt(power), "onoise_spectrum": np.sqrt(power) * loop}


def track(pole=TRACK_POLE):
    return {"frequency": FREQUENCY.copy(), "track": 1 / np.sqrt(1 + (FREQUENCY / pole) ** 2)}


def held_floor(floor, bandwidth, pole, chop=5e3):
    """Folded white density through the loop and track poles: twice the sum over the odd multiples of the chop frequency."""
    odd = chop * np.arange(1, 4001, 2)
    return floor * np.sqrt(2 * np.sum(1 / (1 + (odd / bandwidth) ** 2) / (1 + (odd / pole) ** 2)))


def test_known_answer():
    found = noise_figures.figures(spectrum(), spectrum(bridge=91e-9), track())
    assert found["vn_nv"] == pytest.approx(80 * np.sqrt(1 + 3 / 5), rel=1e-3)
    assert found["vn_white_nv"] == pytest.approx(80, rel=1e-3)
    assert found["vn_bridge_nv"] == pytest.approx(91, rel=1e-3)
    assert found["flicker_corner_hz"] == pytest.approx(3e3, rel=1e-2)
    assert found["gain_vv"] == pytest.approx(GAIN / np.sqrt(1 + (5e3 / 20e3) ** 2), rel=1e-3)


def test_flicker_at_the_chop_frequency_counts():
    """vn_nv is the density at 5 kHz with flicker included; the floor alone would read 80."""
    found = noise_figures.figures(spectrum(corner=12e3), spectrum(corner=12e3, bridge=91e-9), track())
    assert found["vn_nv"] == pytest.approx(80 * np.sqrt(1 + 12 / 5), rel=1e-3)
    assert found["vn_white_nv"] == pytest.approx(80, rel=1e-2)


def test_floor_doubled_is_seen():
    found = noise_figures.figures(spectrum(floor=160e-9, corner=0.1), spectrum(floor=160e-9, corner=0.1, bridge=91e-9), track())
    assert found["vn_nv"] == pytest.approx(160, rel=1e-3)
    assert found["vn_white_nv"] == pytest.approx(160, rel=1e-2)


def test_sampled_estimate_of_a_white_floor():
    """With the flicker corner far below the band, OA is the floor through one loop pole."""
    found = noise_figures.figures(spectrum(corner=0.1), spectrum(corner=0.1, bridge=91e-9), track())
    gain = found["gain_vv"]
    expected = held_floor(80e-9 * GAIN, 20e3, TRACK_POLE) / gain
    assert found["vn_sampled_nv"] == pytest.approx(expected * 1e9, rel=5e-3)
    narrower = noise_figures.figures(spectrum(corner=0.1), spectrum(corner=0.1, bridge=91e-9), track(pole=20e3))
    assert narrower["vn_sampled_nv"] < 0.8 * found["vn_sampled_nv"]


def test_quieter_noisy_run_fails():
    with pytest.raises(BadWaveform, match="quieter"):
        noise_figures.figures(spectrum(bridge=91e-9), spectrum(), track())


def test_resonance_is_not_a_floor():
    quiet, noisy = spectrum(), spectrum(bridge=91e-9)
    middle = np.argmin(abs(FREQUENCY - 5e3))
    quiet["inoise_spectrum"][middle] *= 3
    noisy["inoise_spectrum"][middle] *= 3
    with pytest.raises(BadWaveform, match="misfit"):
        noise_figures.figures(quiet, noisy, track())


def test_short_spectrum_fails():
    cut = FREQUENCY < 4e3
    quiet = {name: values[cut] for name, values in spectrum().items()}
    noisy = {name: values[cut] for name, values in spectrum(bridge=91e-9).items()}
    with pytest.raises(BadWaveform, match="does not reach|does not cover"):
        noise_figures.figures(quiet, noisy, track())


def test_track_gain_must_cover_the_spectrum():
    short = {name: values[FREQUENCY < 1e6] for name, values in track().items()}
    with pytest.raises(BadWaveform, match="does not cover"):
        noise_figures.figures(spectrum(), spectrum(bridge=91e-9), short)


def test_garbled_file_fails(tmp_path):
    quiet = tmp_path / "quiet.txt"
    with open(quiet, "w") as handle:
        handle.write("frequency inoise_spectrum onoise_spectrum\n")
        np.savetxt(handle, np.column_stack([FREQUENCY, spectrum()["inoise_spectrum"], spectrum()["onoise_spectrum"]]))
    noisy = tmp_path / "noisy.txt"
    with open(noisy, "w") as handle:
        handle.write("frequency inoise_spectrum\n")
        np.savetxt(handle, np.column_stack([FREQUENCY, spectrum(bridge=91e-9)["inoise_spectrum"]]))
    gain = tmp_path / "track.txt"
    with open(gain, "w") as handle:
        handle.write("frequency track\n")
        np.savetxt(handle, np.column_stack([FREQUENCY, track()["track"]]))
    assert noise_figures.main(["noise_figures.py", str(quiet), str(noisy), str(gain)]) == 0
    bad = tmp_path / "bad.txt"
    rows = noisy.read_text().split("\n")
    rows[5] = rows[5].split()[0] + " 7.1e-08x"
    bad.write_text("\n".join(rows))
    assert noise_figures.main(["noise_figures.py", str(quiet), str(bad), str(gain)]) == 1
    assert noise_figures.main(["noise_figures.py", str(quiet), str(noisy), str(tmp_path / "absent.txt")]) == 1
    assert noise_figures.main(["noise_figures.py", str(quiet), str(noisy)]) == 2
