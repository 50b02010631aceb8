import numpy as np
import pytest

import noise_figures
from waveforms import BadWaveform

FREQUENCY = np.logspace(np.log10(500), np.log10(20e3), 33)


def spectrum(floor=80e-9, corner=3e3, slope=1.0, bridge=0.0):
    power = floor**2 * (1 + (corner / FREQUENCY) ** slope) + bridge**2
    return {"frequency": FREQUENCY.copy(), "inoise_spectrum": np.sqrt(power)}


def test_known_answer():
    found = noise_figures.figures(spectrum(), spectrum(bridge=91e-9))
    assert found["vn_nv"] == pytest.approx(80, rel=1e-3)
    assert found["vn_total_nv"] == pytest.approx(80 * np.sqrt(1 + 3 / 5), rel=1e-3)
    assert found["vn_bridge_nv"] == pytest.approx(91, rel=1e-3)
    assert found["flicker_corner_hz"] == pytest.approx(3e3, rel=1e-2)


def test_floor_doubled_is_seen():
    found = noise_figures.figures(spectrum(floor=160e-9), spectrum(floor=160e-9, bridge=91e-9))
    assert found["vn_nv"] == pytest.approx(160, rel=1e-3)


def test_steeper_flicker_keeps_the_floor():
    found = noise_figures.figures(spectrum(slope=1.3, corner=8e3), spectrum(slope=1.3, corner=8e3, bridge=91e-9))
    assert found["vn_nv"] == pytest.approx(80, rel=1e-2)
    assert found["flicker_slope"] == pytest.approx(1.3, rel=1e-2)


def test_quieter_noisy_run_fails():
    with pytest.raises(BadWaveform, match="quieter"):
        noise_figures.figures(spectrum(bridge=91e-9), spectrum())


def test_resonance_is_not_a_floor():
    quiet, noisy = spectrum(), spectrum(bridge=91e-9)
    quiet["inoise_spectrum"][15] *= 3
    noisy["inoise_spectrum"][15] *= 3
    with pytest.raises(BadWaveform, match="misfit"):
        noise_figures.figures(quiet, noisy)


def test_short_spectrum_fails():
    quiet = spectrum()
    cut = {name: values[:20] for name, values in quiet.items()}
    with pytest.raises(BadWaveform, match="does not reach"):
        noise_figures.figures(cut, {name: values[:20] for name, values in spectrum(bridge=91e-9).items()})


def test_garbled_file_fails(tmp_path):
    good = tmp_path / "quiet.txt"
    with open(good, "w") as handle:
        handle.write("frequency inoise_spectrum\n")
        np.savetxt(handle, np.column_stack([FREQUENCY, spectrum()["inoise_spectrum"]]))
    bad = tmp_path / "noisy.txt"
    bad.write_text(good.read_text().replace("e-08", "e-0x", 1))
    assert noise_figures.main(["noise_figures.py", str(good), str(bad)]) == 1
    assert noise_figures.main(["noise_figures.py", str(good), str(tmp_path / "absent.txt")]) == 1
