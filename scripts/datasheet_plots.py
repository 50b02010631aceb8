import csv
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sampled_noise import CHOP_HZ  # noqa: E402
from waveforms import BadWaveform, read_columns  # noqa: E402

LOCKED = ["typical", "slow_cold", "fast_hot"]
CROSSED = ["ss_hot_low", "ff_cold_high", "ff_hot_low", "ss_cold_bcs", "ff_hot_wcs"]
ZIN_LIMIT_MOHM = 300
NOISE_LIMIT_NV = 120
STYLE = {"typical": "C0", "slow_cold": "C1", "fast_hot": "C3"}


def row_values(values_csv, row):
    """{corner: value} of one row from a sign-off values.csv."""
    try:
        with open(values_csv, newline="") as handle:
            found = {line["where"]: float(line["value"]) for line in csv.DictReader(handle) if line["row"] == row}
    except (OSError, KeyError, ValueError) as error:
        raise BadWaveform(f"can't read {row} from {values_csv}: {error}") from None
    if not found:
        raise BadWaveform(f"{values_csv} holds no value of {row}")
    return found


def find(path, pattern, missing):
    """The first group of a multi-line regular expression in a text file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BadWaveform(f"can't read {path}: {error}") from None
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise BadWaveform(f"{path} {missing}")
    return float(match.group(1))


def printed(log, name):
    """A figure printed as 'name = value' in a bench's log."""
    return find(log, rf"^{re.escape(name)} = (\S+)$", f"prints no {name}")


def model_table(path, columns):
    """A table that make model-records wrote, with its comment line first. Its first
    column need not rise, unlike a waveform's."""
    try:
        with open(path) as handle:
            if not handle.readline().startswith("#"):
                raise BadWaveform(f"{path} lacks its generator line")
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BadWaveform(f"can't read {path}: {error}") from None
    if header != columns or rows.shape[1] != len(columns) or len(rows) < 2:
        raise BadWaveform(f"{path}: expected the columns {' '.join(columns)}")
    return {name: rows[:, index] for index, name in enumerate(columns)}


def model_figure(benches, corner, name):
    """A figure of the model bench at one corner from model/records/benches.txt."""
    return find(benches, rf"^model {corner}: .*?\b{re.escape(name)}=(\S+?)[,\s]", f"gives no {name} at {corner}")


def plot_loading(records, target):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner in LOCKED:
        table = model_table(Path(records) / f"{corner}_loading.txt", ["arm_ohm", "sensor_farad", "out_plus", "out_minus"])
        swing = table["out_plus"] - table["out_minus"]
        loss = 100 * (1 - swing / swing[0])
        for sensor, line in ((0.0, "-"), (table["sensor_farad"].max(), "--")):
            pick = (table["sensor_farad"] == sensor) & (table["arm_ohm"] > 0)
            label = f"{corner}, " + ("no sensor capacitance" if sensor == 0 else f"{sensor * 1e9:g} nF")
            axes.loglog(table["arm_ohm"][pick], np.maximum(loss[pick], 1e-6), line, color=STYLE[corner], label=label)
    zin = model_figure(Path(records) / "benches.txt", "typical", "zin_static_mohm") * 1e6
    arms = np.logspace(3, np.log10(5e6), 50)
    axes.loglog(arms, 100 * arms / (arms + zin), ":", color="k", label="eq. (1.4.1), typical $Z_{in}$")
    point = model_figure(Path(records) / "benches.txt", "typical", "load_transistor_pct")
    axes.loglog([5e6], [point], "ks", label="transistors, 5 Mohm and 40 pF")
    axes.set_xlabel("bridge arm resistance (ohm)")
    axes.set_ylabel("gain loss (%)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def plot_residue(records, target):
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for corner in LOCKED:
        sweep = model_table(Path(records) / f"{corner}_sweep.txt", ["emf", "code", "out_first", "out_second", "t_cal"])
        gain = model_figure(Path(records) / "benches.txt", corner, "gain_model")
        residue = 0.5 * (sweep["out_first"] + sweep["out_second"]) / gain
        axes.plot(1e3 * sweep["emf"], 1e3 * residue, color=STYLE[corner], lw=0.8, label=corner)
    axes.axhline(1.5, color="k", ls=":", lw=0.8)
    axes.axhline(-1.5, color="k", ls=":", lw=0.8)
    axes.set_xlabel("bridge offset (mV)")
    axes.set_ylabel("offset after calibration (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def plot_zin(locked_csv, crossed_csv, target):
    values = row_values(locked_csv, "zin")
    values.update(row_values(crossed_csv, "zin"))
    corners = [corner for corner in LOCKED + CROSSED if corner in values]
    if len(corners) != len(LOCKED + CROSSED):
        raise BadWaveform("the impedance is missing at " + ", ".join(set(LOCKED + CROSSED) - set(corners)))
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    axes.bar(range(len(corners)), [values[corner] for corner in corners],
             color=["C0" if corner in LOCKED else "C7" for corner in corners])
    axes.axhline(ZIN_LIMIT_MOHM, color="k", ls=":", lw=0.8)
    axes.set_xticks(range(len(corners)), corners, rotation=30, ha="right", fontsize=7)
    axes.set_ylabel("input impedance (Mohm)")
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def plot_noise(noise_runs, target):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner in LOCKED:
        run = Path(noise_runs) / corner
        spectrum = read_columns(run / "noise_quiet.txt", ["inoise_spectrum"], scale="frequency")
        axes.loglog(spectrum["frequency"], 1e9 * spectrum["inoise_spectrum"], color=STYLE[corner], label=f"{corner}, .noise")
        folded = printed(run / "post.log", "vn_sampled_nv")
        axes.axhline(folded, color=STYLE[corner], ls="--", lw=0.8)
    axes.axvline(CHOP_HZ, color="k", ls=":", lw=0.8)
    axes.axhline(NOISE_LIMIT_NV, color="k", ls=":", lw=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("dashed: folded-noise estimate of the track-and-hold", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        print("usage: datasheet_plots.py SIGNOFF_OUT MODEL_RECORDS TARGET_FOLDER", file=sys.stderr)
        return 2
    out, records, target = (Path(argument) for argument in argv[1:])
    try:
        plot_loading(records, target / "datasheet_loading.png")
        plot_residue(records, target / "datasheet_residue.png")
        plot_zin(out / "locked/spec/values.csv", out / "crossed/spec/values.csv", target / "datasheet_zin.png")
        plot_noise(out / "locked/spec/noise", target / "datasheet_noise.png")
    except BadWaveform as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
