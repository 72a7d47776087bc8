"""Static transfer from cell currents"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from tekwake import measure, ngspice
from tekwake.array import BINARY_WEIGHTS, CELLS, UNARY_CELLS as UNARY, UNITS_PER_UNARY
from tekwake.measure import MeasureError
from tekwake.ngspice import NgspiceError
from tekwake.rawfile import RawError, read

ROOT = Path(__file__).resolve().parent.parent
CELLS_DECK = ROOT / "benches/static_cells.sp"
CORE_DECK = ROOT / "benches/static_core.sp"
WEIGHTS = np.array([UNITS_PER_UNARY] * UNARY + list(BINARY_WEIGHTS))
DROP_SWEEP = (-0.005, 0.125, 0.005)
LOAD_AGREEMENT = 1e-6
CHECK_CODES = sorted({0, 1, 2, 4, 7, 127, 128, 255} | set(range(8, 256, 8)))


class StaticError(Exception):
    pass


def log(message):
    print(f"static: {message}", file=sys.stderr)


def cell_bits(code):
    therm = code >> 3
    return np.array([int(therm > index) for index in range(UNARY)]
                    + [(code >> 2) & 1, (code >> 1) & 1, code & 1])


def sweep_grid(plot, name):
    drop = plot["v(v-sweep)"]
    start, stop, step = DROP_SWEEP
    expected = np.arange(start, stop + step / 2, step)
    if drop.shape != expected.shape or np.max(np.abs(drop - expected)) > 1e-9:
        raise StaticError(f"{name} holds {drop.size} sweep points, expected {expected.size} "
                          f"from {start} to {stop} V")
    return plot["v(out)"]


def cell_currents(plot, name):
    onto_p = np.array([plot[f"i(v.xdut.vp{index})"] for index in range(CELLS)])
    onto_n = np.array([plot[f"i(v.xdut.vn{index})"] for index in range(CELLS)])
    load = np.array([plot["i(v.xdut.vloadp)"], plot["i(v.xdut.vloadn)"]])
    for values in (onto_p, onto_n, load):
        if not np.all(np.isfinite(values)):
            raise StaticError(f"{name} holds a value that is not finite")
    return onto_p, onto_n, load


class Cells:
    """Each cell's current into the output it is steered to, and the load currents"""

    def __init__(self, out, on_p, off_n, on_n, off_p, load_p, load_n):
        self.out = np.asarray(out, float)
        if self.out.ndim != 1 or self.out.size < 4 or np.any(np.diff(self.out) >= 0):
            raise StaticError("the output voltage does not fall along the sweep")
        self.on_p, self.off_n = np.asarray(on_p, float), np.asarray(off_n, float)
        self.on_n, self.off_p = np.asarray(on_n, float), np.asarray(off_p, float)
        self.load_p, self.load_n = np.asarray(load_p, float), np.asarray(load_n, float)
        for values in (self.on_p, self.off_n, self.on_n, self.off_p):
            if values.shape != (CELLS, self.out.size):
                raise StaticError(f"cell currents have shape {values.shape}, expected "
                                  f"{(CELLS, self.out.size)}")

    def output(self, load, cell_sum):
        """The voltage at which the load carries what the cells sink"""
        voltage = self.out[::-1]
        balance = (load - cell_sum)[::-1]
        if not (balance[0] > 0 > balance[-1]):
            raise StaticError(f"the output leaves the swept range {voltage[0]:.3f} to "
                              f"{voltage[-1]:.3f} V")
        spline = CubicSpline(voltage, balance)
        return brentq(spline, voltage[0], voltage[-1], xtol=1e-9)

    def transfer(self, codes):
        vdiff = []
        for code in codes:
            bits = cell_bits(int(code))[:, None]
            into_p = np.sum(np.where(bits == 0, self.on_p, self.off_p), axis=0)
            into_n = np.sum(np.where(bits == 1, self.on_n, self.off_n), axis=0)
            vdiff.append(self.output(self.load_p, into_p) - self.output(self.load_n, into_n))
        return np.array(vdiff)


def read_cells(folder):
    folder = Path(folder)
    sweeps = {}
    for side in ("p", "n"):
        name = f"cells_{side}.raw"
        plot = read(folder / name)
        sweeps[side] = (sweep_grid(plot, name), *cell_currents(plot, name))
    out_p, to_p_on, to_n_off, load_from_p = sweeps["p"]
    out_n, to_p_off, to_n_on, load_from_n = sweeps["n"]
    if np.max(np.abs(out_p - out_n)) > 1e-9:
        raise StaticError("the two sweeps do not cover the same output voltages")
    if np.max(np.abs(load_from_p - load_from_n)) > LOAD_AGREEMENT:
        raise StaticError("the load currents differ between the two sweeps")
    return Cells(out_p, to_p_on, to_n_off, to_n_on, to_p_off, *load_from_p)


def endpoint_inl(codes, vdiff):
    codes, vdiff = np.asarray(codes), np.asarray(vdiff, float)
    if codes[0] != 0 or codes[-1] != measure.FULL_SCALE:
        raise StaticError("the code list must start at 0 and end at 255")
    span = measure.check_span(vdiff[-1] - vdiff[0])
    return (vdiff - vdiff[0]) / (span / measure.FULL_SCALE) - codes


def methods_difference(codes, core_vdiff, cells_vdiff):
    """Largest INL difference of the two methods, and the code where it lies"""
    difference = np.abs(endpoint_inl(codes, core_vdiff) - endpoint_inl(codes, cells_vdiff))
    worst = int(np.argmax(difference))
    return float(difference[worst]), int(codes[worst])


def run_cells(folder, header, netlist):
    ngspice.simulate(CELLS_DECK, folder, header, netlist, "cells")
    cells = read_cells(folder)
    codes = np.arange(measure.CODES)
    result = measure.static(codes, cells.transfer(codes))
    log(f"256 codes from the cell currents, span {result.span * 1e3:.2f} mV")
    return cells, result


def run_check(folder, header, netlist):
    cells, _ = run_cells(folder, header, netlist)
    deck = Path(folder) / "core_check_deck.sp"
    deck.write_text(ngspice.core_check_deck(CORE_DECK.read_text(), CHECK_CODES))
    ngspice.simulate(deck, folder, header, netlist, "core", base=CORE_DECK.parent)
    plot = read(Path(folder) / "static.raw")
    index = plot["v(v-sweep)"]
    if index.shape != (len(CHECK_CODES),) or np.max(np.abs(index - np.arange(index.size))) > 1e-6:
        raise StaticError(f"the whole-core sweep holds {index.size} codes, "
                          f"expected {len(CHECK_CODES)}")
    core_vdiff = plot["v(outp)"] - plot["v(outn)"]
    cells_vdiff = cells.transfer(CHECK_CODES)
    difference, code = methods_difference(CHECK_CODES, core_vdiff, cells_vdiff)
    log(f"{len(CHECK_CODES)} codes, largest difference at code {code}")
    return {"diff_lsb": difference,
            "core_inl_lsb": float(np.max(np.abs(endpoint_inl(CHECK_CODES, core_vdiff)))),
            "cells_inl_lsb": float(np.max(np.abs(endpoint_inl(CHECK_CODES, cells_vdiff))))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tekwake.static")
    parser.add_argument("task", choices=["cells", "check"])
    args = parser.parse_args(argv)

    try:
        folder, header, netlist = (os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST"))
        if not (folder and header and netlist):
            raise StaticError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        if args.task == "cells":
            _, result = run_cells(folder, header, netlist)
            figures = {"inl_lsb": result.inl_lsb, "dnl_lsb": result.dnl_lsb,
                       "span_mv": result.span * 1e3}
        else:
            figures = run_check(folder, header, netlist)
    except (StaticError, NgspiceError, MeasureError, RawError, OSError) as error:
        print(f"static {args.task}: FAIL: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
