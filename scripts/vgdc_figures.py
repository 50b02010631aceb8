import re
import sys

import numpy as np

from waveforms import BadWaveform, print_figures

NAMES = ["vgp_v", "vgn_v", "oap_v", "oan_v", "tail_v", "vdd_v", "d1p_v", "d1n_v",
         "tail_vdsat_v", "pairp_vdsat_v", "pairn_vdsat_v"]


def read_values(path):
    """Values printed by ngspice as 'name = value' lines."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BadWaveform(f"can't read {path}: {error}") from None
    values = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        try:
            values[name.lower()] = float(number)
        except ValueError:
            raise BadWaveform(f"{path}: {name} is not a number: {number}") from None
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise BadWaveform(f"{path}: no value for {', '.join(missing)}")
    if not all(np.isfinite(values[name]) for name in NAMES):
        raise BadWaveform(f"{path}: a value is not a number")
    return values


def figures(values):
    common = (values["oap_v"] + values["oan_v"]) / 2
    offsets = [values["vgp_v"] - common, values["vgn_v"] - common]
    gate_source = [values["tail_v"] - values["vgp_v"], values["tail_v"] - values["vgn_v"]]
    tail_vds = values["vdd_v"] - values["tail_v"]
    if not 0 < tail_vds < values["vdd_v"] or values["tail_vdsat_v"] <= 0:
        raise BadWaveform(f"the tail node at {values['tail_v']:.3f} V is not between the supplies")
    margins = {
        "tail": tail_vds - values["tail_vdsat_v"],
        "pair_p": values["tail_v"] - values["d1p_v"] - values["pairp_vdsat_v"],
        "pair_n": values["tail_v"] - values["d1n_v"] - values["pairn_vdsat_v"],
    }
    return {
        "vg_oa_mv": 1e3 * max(offsets, key=abs),
        "pair_vsg_mv": 1e3 * max(gate_source),
        "tail_vds_mv": 1e3 * tail_vds,
        "tail_vdsat_mv": 1e3 * values["tail_vdsat_v"],
        "sat_margin_mv": 1e3 * min(margins.values()),
    }


def main(argv):
    return print_figures("vgdc_figures.py", argv[1:], "OPERATING_POINT", lambda path: figures(read_values(path)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
