"""Array linearity from cell currents"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from tekwake.rawfile import RawError, read

UNARY_CELLS = 31
UNITS_PER_UNARY = 8
BINARY_WEIGHTS = (4, 2, 1)
CELLS = UNARY_CELLS + len(BINARY_WEIGHTS)
CODES = 256
FULL_SCALE = CODES - 1
FULL_SCALE_CURRENT = 2e-3
TOLERANCE = 0.15
RAW = "array.raw"


class ArrayError(Exception):
    pass


def log(message):
    print(f"array: {message}", file=sys.stderr)


def cell_currents(plot):
    if len(plot) != 1:
        raise ArrayError(f"{plot.path} holds {len(plot)} points, expected one operating point")
    wanted = [f"i(vm{index})" for index in range(CELLS)]
    extra = [name for name in plot.names if name.startswith("i(") and name not in wanted]
    if extra:
        raise ArrayError(f"{plot.path} holds the current {extra[0]}, expected only the {CELLS} cell ammeters")
    currents = np.array([plot[name][0] for name in wanted])
    if np.any(currents <= 0):
        raise ArrayError(f"cell c{int(np.argmin(currents))} sources {np.min(currents):.3g} A, "
                         "the array must sink current at every drain")
    return currents


def transfer(currents):
    currents = np.asarray(currents, float)
    if currents.shape != (CELLS,):
        raise ArrayError(f"{currents.size} cell currents, expected {CELLS}")

    # Turn on unary cells in order, binary cells by code bit
    codes = np.arange(CODES)
    unary = np.concatenate(([0.0], np.cumsum(currents[:UNARY_CELLS])))
    output = unary[codes >> 3]
    for bit, current in zip((2, 1, 0), currents[UNARY_CELLS:]):
        output = output + ((codes >> bit) & 1) * current
    return output


def linearity(currents):
    output = transfer(currents)
    span = output[-1] - output[0]
    low, high = FULL_SCALE_CURRENT * (1 - TOLERANCE), FULL_SCALE_CURRENT * (1 + TOLERANCE)
    if not low <= span <= high:
        raise ArrayError(f"full-scale current {span * 1e6:.1f} uA is outside "
                         f"{low * 1e6:.0f} to {high * 1e6:.0f} uA")

    # Fit end-point line
    lsb = span / FULL_SCALE
    inl = (output - output[0]) / lsb - np.arange(CODES)
    dnl = np.diff(output) / lsb - 1
    return inl, dnl, span


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tekwake.array")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    try:
        if not args.dir:
            raise ArrayError("no run folder, give --dir or set SIGNOFF_DIR")
        path = Path(args.dir) / RAW
        log(f"reading {path}")
        currents = cell_currents(read(path))
        inl, dnl, span = linearity(currents)
    except (ArrayError, RawError) as error:
        print(f"array: FAIL: {error}", file=sys.stderr)
        return 1
    worst = int(np.argmax(np.abs(inl)))
    log(f"full scale {span * 1e6:.2f} uA, worst INL at code {worst}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.6g}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.6g}")
    print(f"full_scale_ua = {span * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
