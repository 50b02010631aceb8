import math
import re
import sys
from pathlib import Path

import numpy as np

import model_params as mp
import spice_runs as runs
from core_caps import BadNetlist
from waveforms import BadWaveform, read_columns

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "altzin_ccia_model.sv"
RTL = ROOT / "rtl" / "altzin_cal.sv"

RIG_COLUMNS = ["oa", "out", "phase", "dem_integral", "bridge", "emf"]
RIG_RUNS = ("near", "far", "cap")

# The offset sweep runs on the bench bridge (500 kohm arms); the loading sweep
# takes bridges of 1 kohm to 5 Mohm arms, bare and with 100 nF from each output,
# which holds the chop charge for at least five phases from 10 kohm arms up.
SWEEP_ARMS = 500e3
LOADING_ARMS = (1e3, 1e4, 1e5, 5e5, 1e6, 2e6, 5e6)
LOADING_SENSOR = 100e-9


class BenchFailed(Exception):
    pass


# TRANSISTOR RUNS

def mim_deck(geometries, header):
    lines = ["altzin cap_cmim capacitance per drawn size", f".include {Path(header).resolve()}"]
    for index, (width, length) in enumerate(geometries):
        lines += [f"vmim{index} top{index} 0 dc 0 ac 1",
                  f"xmim{index} top{index} 0 cap_cmim w={width}n l={length}n"]
    lines += [".control", "ac lin 1 1meg 1meg"]
    for index in range(len(geometries)):
        lines += [f"let mim{index} = -imag(i(vmim{index}))/(2*pi*1e6)", f'echo "mim{index} = $&mim{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def transistor_runs(folder, header, netlist_path, swing):
    """Block and rig runs at the corner; returns the model's parameters and the rig waveforms."""
    text = Path(netlist_path).read_text()
    devices = mp.mim_devices(text)
    geometries = mp.geometries(devices)
    seconds = {}

    log, seconds["mim"] = runs.ngspice(mim_deck(geometries, header), folder, "mim")
    values = runs.echoed(log, [f"mim{index}" for index in range(len(geometries))])
    mim_farad = {geometry: values[f"mim{index}"] for index, geometry in enumerate(geometries)}
    if min(mim_farad.values()) <= 0:
        raise BenchFailed("a cap_cmim reads no capacitance")
    capacitance, sides = mp.core_capacitances(text, mim_farad)

    log, seconds["chopper"] = runs.ngspice(runs.compose(ROOT / "bench/model_chopper.sp", header, netlist_path),
                                           folder, "chopper")
    short = runs.echoed(log, ["short_ohm"])["short_ohm"]
    chopper = mp.chopper_figures(read_columns(Path(folder) / "chopper.txt",
                                              ["v(qinp)", "v(qinn)", "phase", "both", "bridge"]), short)

    log, seconds["dac"] = runs.ngspice(runs.compose(ROOT / "bench/dac.sp", header, netlist_path), folder, "dac")
    dac = mp.dac_figures(runs.echoed(log, ["dac_q0_fc", "dac_q64_fc", "dac_q127_fc", "lsb_fc"]), swing)

    log, seconds["comp"] = runs.ngspice(runs.compose(ROOT / "bench/model_comp.sp", header, netlist_path),
                                        folder, "comp")
    comparator = runs.echoed(log, ["offset_mv"])

    log, seconds["rig"] = runs.ngspice(runs.compose(ROOT / "bench/model_rig.sp", header, netlist_path), folder, "rig")
    settings = runs.echoed(log, [f"{name}_{kind}" for name in RIG_RUNS for kind in ("ohm", "farad")])
    rig = {name: read_columns(Path(folder) / f"rig_{name}.txt", RIG_COLUMNS + ["vg"]) for name in RIG_RUNS}

    parameters = {**capacitance, **dac}
    parameters["c_switch"] = chopper["c_xx"] - (capacitance["c_in"] + capacitance["c_x"] + capacitance["c_pfl"]
                                                + capacitance["c_same"] + capacitance["c_opposite"])
    for name in ("inject_phase1", "inject_phase2", "short_ohm", "input_conductance"):
        parameters[name] = chopper[name]
    gains = mp.gain_figures(rig["near"])
    for name in ("gain", "ota_gain", "loop_tau", "oa_offset", "track_gain"):
        parameters[name] = gains[name]
    parameters["out_offset"] = gains["out_middle"] - gains["out_gain"] * (gains["emf_middle"] - mp.dac_null(parameters, 64))
    parameters["comparator_offset"] = comparator["offset_mv"] * 1e-3

    return {"parameters": parameters, "sides": sides, "chopper": chopper, "dac": dac, "gains": gains,
            "settings": settings, "rig": rig, "seconds": seconds}


# MODEL RUNS

def compile_model(folder, name, sources):
    runs.run(["iverilog", "-g2012", "-o", f"{name}.vvp", *[str(source) for source in sources]],
             folder, f"{name}_compile.log", 300)


def vvp(folder, name, log_name, arguments):
    seconds = runs.run(["vvp", "-n", f"{name}.vvp", *arguments], folder, log_name, 1200)
    text = (Path(folder) / log_name).read_text(errors="replace")
    if re.search(r"^(FATAL|ERROR|VVP ERROR)", text, re.MULTILINE):
        raise BenchFailed(f"{log_name}: the model run failed")
    return text, seconds


def emf_timing(data):
    """The EMF's swing, when it flips sign, and the end of the run."""
    flips = np.flatnonzero(np.sign(data["emf"][1:]) != np.sign(data["emf"][:-1]))
    if len(flips) != 1:
        raise BenchFailed(f"the rig's EMF changes sign {len(flips)} times, not once")
    return float(np.max(data["emf"])), float(data["time"][flips[0] + 1]), float(data["time"][-1])


def model_rig(folder, settings, transistor):
    """The model in each rig run, with the transistor run's source, EMF and timing."""
    compile_model(folder, "model_rig", [MODEL, ROOT / "model/altzin_model_rig.sv"])
    data, static = {}, None
    for name in RIG_RUNS:
        swing, flip, stop = emf_timing(transistor[name])
        log, _ = vvp(folder, "model_rig", f"model_rig_{name}.log", [
            "+model_params=model.params", f"+rig_out=model_rig_{name}.txt",
            f"+source_ohm={settings[name + '_ohm']:.9e}", f"+sensor_farad={settings[name + '_farad']:.9e}",
            f"+swing={swing:.9e}", f"+flip_us={flip * 1e6:.6f}", f"+stop_us={stop * 1e6:.6f}", "+code=64"])
        match = re.search(r"^static_zin_ohm\s+(\S+)", log, re.MULTILINE)
        if not match:
            raise BenchFailed(f"model_rig_{name}.log: no static impedance")
        static = float(match.group(1))
        data[name] = read_columns(Path(folder) / f"model_rig_{name}.txt", RIG_COLUMNS)
    return data, static


def model_sweep(folder):
    compile_model(folder, "model_sweep", [MODEL, ROOT / "model/altzin_model_sweep.sv", RTL])
    _, seconds = vvp(folder, "model_sweep", "model_sweep.log",
                     ["+model_params=model.params", "+sweep_out=model_sweep.txt", f"+source_ohm={SWEEP_ARMS:.6e}"])
    return read_columns(Path(folder) / "model_sweep.txt", ["code", "out_first", "out_second", "t_cal"],
                        scale="emf"), seconds


def model_loading(folder, swing, settings):
    """Held gain at each loading point; the reference first and the capacitive rig run's source last."""
    points = [(0.0, 0.0)] + [(arm, sensor) for sensor in (0.0, LOADING_SENSOR) for arm in LOADING_ARMS]
    points.append((settings["cap_ohm"], settings["cap_farad"]))
    (Path(folder) / "loading_points.txt").write_text("".join(f"{arm:.6e} {sensor:.6e}\n" for arm, sensor in points))
    compile_model(folder, "model_loading", [MODEL, ROOT / "model/altzin_model_loading.sv"])
    vvp(folder, "model_loading", "model_loading.log", [
        "+model_params=model.params", "+loading_points=loading_points.txt", "+loading_out=model_loading.txt",
        f"+swing={swing:.9e}"])
    rows = np.loadtxt(Path(folder) / "model_loading.txt", skiprows=1, ndmin=2)
    if rows.shape != (len(points), 4):
        raise BenchFailed(f"model_loading.txt holds {rows.shape[0]} points of {len(points)}")
    return rows


# FIGURES

def sweep_figures(sweep, gain):
    codes = sweep["code"].astype(int)
    residue = 0.5 * (sweep["out_first"] + sweep["out_second"]) / gain
    steps = np.diff(codes)
    return {
        "residue_max_mv": 1e3 * float(np.max(np.abs(residue))),
        "codes_nonmonotonic": int(np.count_nonzero(steps < 0)),
        "code_lowest": int(codes[0]),
        "code_highest": int(codes[-1]),
        "codes_used": len(set(codes.tolist())),
        "t_cal_ms": 1e3 * float(np.median(sweep["t_cal"])),
    }


def loading_figures(rows, zin):
    """Gain loss at each point against the first, with the averaging limit of a resistive load.

    The last row is the capacitive rig run's source, settled.
    """
    reference = rows[0, 2] - rows[0, 3]
    found = {"load_settled_pct": 100 * (1 - (rows[-1, 2] - rows[-1, 3]) / reference)}
    for arm, sensor, plus, minus in rows[1:-1]:
        label = f"{arm / 1e3:g}k" if arm < 1e6 else f"{arm / 1e6:g}m"
        kind = "bare" if sensor == 0 else "sensor"
        found[f"load_{label}_{kind}_pct"] = 100 * (1 - (plus - minus) / reference)
        found[f"load_{label}_formula_pct"] = 100 * arm / (arm + zin)
    return found


def figures(transistor, model, static_zin, sweep, sweep_seconds, loading):
    parameters = transistor["parameters"]
    settings = transistor["settings"]
    far_ohm = settings["far_ohm"]
    zin_transistor = mp.zin_ohm(transistor["rig"]["near"], transistor["rig"]["far"], far_ohm)
    zin_model = mp.zin_ohm(model["near"], model["far"], far_ohm)
    found = {
        "zin_error_pct": 100 * abs(zin_model / zin_transistor - 1),
        "zin_model_mohm": zin_model / 1e6,
        "zin_transistor_mohm": zin_transistor / 1e6,
        "zin_static_mohm": static_zin / 1e6,
        "gain_model": mp.held_gain(model["near"]),
        "gain_transistor": mp.held_gain(transistor["rig"]["near"]),
        "load_transistor_pct": 100 * (1 - mp.held_gain(transistor["rig"]["cap"]) / mp.held_gain(transistor["rig"]["near"])),
        "load_model_pct": 100 * (1 - mp.held_gain(model["cap"]) / mp.held_gain(model["near"])),
    }
    found.update(sweep_figures(sweep, parameters["track_gain"] * parameters["gain"]))
    found.update(loading_figures(loading, static_zin))

    # One calibration on transistors is priced at the rig runs' CPU time per
    # simulated second, which leaves out the logic and the comparator's search.
    simulated = sum(float(transistor["rig"][name]["time"][-1]) for name in RIG_RUNS)
    transistor_cal = transistor["seconds"]["rig"] / simulated * found["t_cal_ms"] * 1e-3
    model_cal = sweep_seconds / len(sweep["code"])
    found["transistor_cal_s"] = transistor_cal
    found["model_cal_ms"] = 1e3 * model_cal
    found["speed_ratio"] = transistor_cal / model_cal

    for name in ("c_in", "c_fb", "c_pfl", "c_x", "c_same", "c_opposite", "c_switch", "c_vg", "dac_unit"):
        found[f"{name}_ff"] = 1e15 * parameters[name]
    found["dac_inl_64_fc"] = 1e15 * transistor["dac"]["dac_inl_64"]
    found["gain_settled"] = parameters["gain"]
    found["ota_gain"] = parameters["ota_gain"]
    found["loop_tau_us"] = 1e6 * parameters["loop_tau"]
    found["oa_offset_mv"] = 1e3 * parameters["oa_offset"]
    found["out_offset_mv"] = 1e3 * parameters["out_offset"]
    found["comparator_offset_mv"] = 1e3 * parameters["comparator_offset"]
    found["inject_phase1_fc"] = 1e15 * parameters["inject_phase1"]
    found["inject_phase2_fc"] = 1e15 * parameters["inject_phase2"]
    found["short_kohm"] = parameters["short_ohm"] / 1e3
    found["input_conductance_ns"] = 1e9 * parameters["input_conductance"]
    for name, seconds in transistor["seconds"].items():
        found[f"cpu_{name}_s"] = seconds
    return found


def check_timing(transistor, model, after=100e-6):
    """The model's rig must switch at the transistor rig's chop edges, supply ramp aside."""
    for name in RIG_RUNS:
        ours = [edge for edge, _ in mp.chop_edges(model[name]["time"], model[name]["phase"]) if edge > after][:4]
        theirs = [edge for edge, _ in mp.chop_edges(transistor[name]["time"], transistor[name]["phase"])
                  if edge > after][:4]
        if len(ours) < 4 or len(theirs) < 4 or max(abs(a - b) for a, b in zip(ours, theirs)) > 1e-6:
            raise BenchFailed(f"the model's {name} run does not chop with the transistor rig")


def main(argv):
    if len(argv) != 1:
        print("usage: model_bench.py (run by signoff in the model bench)", file=sys.stderr)
        return 2
    try:
        env = runs.environment(["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VCALH", "SIGNOFF_VCALL"])
        folder = Path(env["SIGNOFF_DIR"])
        dac_swing = float(env["SIGNOFF_VCALH"]) - float(env["SIGNOFF_VCALL"])

        transistor = transistor_runs(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], dac_swing)
        mp.write_parameters(folder / "model.params", transistor["parameters"])

        swing = emf_timing(transistor["rig"]["near"])[0]
        model, static_zin = model_rig(folder, transistor["settings"], transistor["rig"])
        check_timing(transistor["rig"], model)

        sweep, sweep_seconds = model_sweep(folder)
        loading = model_loading(folder, swing, transistor["settings"])
        found = figures(transistor, model, static_zin, sweep, sweep_seconds, loading)
    except (runs.RunFailed, BenchFailed, BadWaveform, BadNetlist, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        if not math.isfinite(value):
            print(f"model_bench: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
