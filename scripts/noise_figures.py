import sys

import numpy as np
from scipy.optimize import curve_fit

from sampled_noise import CHOP_HZ, held_density
from waveforms import BadWaveform, print_figures, read_columns

FIT_BAND = (500.0, 20e3)        # the white floor and flicker slope are fitted here, around the chop frequency


def density_at(frequency, spectrum, at):
    """Noise density at one frequency, interpolated on log scales."""
    if not frequency[0] <= at <= frequency[-1]:
        raise BadWaveform(f"the spectrum does not reach {at:g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(spectrum))))


def log_power(frequency, log_floor, log_corner, slope):
    """ln S(f) for S(f) = S0 (1 + (fc/f)^a), with ln S0 and ln fc as the parameters."""
    return log_floor + np.log1p(np.exp(slope * (log_corner - np.log(frequency))))


def white_floor(frequency, spectrum):
    """The white floor under a flicker slope, fitted in log power inside FIT_BAND."""
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if frequency[0] > FIT_BAND[0] or frequency[-1] < FIT_BAND[1] or inside.sum() < 8:
        raise BadWaveform(f"the spectrum does not cover {FIT_BAND[0]:g} to {FIT_BAND[1]:g} Hz")
    frequency, measured = frequency[inside], np.log(spectrum[inside] ** 2)
    start = [measured.min(), np.log(frequency[len(frequency) // 2]), 1.0]
    try:
        fitted, _ = curve_fit(log_power, frequency, measured, p0=start,
                              bounds=([-np.inf, np.log(frequency[0]) - 5, 0.3], [np.inf, np.log(frequency[-1]) + 5, 2.0]),
                              max_nfev=5000)
    except (RuntimeError, ValueError) as error:
        raise BadWaveform(f"the flicker fit did not converge: {error}") from None
    misfit = np.max(np.abs(log_power(frequency, *fitted) - measured))
    if misfit > 0.1:
        raise BadWaveform(f"the spectrum is not a white floor with one flicker slope (worst misfit {misfit:.2f} in log power)")
    return float(np.exp(fitted[0] / 2)), (float(np.exp(fitted[1])), float(fitted[2]))


def figures(quiet, noisy, track):
    frequency, own, whole = quiet["frequency"], quiet["inoise_spectrum"], noisy["inoise_spectrum"]
    if len(noisy["frequency"]) != len(frequency) or np.any(noisy["frequency"] != frequency):
        raise BadWaveform("the two noise runs have different frequencies")
    if np.any(own <= 0) or np.any(quiet["onoise_spectrum"] <= 0) or np.any(whole < own * (1 - 1e-9)):
        raise BadWaveform("a noise density is zero, or the run with a noisy bridge is quieter")
    total = density_at(frequency, own, CHOP_HZ)
    white, (corner, slope) = white_floor(frequency, own)
    bridge = np.sqrt(density_at(frequency, whole, CHOP_HZ) ** 2 - total**2)

    gain = density_at(frequency, quiet["onoise_spectrum"], CHOP_HZ) / total
    if frequency[-1] > track["frequency"][-1] or frequency[0] < track["frequency"][0]:
        raise BadWaveform("the track-path gain does not cover the noise spectrum")
    if np.any(track["track"] <= 0):
        raise BadWaveform("a track-path gain is zero or negative")
    track_on_grid = np.exp(np.interp(np.log(frequency), np.log(track["frequency"]), np.log(track["track"])))
    sampled = held_density(frequency, quiet["onoise_spectrum"], track_on_grid) / gain
    return {
        "vn_nv": total * 1e9,
        "vn_white_nv": white * 1e9,
        "vn_bridge_nv": bridge * 1e9,
        "vn_sampled_nv": sampled * 1e9,
        "flicker_corner_hz": corner,
        "flicker_slope": slope,
        "gain_vv": gain,
    }


def read_spectrum(path, names=("inoise_spectrum",)):
    data = read_columns(path, list(names), scale="frequency")
    if np.any(data["frequency"] <= 0):
        raise BadWaveform(f"{path}: a frequency is not positive")
    return data


def main(argv):
    return print_figures("noise_figures.py", argv[1:], "QUIET_SPECTRUM NOISY_SPECTRUM TRACK_GAIN",
                         lambda quiet, noisy, track: figures(read_spectrum(quiet, ("inoise_spectrum", "onoise_spectrum")),
                                                             read_spectrum(noisy), read_spectrum(track, ("track",))))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
