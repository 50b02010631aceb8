import sys

import numpy as np
from scipy.optimize import curve_fit

from waveforms import BadWaveform, print_figures, read_columns

CHOP_HZ = 5e3


def density_at(frequency, spectrum, at):
    """Noise density at one frequency, interpolated on log scales."""
    if not frequency[0] <= at <= frequency[-1]:
        raise BadWaveform(f"the spectrum does not reach {at:g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(spectrum))))


def log_power(frequency, log_floor, log_corner, slope):
    """ln S(f) for S(f) = S0 (1 + (fc/f)^a), with ln S0 and ln fc as the parameters."""
    return log_floor + np.log1p(np.exp(slope * (log_corner - np.log(frequency))))


def thermal_density(frequency, spectrum):
    """The white floor under a flicker slope, fitted in log power."""
    measured = np.log(spectrum**2)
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


def figures(quiet, noisy):
    frequency, own, whole = quiet["frequency"], quiet["inoise_spectrum"], noisy["inoise_spectrum"]
    if len(noisy["frequency"]) != len(frequency) or np.any(noisy["frequency"] != frequency):
        raise BadWaveform("the two noise runs have different frequencies")
    if np.any(own <= 0) or np.any(whole < own * (1 - 1e-9)):
        raise BadWaveform("a noise density is zero, or the run with a noisy bridge is quieter")
    total = density_at(frequency, own, CHOP_HZ)
    thermal, (corner, slope) = thermal_density(frequency, own)
    bridge = np.sqrt(density_at(frequency, whole, CHOP_HZ) ** 2 - total**2)
    return {
        "vn_nv": thermal * 1e9,
        "vn_total_nv": total * 1e9,
        "vn_bridge_nv": bridge * 1e9,
        "flicker_corner_hz": corner,
        "flicker_slope": slope,
    }


def read_spectrum(path):
    data = read_columns(path, ["inoise_spectrum"], scale="frequency")
    return {"frequency": data["frequency"], "inoise_spectrum": data["inoise_spectrum"]}


def main(argv):
    return print_figures("noise_figures.py", argv[1:], "QUIET_SPECTRUM NOISY_SPECTRUM",
                         lambda quiet, noisy: figures(read_spectrum(quiet), read_spectrum(noisy)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
