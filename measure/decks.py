"""Decks of a command bench, put together as signoff puts a plain deck together."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ("halfside", "tiarect")


class SimulationError(Exception):
    """An ngspice run that stopped or left out a figure."""


def expand(path, cells, overrides):
    """Lines of a deck with its includes resolved.

    Leaf cells come from signoff's netlist, so their includes are dropped; the parent levels and the
    bench includes are read in place. A `.param` that overrides names gets those values instead.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if found:
            target = (Path(path).parent / found.group(1)).resolve()
            if target.parent.name == "ip" and target.stem in cells and target.stem not in PARENTS:
                continue
            lines += expand(target, cells, overrides)
            continue
        if re.match(r"\s*\.param\b", line, re.I):
            for name, value in overrides.items():
                line = re.sub(rf"\b{name}\s*=\s*[^\s]+", f"{name}={value}", line)
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def compose(deck, workdir, overrides=None, cells=None):
    """Write DECK into workdir behind the corner header and the cell netlist, and return its path."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if cells is None:
        cells = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.I | re.M))
    body = expand(ROOT / deck, {cell.lower() for cell in cells}, overrides or {})
    text = [body[0], header, f".include {netlist}"] + body[1:]
    target = Path(workdir) / Path(deck).name
    target.write_text("\n".join(text) + "\n")
    return target


def run(deck, workdir, overrides=None):
    """Run one composed deck in batch mode and return its log; a failed run raises."""
    path = compose(deck, workdir, overrides)
    log = Path(workdir) / (path.stem + ".log")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\s*(error|Error)\b|simulation\(s\) aborted|timestep too small", text, re.M):
        raise SimulationError(f"{path.name} failed, see {log}")
    return text


def figures(text):
    """Every line of a log that begins 'name = number' (print and meas), the last value of each name."""
    found = {}
    for name, value in re.findall(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found
