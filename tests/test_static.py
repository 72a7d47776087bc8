"""Static cell method tests"""
import re
from pathlib import Path

import numpy as np
import pytest

from tekwake import static
from tekwake.measure import MeasureError
from tekwake.rawfile import RawError

ROOT = Path(__file__).resolve().parents[1]
VDDA = 1.2
LOAD = 50.0
UNIT = 2e-3 / 255
LSB = 2 * LOAD * UNIT


def grid():
    start, stop, step = static.DROP_SWEEP
    drop = np.arange(start, stop + step / 2, step)
    return drop, VDDA - drop


def ideal(unit_errors=None, load_p=LOAD, load_n=LOAD, off=0.0):
    drop, out = grid()
    units = static.WEIGHTS + (0 if unit_errors is None else np.asarray(unit_errors, float))
    on = np.outer(units * UNIT, np.ones_like(out))
    leak = np.full_like(on, off)
    return static.Cells(out, on, leak, on, leak, (VDDA - out) / load_p, (VDDA - out) / load_n)


def expected_inl(units):
    codes = np.arange(256)
    steered = np.array([np.sum(units * static.cell_bits(code)) for code in codes])
    scale = np.sum(units) / 255
    return steered / scale - codes


# Code to cell mapping
def test_cell_bits_known_codes():
    assert static.cell_bits(0).sum() == 0
    assert static.cell_bits(255).sum() == static.CELLS
    assert list(np.flatnonzero(static.cell_bits(8))) == [0]
    assert list(np.flatnonzero(static.cell_bits(7))) == [31, 32, 33]
    assert list(np.flatnonzero(static.cell_bits(4))) == [31]
    assert list(np.flatnonzero(static.cell_bits(1))) == [33]
    weights = [np.sum(static.WEIGHTS * static.cell_bits(code)) for code in range(256)]
    assert weights == list(range(256))


# Ideal cells give the ideal transfer
def test_ideal_cells_span_and_linearity():
    cells = ideal()
    vdiff = cells.transfer(np.arange(256))
    assert vdiff[0] == pytest.approx(-255 * LOAD * UNIT, abs=1e-7)
    assert vdiff[255] == pytest.approx(255 * LOAD * UNIT, abs=1e-7)
    assert np.diff(vdiff) == pytest.approx(np.full(255, LSB), abs=1e-8)


# A unit error gives its calculated INL
@pytest.mark.parametrize("cell, error", [(15, 0.08), (31, -0.05), (3, 0.2)])
def test_unit_error_gives_known_inl(cell, error):
    errors = np.zeros(static.CELLS)
    errors[cell] = error
    cells = ideal(errors)
    vdiff = cells.transfer(np.arange(256))
    inl = static.endpoint_inl(np.arange(256), vdiff)
    assert inl == pytest.approx(expected_inl(static.WEIGHTS + errors), abs=1e-5)
    assert np.max(np.abs(inl)) > 0.01


# The solve follows each load, not a fixed resistance
def test_unequal_loads_shift_each_output():
    cells = ideal(load_p=55.0, load_n=45.0)
    vdiff = cells.transfer(np.array([0, 255]))
    assert vdiff[0] == pytest.approx(-255 * UNIT * 55.0, abs=1e-7)
    assert vdiff[1] == pytest.approx(255 * UNIT * 45.0, abs=1e-7)


# Off currents load the other output
def test_off_current_reaches_the_other_output():
    leak = 1e-7
    cells = ideal(off=leak)
    vdiff = cells.transfer(np.array([0]))
    assert vdiff[0] == pytest.approx(-255 * LOAD * UNIT + static.CELLS * leak * LOAD, abs=1e-8)


# Steering reversed is caught
def test_swapped_steering_fails():
    drop, out = grid()
    on = np.outer(static.WEIGHTS * UNIT, np.ones_like(out))
    zero = np.zeros_like(on)
    load = (VDDA - out) / LOAD
    swapped = static.Cells(out, zero, on, zero, on, load, load)
    with pytest.raises(MeasureError, match="swapped"):
        static.endpoint_inl(np.arange(256), swapped.transfer(np.arange(256)))


# Output outside the sweep fails
def test_output_outside_sweep_fails():
    cells = ideal(load_p=200.0, load_n=200.0)
    with pytest.raises(static.StaticError, match="leaves the swept range"):
        cells.transfer(np.array([0]))


# Worst difference in both orders
@pytest.mark.parametrize("order", [1, -1])
def test_methods_difference_picks_worst(order):
    codes = np.array(static.CHECK_CODES)
    base = LSB * (codes - 127.5)
    other = base.copy()
    first, second = (5, 20)[::order]
    other[first] += 0.02 * LSB
    other[second] += 0.07 * LSB
    difference, code = static.methods_difference(codes, base, other)
    assert difference == pytest.approx(0.07, abs=1e-6)
    assert code == codes[second]


# Records from ngspice
def write_sweeps(folder, raw_writer, cells, points=None, drop_vector=None, value=None):
    drop, out = grid()
    for side, (into_p, into_n) in {"p": (cells.on_p, cells.off_n),
                                   "n": (cells.off_p, cells.on_n)}.items():
        vectors = {"v(v-sweep)": drop, "v(out)": out,
                   "i(v.xdut.vloadp)": cells.load_p, "i(v.xdut.vloadn)": cells.load_n}
        for index in range(static.CELLS):
            vectors[f"i(v.xdut.vp{index})"] = into_p[index]
            vectors[f"i(v.xdut.vn{index})"] = into_n[index]
        if drop_vector:
            vectors.pop(drop_vector)
        if value is not None:
            vectors["i(v.xdut.vp3)"] = vectors["i(v.xdut.vp3)"].copy()
            vectors["i(v.xdut.vp3)"][2] = value
        if points:
            vectors = {name: values[:points] for name, values in vectors.items()}
        raw_writer(folder / f"cells_{side}.raw", "DC transfer characteristic", vectors)


def test_read_cells_round_trip(tmp_path, raw_writer):
    errors = np.zeros(static.CELLS)
    errors[12] = 0.1
    write_sweeps(tmp_path, raw_writer, ideal(errors))
    cells = static.read_cells(tmp_path)
    inl = static.endpoint_inl(np.arange(256), cells.transfer(np.arange(256)))
    assert inl == pytest.approx(expected_inl(static.WEIGHTS + errors), abs=1e-5)


def test_read_cells_missing_file_fails(tmp_path, raw_writer):
    write_sweeps(tmp_path, raw_writer, ideal())
    (tmp_path / "cells_n.raw").unlink()
    with pytest.raises(RawError):
        static.read_cells(tmp_path)


def test_read_cells_garbled_header_fails(tmp_path, raw_writer):
    write_sweeps(tmp_path, raw_writer, ideal())
    path = tmp_path / "cells_p.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pnts:", 1))
    with pytest.raises(RawError):
        static.read_cells(tmp_path)


def test_read_cells_short_sweep_fails(tmp_path, raw_writer):
    write_sweeps(tmp_path, raw_writer, ideal(), points=10)
    with pytest.raises(static.StaticError, match="sweep points"):
        static.read_cells(tmp_path)


def test_read_cells_missing_vector_fails(tmp_path, raw_writer):
    write_sweeps(tmp_path, raw_writer, ideal(), drop_vector="i(v.xdut.vn20)")
    with pytest.raises(RawError, match="vn20"):
        static.read_cells(tmp_path)


def test_read_cells_nan_fails(tmp_path, raw_writer):
    write_sweeps(tmp_path, raw_writer, ideal(), value=np.nan)
    with pytest.raises(RawError, match="NaN"):
        static.read_cells(tmp_path)


def test_check_codes_move_every_cell():
    moved = np.zeros(static.CELLS, bool)
    for before, after in zip(static.CHECK_CODES, static.CHECK_CODES[1:]):
        moved |= static.cell_bits(before) != static.cell_bits(after)
    assert moved.all()
