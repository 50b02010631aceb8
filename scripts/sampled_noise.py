import numpy as np

from waveforms import BadWaveform

CHOP_HZ = 5e3
TAIL_SHARE = 1e-2               # folded power left above the top of the spectrum, as a share of the whole


def log_interpolate(frequency, values, at):
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(values)))


def held_density(frequency, density, track, chop_hz=CHOP_HZ):
    """Density near DC of the demodulated, held output, from the OA density and the track-path gain."""
    # Each phase is taken as the value held at the end of its track window, OA through the
    # settled track path, so the output is OA sampled twice per chop period, signed and held,
    # and its density near DC is twice the sum of the filtered density at the odd multiples of
    # the chop frequency. The track half of each phase and settling left from the phase before are ignored.
    frequency, density, track = (np.asarray(values, dtype=float) for values in (frequency, density, track))
    if not (len(frequency) == len(density) == len(track)) or len(frequency) < 10:
        raise BadWaveform("the output spectrum and the track-path gain need equal lengths of at least 10 points")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)) or not np.all(np.isfinite(track)):
        raise BadWaveform("the output spectrum or the track-path gain has a value that is not a number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BadWaveform("the frequencies are not positive and increasing")
    if np.any(density <= 0) or np.any(track <= 0):
        raise BadWaveform("a density or a track-path gain is zero or negative")
    if not frequency[0] <= chop_hz <= frequency[-1]:
        raise BadWaveform(f"the spectrum does not reach {chop_hz:g} Hz")

    filtered = (density * track) ** 2
    odd = chop_hz * np.arange(1, int(frequency[-1] / chop_hz) + 1, 2)
    folded = 2 * np.sum(log_interpolate(frequency, filtered, odd))

    # What lies above the spectrum is bounded by its top value falling at least as 1/f^2.
    left_above = filtered[-1] * frequency[-1] / chop_hz
    if left_above > TAIL_SHARE * folded:
        raise BadWaveform(f"the spectrum stops at {frequency[-1]:g} Hz, before the track path has cut the noise that folds")
    return float(np.sqrt(folded))
