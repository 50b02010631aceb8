import sys

import numpy as np

from waveforms import BadWaveform, crossings, mean_from_integral, print_figures, read_columns, value_at

BITS = [f"v(xdut.d{bit})" for bit in range(6, -1, -1)]
COLUMNS = ["out", "out_integral", "supply_integral", "emf", "v(done)", "v(en)", "v(clk)", *BITS]

GAIN_TARGET = 32.0
GAIN_TOLERANCE = 0.02
OFFSET_LIMIT = 1.5e-3

# Bridge offset nulled per unit of (2c - 127): C_u (vcalh - vcall) / C_IN with the
# drawn sizes, 9.471 fF x 0.15 V / 3977.7 fF at the typical capacitor corner.
DAC_STEP = 0.35716e-3

CLK_PER_PHASE = 2
SETTLE_PHASES = (6, 5)          # ends of the two settle phases after the re-centring reset, counted back from DONE
HOLD_LEAD = 1e-6                # held value is read this long before a chop edge
SETTLE_LEAD = 0.9               # phases from a level's start to the first chop edge of its window


def chop_period(data):
    """Two phases. The phase is two CLK periods, from the median CLK rising interval."""
    edges = crossings(data["time"], data["v(clk)"], 0.5 * data["v(clk)"].max())
    if len(edges) < 4:
        raise BadWaveform("fewer than four CLK edges")
    return 2 * CLK_PER_PHASE * float(np.median(np.diff(edges)))


def intervals(time, emf, start, stop):
    """Spans of constant bridge EMF inside [start, stop], with their levels."""
    inside = (time >= start) & (time <= stop)
    jumps = time[1:][inside[1:] & inside[:-1] & (np.abs(np.diff(emf)) > 1e-4)]
    bounds = [start]
    for jump in jumps:
        if jump - bounds[-1] > 2e-6:
            bounds.append(float(jump))
    bounds.append(stop)
    return [(low, high, value_at(time, emf, 0.5 * (low + high))) for low, high in zip(bounds[:-1], bounds[1:])]


def window(edge, period, low, high):
    """Whole chop periods on the chop-edge grid, from the first edge 0.9 phase after low to high."""
    first = edge + np.ceil((low + SETTLE_LEAD * period / 2 - edge) / (period / 2) - 1e-9) * period / 2
    count = int(np.floor((high - first) / period + 1e-9))
    if count < 1:
        raise BadWaveform(f"no whole chop period between {low * 1e6:.0f} and {high * 1e6:.0f} us")
    return first, first + count * period


def run_figures(data, enable, stop, period):
    """Figures of one calibration, from EN rising at enable to stop."""
    time, out = data["time"], data["out"]
    high = 0.5 * data["v(en)"].max()
    done = [edge for edge in crossings(time, data["v(done)"], high) if enable < edge < stop]
    if not done:
        raise BadWaveform(f"DONE never rose after EN at {enable * 1e6:.0f} us")
    done = done[0]
    phase = period / 2

    spans = intervals(time, data["emf"], done, stop)
    if len(spans) not in (1, 3):
        raise BadWaveform(f"expected one or three bridge levels after DONE, found {len(spans)}")
    levels = {}
    for low, top, emf in spans:
        start, end = window(done, period, low, top)
        levels[emf] = (mean_from_integral(time, data["out_integral"], start, end), start, end)
    zero = spans[0][2]
    gain = held_error = None
    if len(spans) == 3:
        plus, minus = spans[1][2], spans[2][2]
        if not minus < zero < plus:
            raise BadWaveform("bridge levels after DONE are not zero, plus and minus steps")
        gain = (levels[plus][0] - levels[minus][0]) / (plus - minus)
        edges = np.arange(levels[plus][1], levels[plus][2] - 1e-9, phase) + phase
        held = np.mean([value_at(time, out, edge - HOLD_LEAD) for edge in edges])
        held_error = abs(held - levels[plus][0]) / abs(levels[plus][0])

    code = sum(int(value_at(time, data[name], done + phase / 2) > high) << bit
               for name, bit in zip(BITS, range(6, -1, -1)))
    settle = [value_at(time, out, done - count * phase - HOLD_LEAD) for count in SETTLE_PHASES]

    return {
        "bridge": zero,
        "gain": gain,
        "zero_out": levels[zero][0],
        "t_cal": done + phase - enable,
        "idd": mean_from_integral(time, data["supply_integral"], levels[zero][1], levels[zero][2]),
        "code": code,
        "settle_diff": abs(settle[0] - settle[1]),
        "held_error": held_error,
    }


def limit_use(gain, offset):
    return max(abs(gain / GAIN_TARGET - 1) / GAIN_TOLERANCE, abs(offset) / OFFSET_LIMIT)


def figures(data):
    """Figures of both calibrations. A calibration without the +-10 mV steps takes
    its offset with the gain of the one that has them."""
    time = data["time"]
    high = 0.5 * data["v(en)"].max()
    rises = crossings(time, data["v(en)"], high)
    falls = crossings(time, data["v(en)"], high, rising=False)
    if len(rises) != 2:
        raise BadWaveform(f"expected EN to rise twice, found {len(rises)}")
    period = chop_period(data)
    stops = [min([fall for fall in falls if fall > rise] + [time[-1]]) for rise in rises]
    runs = [run_figures(data, rise, stop, period) for rise, stop in zip(rises, stops)]
    stepped = [run for run in runs if run["gain"] is not None]
    if not stepped:
        raise BadWaveform("no calibration is followed by the +-10 mV steps")
    for run in runs:
        gain = run["gain"] if run["gain"] is not None else stepped[0]["gain"]
        run["offset"] = run["zero_out"] / gain
        run["offset_before"] = (2 * run["code"] - 127) * DAC_STEP + run["offset"]
    positive = [run for run in runs if run["bridge"] > 0]
    negative = [run for run in runs if run["bridge"] < 0]
    if len(positive) != 1 or len(negative) != 1:
        raise BadWaveform("expected one positive and one negative bridge offset")
    positive, negative = positive[0], negative[0]

    worst_gain = max(stepped, key=lambda run: abs(run["gain"] / GAIN_TARGET - 1))["gain"]
    found = {
        "limit_use": max(limit_use(run["gain"] if run["gain"] is not None else worst_gain, run["offset"])
                         for run in runs),
        "gain": worst_gain,
        "offset_uv": max(abs(run["offset"]) for run in runs) * 1e6,
        "t_cal_ms": max(run["t_cal"] for run in runs) * 1e3,
        "idd_ua": max(run["idd"] for run in runs) * 1e6,
    }
    for sign, run in (("pos", positive), ("neg", negative)):
        if run["gain"] is not None:
            found[f"gain_{sign}"] = run["gain"]
    found.update({
        "offset_pos_uv": positive["offset"] * 1e6,
        "offset_neg_uv": negative["offset"] * 1e6,
        "code_pos": positive["code"],
        "code_neg": negative["code"],
        "offset_before_pos_mv": positive["offset_before"] * 1e3,
        "offset_before_neg_mv": negative["offset_before"] * 1e3,
        "settle_diff_mv": max(run["settle_diff"] for run in runs) * 1e3,
        "held_error_pct": max(run["held_error"] for run in stepped) * 100,
    })
    return found


def main(argv):
    return print_figures("proof_figures.py", argv[1:], "PROOF_DATA", lambda path: figures(read_columns(path, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
