import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def run_name(trajectory):
    """The run that wrote a trajectory, from the run.json beside it."""
    path = Path(trajectory).with_name("run.json")
    if not path.exists():
        raise SystemExit(f"{path} is missing, so the plot cannot name its run")
    facts = json.loads(path.read_text())
    return f"{facts['bench']} at {facts['corner']}, circuits of {facts['circuits']}"


def lock(trajectory, image):
    with open(trajectory) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{trajectory} holds no cycle")
    name = run_name(trajectory)
    time = [float(row["time_ns"]) for row in rows]
    error = [float(row["phase_error_ps"]) for row in rows]
    fine = [float(row["fine"]) if row["fine"] else float("nan") for row in rows]
    locked = [float(row["locked"]) if row["locked"] else float("nan") for row in rows]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    top.plot(time, error, ".-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("DIV - REF (ps)")
    top.set_title(f"Whole loop on transistors from preset codes (schematic)\n{name}", fontsize=9)
    bottom.step(time, fine, where="post", label="fine code")
    twin = bottom.twinx()
    twin.step(time, locked, where="post", color="tab:red", label="locked")
    twin.set_ylim(-0.1, 1.1)
    twin.set_ylabel("locked")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(image, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidra.plot")
    parser.add_argument("kind", choices=["lock"])
    parser.add_argument("trajectory")
    parser.add_argument("image")
    arguments = parser.parse_args(argv)
    lock(arguments.trajectory, arguments.image)
    return 0


if __name__ == "__main__":
    sys.exit(main())
