"""Array linearity from cell currents"""
import argparse
import os
import re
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
WEIGHTS = np.array([UNITS_PER_UNARY] * UNARY_CELLS + list(BINARY_WEIGHTS))
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
CAPACITOR = re.compile(r"(?i)^c\S*\s+(\S+)\s+(\S+)\s+(\S+)")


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


def farads(text):
    match = re.fullmatch(r"(?i)([-+0-9.e]+)([afpn]?)f?", text)
    try:
        return float(match[1]) * SUFFIXES.get(match[2].lower(), 1.0)
    except (TypeError, ValueError):
        raise ArrayError(f"unparsed capacitance {text!r}") from None


def cn_capacitance(text):
    """Each cell node's capacitance to vss, to the other cell nodes and to every other net, in F"""
    cells = {f"c{index}": index for index in range(CELLS)}
    table = np.zeros((CELLS, 3))
    for line in text.splitlines():
        match = CAPACITOR.match(line)
        if not match:
            continue
        first, second, value = match[1].lower(), match[2].lower(), farads(match[3])
        for node, other in ((first, second), (second, first)):
            if node in cells:
                kind = 0 if other in ("vss", "0") else 1 if other in cells else 2
                table[cells[node], kind] += value
    missing = [name for name, index in cells.items() if not table[index].any()]
    if missing:
        raise ArrayError(f"no capacitance on {missing[0]}")
    return table


def print_capacitance(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ArrayError(f"cannot read the extracted array: {error}") from None
    table = cn_capacitance(text) * 1e15
    print(f"{'cell':<6}{'units':>6}{'vss fF':>9}{'cn fF':>9}{'other fF':>10}{'total fF':>10}{'fF a unit':>11}")
    for index, (row, weight) in enumerate(zip(table, WEIGHTS)):
        print(f"c{index:<5}{weight:>6}{row[0]:>9.1f}{row[1]:>9.1f}{row[2]:>10.1f}"
              f"{row.sum():>10.1f}{row.sum() / weight:>11.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tekwake.array")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--extracted", help="print each cell node's capacitance from this netlist instead")
    args = parser.parse_args(argv)

    if args.extracted:
        try:
            print_capacitance(args.extracted)
        except ArrayError as error:
            print(f"array: FAIL: {error}", file=sys.stderr)
            return 1
        return 0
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
