import numpy as np
import pytest

from sampled_noise import held_density
from waveforms import BadWaveform

FREQUENCY = np.logspace(1, 7, 241)


def pole(corner):
    return 1 / np.sqrt(1 + (FREQUENCY / corner) ** 2)


def white_through_pole(density, corner, chop):
    """Closed form of 2 sum over odd k of S0 / (1 + (k fc / fp)^2): pi fp / (2 fc) tanh(pi fp / (2 fc)) S0."""
    ratio = np.pi * corner / (2 * chop)
    return density * np.sqrt(ratio * np.tanh(ratio))


def test_white_noise_through_one_pole():
    found = held_density(FREQUENCY, np.full_like(FREQUENCY, 1e-6), pole(20e3))
    assert found == pytest.approx(white_through_pole(1e-6, 20e3, 5e3), rel=2e-3)


def test_density_scales_and_chop_frequency_matters():
    doubled = held_density(FREQUENCY, np.full_like(FREQUENCY, 2e-6), pole(20e3))
    assert doubled == pytest.approx(white_through_pole(2e-6, 20e3, 5e3), rel=2e-3)
    swapped = held_density(FREQUENCY, np.full_like(FREQUENCY, 1e-6), pole(20e3), chop_hz=10e3)
    assert swapped == pytest.approx(white_through_pole(1e-6, 20e3, 10e3), rel=2e-3)
    assert swapped < 0.8 * white_through_pole(1e-6, 20e3, 5e3)


def test_only_odd_multiples_fold():
    """Noise bunched at the even multiples of the chop frequency folds almost nothing, at the odd ones it folds in full."""
    frequency = np.arange(250.0, 9.995e6 + 1, 250.0)         # ends on an odd multiple of 5 kHz
    track = 1 / np.sqrt(1 + (frequency / 20e3) ** 2)
    ripple = np.cos(2 * np.pi * frequency / 10e3)
    at_even = held_density(frequency, 1e-6 * np.sqrt((1 + ripple) / 2 + 1e-6), track)
    at_odd = held_density(frequency, 1e-6 * np.sqrt((1 - ripple) / 2 + 1e-6), track)
    assert at_odd == pytest.approx(white_through_pole(1e-6, 20e3, 5e3), rel=2e-3)
    assert at_even < 0.01 * at_odd


def test_spectrum_that_stops_too_early_fails():
    cut = FREQUENCY < 2e5
    with pytest.raises(BadWaveform, match="stops"):
        held_density(FREQUENCY[cut], np.full(cut.sum(), 1e-6), pole(20e3)[cut])


def test_garbled_inputs_fail():
    density = np.full_like(FREQUENCY, 1e-6)
    with pytest.raises(BadWaveform, match="not a number"):
        held_density(FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, density), pole(20e3))
    with pytest.raises(BadWaveform, match="increasing"):
        held_density(FREQUENCY[::-1], density, pole(20e3))
    with pytest.raises(BadWaveform, match="equal lengths"):
        held_density(FREQUENCY, density[:-1], pole(20e3))
    with pytest.raises(BadWaveform, match="does not reach"):
        held_density(FREQUENCY[FREQUENCY > 6e3], density[FREQUENCY > 6e3], pole(20e3)[FREQUENCY > 6e3])
