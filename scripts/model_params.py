import math

import numpy as np

from core_caps import BadNetlist, capacitors, spice_number, subcircuit_lines
from waveforms import BadWaveform, mean_from_integral, value_at

# Each side: its X, VG, OA, then the other side's X, VG and OA.
SIDES = {"p": ("xp", "vgp", "oap", "xn", "vgn", "oan"), "n": ("xn", "vgn", "oan", "xp", "vgp", "oap")}

MODEL_PARAMETERS = (
    "c_in", "c_fb", "c_pfl", "c_x", "c_same", "c_opposite", "c_switch", "c_vg",
    "dac_unit", "dac_swing", "dac_offset_charge",
    "gain", "ota_gain", "loop_tau", "oa_offset", "track_gain", "out_offset",
    "comparator_offset", "inject_phase1", "inject_phase2", "short_ohm", "input_conductance",
)

SETTLED_LEAD = 1.5e-6     # settled values are read this long before a chop edge
CHARGE_BEFORE = 1e-6      # charge meters are read this long before a chop edge
CHARGE_AFTER = 10e-6      # and this long after it
LEAK_BEFORE = (-40e-6, -2e-6)   # quiet spans either side of an edge, for the leakage
LEAK_AFTER = (20e-6, 45e-6)


# NETLIST

def mim_devices(text, cell="altzin_core"):
    """(net, net, w, l, m) of every cap_cmim instance in the cell: nets in lower case, w and l in nm."""
    found = []
    for words in subcircuit_lines(text, cell):
        lowered = [word.lower() for word in words]
        if not lowered[0].startswith("x") or "cap_cmim" not in lowered:
            continue
        if lowered.index("cap_cmim") != 3:
            raise BadNetlist(f"cap_cmim line '{' '.join(words)}' has not two nets")
        settings = dict(word.split("=", 1) for word in lowered[4:] if "=" in word)
        if "w" not in settings or "l" not in settings:
            raise BadNetlist(f"cap_cmim line '{' '.join(words)}' has no w or l")
        count = spice_number(settings.get("m", "1"))
        width, length = (round(spice_number(settings[key]) * 1e9) for key in ("w", "l"))
        found.append((lowered[1], lowered[2], width, length, count))
    if not found:
        raise BadNetlist(f"the .subckt {cell} holds no cap_cmim")
    return found


def geometries(devices):
    return sorted({(w, l) for _, _, w, l, _ in devices})


def core_capacitances(text, mim_farad):
    """Model capacitances of each side and their mean, in farads.

    mim_farad maps each (w, l) in nm to the capacitance of one cap_cmim at the corner.
    Wiring between X and VG counts in C_IN, and between OA and VG in C_FB, as
    they sit in parallel. C_X and the VG load count every other capacitor at the
    node, with the coupling to the opposite X or VG twice, as the two swing apart.
    """
    between = dict(capacitors(text))
    for first, second, w, l, count in mim_devices(text):
        if first == second:
            continue
        if (w, l) not in mim_farad:
            raise BadNetlist(f"no capacitance for a cap_cmim of {w / 1e3:g} x {l / 1e3:g} um")
        key = tuple(sorted((first, second)))
        between[key] = between.get(key, 0.0) + count * mim_farad[(w, l)]

    nets = {net for pair in between for net in pair}
    missing = sorted({"xp", "xn", "vgp", "vgn", "oap", "oan"} - nets)
    if missing:
        raise BadNetlist(f"no capacitor touches {', '.join(missing)}")

    def pair(a, b):
        return between.get(tuple(sorted((a, b))), 0.0)

    def others(net, skip, double):
        total = 0.0
        for (a, b), value in between.items():
            if net not in (a, b) or a == b:
                continue
            other = b if a == net else a
            if other in skip:
                continue
            total += 2 * value if other == double else value
        return total

    sides = {}
    for side, (x, vg, oa, x_other, vg_other, oa_other) in SIDES.items():
        sides[side] = {
            "c_in": pair(x, vg),
            "c_fb": pair(oa, vg),
            "c_pfl": 0.0,
            "c_same": pair(x, oa),
            "c_opposite": pair(x, oa_other),
            "c_x": others(x, {vg, oa, oa_other}, x_other),
            "c_vg": others(vg, {x, oa}, vg_other),
        }
        # C_PFL is the MIM from the other OA to this X; its wiring is in c_opposite.
        mims = [value for a, b, w, l, count in mim_devices(text)
                for value in [count * mim_farad[(w, l)]] if {a, b} == {x, oa_other}]
        sides[side]["c_pfl"] = sum(mims)
        sides[side]["c_opposite"] -= sum(mims)
    if min(sides["p"]["c_in"], sides["n"]["c_in"], sides["p"]["c_fb"], sides["n"]["c_fb"],
           sides["p"]["c_pfl"], sides["n"]["c_pfl"]) <= 0:
        raise BadNetlist("C_IN, C_FB or C_PFL is missing on a side")
    mean = {name: 0.5 * (sides["p"][name] + sides["n"][name]) for name in sides["p"]}
    return mean, sides


# CHOPPER RUN

def chop_edges(time, phase):
    """Times of the first sample in each new chop phase, with that phase."""
    change = np.flatnonzero(np.diff(phase) != 0) + 1
    return [(float(time[index]), int(round(phase[index]))) for index in change]


def leakage(time, charge, span):
    start, stop = span
    return (value_at(time, charge, stop) - value_at(time, charge, start)) / (stop - start)


def chopper_figures(data, short_ohm):
    """Charge per chop edge at X with VG and OA held: C_xx and the injected charge per phase.

    At an edge into either phase the two sources deliver, as a difference,
    2 C_xx (INP - INN) less the charge that the switches inject. The steady
    leakage of each phase, read over quiet spans before and after the edge, is
    taken out of the charge. How that leakage differs between the inputs as the
    input swings gives the DC conductance at each X.
    """
    time = data["time"]
    released = time[np.flatnonzero(data["both"] < 0.5)]
    if len(released) == 0:
        raise BadWaveform("the chopper never leaves reset")
    edges = [(edge, phase) for edge, phase in chop_edges(time, data["phase"]) if edge > released[0]]
    fits = {}
    swings, differences = [], []
    for phase in (1, 2):
        levels, charges = [], []
        for edge, new_phase in edges:
            if new_phase != phase or edge + LEAK_AFTER[1] > time[-1] or edge + LEAK_BEFORE[0] < released[0]:
                continue
            delivered, leaking = [], []
            for name in ("v(qinp)", "v(qinn)"):
                step = value_at(time, data[name], edge + CHARGE_AFTER) - value_at(time, data[name], edge - CHARGE_BEFORE)
                before = leakage(time, data[name], [edge + offset for offset in LEAK_BEFORE])
                after = leakage(time, data[name], [edge + offset for offset in LEAK_AFTER])
                delivered.append(step - before * CHARGE_BEFORE - after * CHARGE_AFTER)
                leaking.append(after)
            swings.append(value_at(time, data["bridge"], edge + LEAK_AFTER[1]))
            differences.append((leaking[0] - leaking[1]) * 1e-12)
            charges.append((delivered[0] - delivered[1]) * 1e-12)
            levels.append(value_at(time, data["bridge"], edge - CHARGE_BEFORE))
        if len(levels) < 2 or np.ptp(levels) < 1e-3:
            raise BadWaveform(f"fewer than two input levels at edges into phase {phase}")
        slope, intercept = np.polyfit(levels, charges, 1)
        fits[phase] = (0.5 * slope, -intercept)
    if short_ohm <= 0 or not math.isfinite(short_ohm):
        raise BadWaveform(f"the parked chopper's resistance reads {short_ohm}")
    conductance = np.polyfit(swings, differences, 1)[0]
    return {
        "input_conductance": conductance,
        "c_xx_phase1": fits[1][0],
        "c_xx_phase2": fits[2][0],
        "c_xx": 0.5 * (fits[1][0] + fits[2][0]),
        "inject_phase1": fits[1][1],
        "inject_phase2": fits[2][1],
        "short_ohm": short_ohm,
    }


# DAC AND COMPARATOR RUNS

def dac_figures(values, swing):
    """C_u and the charge left over at mid-code, from the DAC bench's charges at codes 0, 64 and 127 (fC)."""
    lsb = values["lsb_fc"] * 1e-15
    if not lsb < 0:
        raise BadWaveform(f"the DAC's charge per code step is {values['lsb_fc']} fC, not negative")
    if swing <= 0:
        raise BadWaveform(f"the DAC levels are {swing} V apart")
    unit = -lsb / (4 * swing)
    offset = values["dac_q0_fc"] * 1e-15 + 63.5 * lsb
    linear_64 = values["dac_q0_fc"] * 1e-15 + 64 * lsb
    return {"dac_unit": unit, "dac_swing": swing, "dac_offset_charge": offset,
            "dac_inl_64": values["dac_q64_fc"] * 1e-15 - linear_64}


def dac_null(parameters, code):
    """Bridge offset that the code nulls."""
    charge = 2.0 * (127 - 2 * code) * parameters["dac_unit"] * parameters["dac_swing"] + parameters["dac_offset_charge"]
    return -charge / (2.0 * parameters["c_in"])


# RIG RUNS

def settled_values(data, lead=SETTLED_LEAD):
    """Each chop edge's time, the polarity before it, and OA, OUT, the bridge and VG just before it."""
    time = data["time"]
    rows = []
    for edge, phase in chop_edges(time, data["phase"]):
        when = edge - lead
        if when < time[0]:
            continue
        polarity = 1 if phase == 2 else -1
        rows.append({"edge": edge, "polarity": polarity,
                     **{name: value_at(time, data[name], when) for name in ("oa", "out", "bridge", "emf", "vg")
                        if name in data}})
    return rows


def windows(data):
    """The last whole chop period before the EMF flips and the last one before the end, as edge pairs."""
    time = data["time"]
    edges = [edge for edge, _ in chop_edges(time, data["phase"])]
    flips = np.flatnonzero(np.sign(data["emf"][1:]) != np.sign(data["emf"][:-1]))
    if len(flips) != 1:
        raise BadWaveform(f"the EMF changes sign {len(flips)} times, not once")
    flip = time[flips[0] + 1]
    before = [edge for edge in edges if edge < flip]
    after = [edge for edge in edges if edge > flip]
    if len(before) < 3 or len(after) < 3:
        raise BadWaveform("no whole chop period on each side of the EMF flip")
    first, second = (before[-3], before[-1]), (after[-3], after[-1])
    if first[0] < time[0] + 1e-6:
        raise BadWaveform("the first window starts with the run")
    return first, second


def window_samples(rows, window):
    start, stop = window
    return [row for row in rows if start < row["edge"] <= stop + 1e-9]


def _split(data):
    rows = settled_values(data)
    up, down = windows(data)
    return rows, up, down, window_samples(rows, up), window_samples(rows, down)


def phase_mean(data, window):
    return mean_from_integral(data["time"], data["dem_integral"], *window)


def gain_figures(data):
    """Gains, settling and offsets of the 1 ohm rig run.

    The settled gain is OA times the chop polarity just before each edge over the
    bridge swing; the OTA gain is the slope of OA against VG there; the loop's
    settling time constant makes up the difference between the whole-phase mean
    and the settled value, as a first-order settling from the other polarity.
    """
    rows, up, down, up_rows, down_rows = _split(data)
    for name, chosen in (("up", up_rows), ("down", down_rows)):
        if sorted(row["polarity"] for row in chosen) != [-1, 1]:
            raise BadWaveform(f"the {name} window does not hold one phase of each polarity")

    def mean(chosen, key):
        return float(np.mean([key(row) for row in chosen]))

    dem = lambda row: -row["polarity"] * row["oa"]
    emf_up, emf_down = mean(up_rows, lambda row: row["bridge"]), mean(down_rows, lambda row: row["bridge"])
    swing = emf_up - emf_down
    if abs(swing) < 1e-4:
        raise BadWaveform("the bridge does not swing between the windows")
    gain = (mean(up_rows, dem) - mean(down_rows, dem)) / swing
    out_swing = mean(up_rows, lambda row: row["out"]) - mean(down_rows, lambda row: row["out"])
    track_gain = out_swing / (gain * swing)

    chosen = up_rows + down_rows
    oa = np.array([row["oa"] for row in chosen])
    vg = np.array([row["vg"] for row in chosen])
    slope = np.polyfit(vg, oa, 1)[0]
    ota_gain = -slope

    phase = float(np.median(np.diff([row["edge"] for row in rows])))
    average_gain = (phase_mean(data, up) - phase_mean(data, down)) / swing
    loop_tau = 0.5 * phase * (1.0 - average_gain / gain)

    if not (gain > 1 and ota_gain > gain and 0 < loop_tau < phase and track_gain > 0):
        raise BadWaveform(f"gain {gain:.4g}, OTA gain {ota_gain:.4g}, loop settling {loop_tau:.4g} s "
                          f"and track gain {track_gain:.4g} are not those of a settled amplifier")
    return {
        "gain": gain,
        "ota_gain": ota_gain,
        "loop_tau": loop_tau,
        "oa_offset": float(np.mean(oa)),
        "track_gain": track_gain,
        "out_middle": 0.5 * (mean(up_rows, lambda row: row["out"]) + mean(down_rows, lambda row: row["out"])),
        "emf_middle": 0.5 * (emf_up + emf_down),
        "out_gain": out_swing / swing,
        "average_gain": average_gain,
        "phase": phase,
    }


def zin_ohm(near, far, source_ohm):
    """Input impedance as the zin bench reads it: whole-phase means of OA times the chop polarity."""
    swings = []
    for data in (near, far):
        up, down = windows(data)
        swings.append(phase_mean(data, up) - phase_mean(data, down))
    loss = swings[0] - swings[1]
    if not loss > 0:
        raise BadWaveform("the far run swings no less than the near one")
    return source_ohm * swings[1] / loss


def held_gain(data):
    """OUT just before each edge of the two windows, over the EMF swing."""
    rows, up, down, up_rows, down_rows = _split(data)
    emf_up = float(np.mean([row["emf"] for row in up_rows]))
    emf_down = float(np.mean([row["emf"] for row in down_rows]))
    out_up = float(np.mean([row["out"] for row in up_rows]))
    out_down = float(np.mean([row["out"] for row in down_rows]))
    if abs(emf_up - emf_down) < 1e-4:
        raise BadWaveform("the EMF does not swing between the windows")
    return (out_up - out_down) / (emf_up - emf_down)


# PARAMETER FILE

def write_parameters(path, parameters):
    lines = []
    for name in MODEL_PARAMETERS:
        if name not in parameters:
            raise BadWaveform(f"no model parameter {name}")
        value = parameters[name]
        if not math.isfinite(value):
            raise BadWaveform(f"model parameter {name} is {value}")
        lines.append(f"{name} {value:.12e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
