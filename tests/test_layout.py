import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
HBT_MODELS = {"npn13g2", "npn13g2l", "npn13g2v"}

# Each bank cell keeps one pull-down and two keepers, and one switch in the fine
# bank or two switch fingers in the coarse bank.
DRAWN_CELLS = {"dco_core": 0, "dco_coarse_bank": 25, "dco_fine_bank": 44}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    cells = {}
    body = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            body = cells.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            body = None
        elif body is not None:
            body.append(words)
    return cells


def instance_model(words, known):
    """The model or subcircuit that an X line names: the last word before its parameters."""
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise ValueError(f"instance without a model: {' '.join(words)}")
    model = names[-1].lower()
    if model not in known and model not in MOS_MODELS | HBT_MODELS:
        return None
    return model


def count_devices(cells, top):
    """MOS and HBT instances of top, with the file's own subcircuits expanded."""
    if top not in cells:
        raise ValueError(f"no subcircuit {top}")
    mos = hbt = 0
    for words in cells[top]:
        if not words[0].lower().startswith("x"):
            continue
        model = instance_model(words, cells)
        if model in MOS_MODELS:
            mos += 1
        elif model in HBT_MODELS:
            hbt += 1
        elif model in cells:
            inner_mos, inner_hbt = count_devices(cells, model)
            mos += inner_mos
            hbt += inner_hbt
    return mos, hbt


def test_counts_expand_own_subcircuits():
    text = """
.subckt unit A B G VSS
XSW A G B VSS sg13_lv_nmos w=1u l=0.13u m=4
XKP A G B B sg13_lv_pmos w=0.15u
+ l=1u
.ends unit
.subckt pair C E B VSS
XQ C B E VSS npn13G2 Nx=8
X1 C E B VSS unit
X2 C E B VSS unit
.ends pair
"""
    assert count_devices(subcircuits(text), "pair") == (4, 1)


def test_count_of_missing_cell_fails():
    with pytest.raises(ValueError):
        count_devices(subcircuits(".subckt other A\n.ends other\n"), "pair")


def test_stray_continuation_fails():
    with pytest.raises(ValueError):
        logical_lines("+ w=1u\n")


@pytest.mark.parametrize("cell", sorted(DRAWN_CELLS))
def test_extracted_device_count(cell):
    script = ROOT / "layout" / f"{cell}.tcl"
    assert script.is_file(), f"{script} is missing, so {cell} is not drawn"
    built = subprocess.run(["make", f"build/layout/{cell}.mag"], cwd=ROOT,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    extracted = subprocess.run(["signoff", "extract", f"signoff/{cell}.toml", cell], cwd=ROOT,
                               capture_output=True, text=True)
    assert extracted.returncode == 0, extracted.stdout + extracted.stderr
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} was not written"

    layout = count_devices(subcircuits(netlist.read_text()), cell)
    schematic = count_devices(subcircuits((ROOT / "spice" / f"{cell}.sp").read_text()), cell)
    assert layout == schematic, f"{cell}: layout has {layout} MOS and HBT, schematic {schematic}"
    assert layout[0] == DRAWN_CELLS[cell], f"{cell}: {layout[0]} MOS extracted"
