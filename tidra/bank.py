import argparse
import sys
from pathlib import Path

import numpy as np


class BankError(ValueError):
    pass


def read_codes(path, codes):
    """Capacitance in farads by code from lines 'code capacitance', codes 0 to codes - 1 in order."""
    path = Path(path)
    if not path.exists():
        raise BankError(f"{path} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != codes:
        raise BankError(f"{path}: {len(rows)} codes, expected {codes}")
    if any(len(row) != 2 for row in rows):
        raise BankError(f"{path}: a line does not hold exactly a code and a capacitance")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise BankError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise BankError(f"{path}: a value is not finite")
    if not np.array_equal(data[:, 0], np.arange(codes)):
        raise BankError(f"{path}: codes are not 0 to {codes - 1} in order")
    return data[:, 1]


def step_spread(capacitance):
    """Largest deviation of one code step from the mean step, as a share of the mean.

    Returns (spread, mean step, code at which the worst step starts). The mean step is
    the end-to-end span over the number of steps, so a bank whose capacitance falls
    with code has a negative mean step and the same spread.
    """
    capacitance = np.asarray(capacitance, dtype=float)
    if capacitance.ndim != 1 or capacitance.size < 3:
        raise BankError("a step spread needs three or more codes")
    steps = np.diff(capacitance)
    mean = (capacitance[-1] - capacitance[0]) / steps.size
    if mean == 0:
        raise BankError("the bank does not move with code")
    deviation = np.abs(steps - mean) / abs(mean)
    worst = int(np.argmax(deviation))
    return float(deviation[worst]), float(mean), worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidra.bank")
    parser.add_argument("data", help="file of lines 'code capacitance' in farads")
    parser.add_argument("--codes", type=int, required=True, help="number of codes, from 0")
    arguments = parser.parse_args(argv)
    try:
        spread, mean, worst = step_spread(read_codes(arguments.data, arguments.codes))
    except BankError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"step_spread_pct = {100 * spread:.4g}")
    print(f"mean_step_ff = {1e15 * mean:.5g}")
    print(f"worst_step_code = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
