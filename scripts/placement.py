#!/usr/bin/env python3
"""Array placement gradient check"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tekwake.array import BINARY_WEIGHTS, CELLS, UNARY_CELLS, UNITS_PER_UNARY, transfer  # noqa: E402

PLACEMENT = ROOT / "build" / "layout" / "dac_array.placement"
WEIGHTS = [UNITS_PER_UNARY] * UNARY_CELLS + list(BINARY_WEIGHTS)
PEAK = 0.01
LINE = re.compile(r"(\d+) (\d+) ([-+0-9.eE]+) ([-+0-9.eE]+) (c\d+|dummy)")


class PlacementError(Exception):
    pass


def log(message):
    print(f"placement: {message}", file=sys.stderr)


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlacementError(f"cannot read the placement: {error}") from None

    # Parse one position a line
    spots, seen = [], set()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = LINE.fullmatch(" ".join(line.split()))
        if not match:
            raise PlacementError(f"{path}:{number}: unparsed line {line!r}")
        column, row = int(match[1]), int(match[2])
        if (column, row) in seen:
            raise PlacementError(f"{path}:{number}: position {column} {row} is placed twice")
        seen.add((column, row))
        cell = -1 if match[5] == "dummy" else int(match[5][1:])
        if cell >= CELLS:
            raise PlacementError(f"{path}:{number}: no cell c{cell}")
        spots.append((column, row, float(match[3]), float(match[4]), cell))
    if not spots:
        raise PlacementError(f"{path} places nothing")

    # Check the units of every cell
    table = np.array(spots, dtype=float)
    counts = np.bincount(table[:, 4][table[:, 4] >= 0].astype(int), minlength=CELLS)
    for cell, (count, weight) in enumerate(zip(counts, WEIGHTS)):
        if count != weight:
            raise PlacementError(f"{path}: c{cell} has {count} units, expected {weight}")
    return table


def row_by_row(table):
    units = table[table[:, 4] >= 0]
    inside = ((table[:, 0] >= units[:, 0].min()) & (table[:, 0] <= units[:, 0].max())
              & (table[:, 1] >= units[:, 1].min()) & (table[:, 1] <= units[:, 1].max()))
    grid = table[inside]
    grid = grid[np.lexsort((grid[:, 0], grid[:, 1]))]

    # Fill rows in cell order, the spare positions left as dummies
    cells = [cell for cell, weight in enumerate(WEIGHTS) for _ in range(weight)]
    if len(grid) < len(cells):
        raise PlacementError(f"the array's grid holds {len(grid)} positions, fewer than {len(cells)} units")
    grid[:, 4] = cells + [-1] * (len(grid) - len(cells))
    return grid


def errors(table, gradient, peak=PEAK):
    units = table[table[:, 4] >= 0]
    x, y = units[:, 2], units[:, 3]
    centre_x, centre_y = (x.min() + x.max()) / 2, (y.min() + y.max()) / 2
    if gradient == "x":
        return peak * (x - centre_x) / (x.max() - centre_x)
    if gradient == "y":
        return peak * (y - centre_y) / (y.max() - centre_y)
    if gradient == "quadratic":
        radius = (x - centre_x) ** 2 + (y - centre_y) ** 2
        return peak * radius / radius.max()
    raise ValueError(f"no gradient {gradient!r}")


def inl(table, gradient, peak=PEAK):
    units = table[table[:, 4] >= 0]
    currents = np.bincount(units[:, 4].astype(int), weights=1 + errors(table, gradient, peak),
                           minlength=CELLS)
    output = transfer(currents)
    lsb = (output[-1] - output[0]) / (len(output) - 1)
    return float(np.max(np.abs((output - output[0]) / lsb - np.arange(len(output)))))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/placement.py")
    parser.add_argument("placement", nargs="?", default=str(PLACEMENT))
    args = parser.parse_args(argv)

    try:
        log(f"reading {args.placement}")
        drawn = read(args.placement)
        plain = row_by_row(drawn)
    except PlacementError as error:
        print(f"placement: FAIL: {error}", file=sys.stderr)
        return 1
    log(f"{np.count_nonzero(drawn[:, 4] >= 0)} units, "
        f"{np.count_nonzero(drawn[:, 4] < 0)} dummies")

    # Compare both placements under each gradient
    print(f"INL in LSB, unit current gradient of {PEAK:.0%} peak")
    print(f"{'gradient':<12}{'drawn':>10}{'row by row':>12}")
    for gradient in ("x", "y", "quadratic"):
        print(f"{gradient:<12}{inl(drawn, gradient):>10.4f}{inl(plain, gradient):>12.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
