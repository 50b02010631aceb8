import re
import sys
from pathlib import Path

GAIN = 32
SIDES = {"p": ("xp", "vgp", "oap", "oan", "xn"), "n": ("xn", "vgn", "oan", "oap", "xp")}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class BadNetlist(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise BadNetlist(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit_lines(text, cell):
    """The logical lines of one .subckt, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    inside, body = False, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(words)
    raise BadNetlist(f"no complete .subckt {cell}")


def capacitors(text, cell="altzin_core"):
    """{(net, net): farads} of the wiring capacitors, nets in lower case and sorted."""
    found = {}
    for words in subcircuit_lines(text, cell):
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise BadNetlist(f"capacitor line '{' '.join(words)}' is cut short")
        first, second = words[1].lower(), words[2].lower()
        value = spice_number(words[3].split("=")[-1])
        if first != second:
            key = tuple(sorted((first, second)))
            found[key] = found.get(key, 0.0) + value
    if not found:
        raise BadNetlist(f"the .subckt {cell} holds no capacitor")
    return found


def between(caps, net, other):
    return caps.get(tuple(sorted((net, other))), 0.0)


def figures(caps):
    """Per side, in fF: C_X, C_s, C_o, their net effect on C_res, and the VG wiring load."""
    nets = {net for pair in caps for net in pair}
    missing = sorted({"xp", "xn", "vgp", "vgn", "oap", "oan"} - nets)
    if missing:
        raise BadNetlist(f"no capacitor touches {', '.join(missing)}")
    result = {}
    for side, (x, vg, oa_same, oa_other, x_other) in SIDES.items():
        to_x = {(a if b == x else b): value for (a, b), value in caps.items() if x in (a, b)}
        # The two X nodes swing in opposite directions, so their coupling counts twice.
        c_x = sum(value for net, value in to_x.items() if net not in (oa_same, oa_other, x_other))
        c_x += 2 * to_x.get(x_other, 0.0)
        c_s, c_o = to_x.get(oa_same, 0.0), to_x.get(oa_other, 0.0)
        coupling = (GAIN + 1) * c_s - (GAIN - 1) * c_o
        c_vg = sum(value for (a, b), value in caps.items() if vg in (a, b))
        for name, value in (("cx", c_x), ("cs", c_s), ("co", c_o), ("coupling", coupling),
                            ("excess", c_x + coupling), ("cvg", c_vg)):
            result[f"{name}_{side}_ff"] = value * 1e15
    result["cx_ff"] = max(result["cx_p_ff"], result["cx_n_ff"])
    result["cres_excess_ff"] = max(result["excess_p_ff"], result["excess_n_ff"])
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: core_caps.py NETLIST", file=sys.stderr)
        return 2
    try:
        text = Path(argv[1]).read_text()
        values = figures(capacitors(text))
    except (OSError, BadNetlist) as error:
        print(f"core_caps: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
