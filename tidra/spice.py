import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

_FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"unable to open|no such command|could not find", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def include(path):
    """An .include line that holds a path with spaces (a project folder may have them)."""
    return f'.include "{path}"'


def run(deck_text, folder, name):
    """Write a deck, run ngspice in batch mode in folder, and return (log text, CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    before = os.times()
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    text = log.read_text(errors="replace")
    bad = _FATAL.findall(text)
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}; {bad[:3]}")
    return text, cpu


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise SimulationError(f"{path}: first line is not a header starting with time")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise SimulationError(f"{path}: a row does not have {len(names)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    return {name: data[:, column] for column, name in enumerate(names)}


def figures(text):
    """Lines 'name = number' in an ngspice log."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        found[match[1]] = float(match[2])
    return found
