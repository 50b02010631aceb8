import os
import re
import resource
import subprocess
from pathlib import Path

# A run whose log holds one of these has failed, whatever ngspice's exit status says.
FAILURES = (
    "error",
    "aborted",
    "timestep too small",
    "time step too small",
    "singular matrix",
    "no convergence",
    "simulation interrupted",
)

INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(['\"]?)([^'\"\s]+)(['\"]?)(.*)$", re.IGNORECASE)


class RunFailed(Exception):
    pass


def compose(deck, header, netlist):
    """Deck text with the corner header and the cells' netlist ahead of its own lines.

    The deck's relative includes are made absolute, so the composed deck can run in
    any folder. The netlist comes first, so ngspice keeps its cells and ignores the
    deck's own copies of them.
    """
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")) or not lines[0].strip():
        raise RunFailed(f"{deck} has no title line")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not Path(match.group(3)).is_absolute():
            target = (deck.parent / match.group(3)).resolve()
            line = f"{match.group(1)}{match.group(2)}{target}{match.group(4)}{match.group(5)}"
        body.append(line)
    return "\n".join([lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", *body]) + "\n"


def log_failure(text):
    """The first line of an ngspice log that marks a failed run, or None."""
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("warning"):
            continue
        if any(word in lowered for word in FAILURES):
            return line.strip()
    return None


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log_name, timeout):
    """Run a command in folder, log its output, and return its CPU seconds."""
    start = child_seconds()
    with open(Path(folder) / log_name, "w") as log:
        try:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise RunFailed(f"{command[0]} {log_name} ran past {timeout} s") from None
        except OSError as error:
            raise RunFailed(f"can't run {command[0]}: {error}") from None
    seconds = child_seconds() - start
    if result.returncode != 0:
        raise RunFailed(f"{' '.join(command[:2])} exited with status {result.returncode}; see {log_name}")
    return seconds


def ngspice(deck_text, folder, name, timeout=1800):
    """Run one composed deck in batch mode; returns (log text, CPU seconds)."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck_text)
    seconds = run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log", timeout)
    text = (folder / f"{name}.log").read_text(errors="replace")
    failure = log_failure(text)
    if failure:
        raise RunFailed(f"{name}: {failure}")
    return text, seconds


def echoed(text, names):
    """Values that a deck printed as 'name = number', each required exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise RunFailed(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunFailed(f"{match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RunFailed(f"no value for {', '.join(missing)}")
    return found


def environment(names):
    values = {}
    for name in names:
        if not os.environ.get(name):
            raise RunFailed(f"{name} is not set")
        values[name] = os.environ[name]
    return values
