"""Placement gradient tests"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import placement  # noqa: E402

CASES = ROOT / "tests" / "cases"
PITCH_X, PITCH_Y = 7.0, 4.4
SIDE = 16


def write(path, cells):
    lines = ["# column row x_um y_um cell"]
    for (column, row), cell in sorted(cells.items()):
        name = "dummy" if cell < 0 else f"c{cell}"
        lines.append(f"{column} {row} {column * PITCH_X:.3f} {row * PITCH_Y:.3f} {name}")
    path.write_text("\n".join(lines) + "\n")
    return path


def rows_in_order():
    order = [cell for cell, weight in enumerate(placement.WEIGHTS) for _ in range(weight)] + [-1]
    return {(index % SIDE, index // SIDE): cell for index, cell in enumerate(order)}


def mirrored():
    # Two quads for each unary cell, one for c31, the centre quad for c32 and c33
    half = SIDE // 2
    quads = [(i, j) for j in range(half) for i in range(half) if (i, j) != (half - 1, half - 1)]
    owners = [cell for cell in range(31) for _ in range(2)] + [31]
    cells = {}
    for (i, j), cell in zip(quads, owners):
        for spot in ((i, j), (SIDE - 1 - i, j), (i, SIDE - 1 - j), (SIDE - 1 - i, SIDE - 1 - j)):
            cells[spot] = cell
    cells.update({(half - 1, half - 1): 32, (half, half): 32, (half, half - 1): 33, (half - 1, half): -1})
    return cells


def linear_rows_inl(peak):
    # Rows 0 to 14 hold c0 to c29, c30 and the binary cells share row 15 at +peak
    step = peak / 7.5
    at_128 = 128 + 16 * step * sum(row - 7.5 for row in range(8))
    full = 240 + 16 * step * sum(row - 7.5 for row in range(15)) + 15 * (1 + peak)
    return abs(at_128 * 255 / full - 128)


# Known cases

@pytest.mark.parametrize("peak", [0.01, -0.01, 0.02])
def test_rows_under_linear_gradient(tmp_path, peak):
    table = placement.read(write(tmp_path / "rows.txt", rows_in_order()))
    found = placement.inl(table, "y", peak)
    print(f"row by row, y gradient {peak:+.2f}: {found:.5f} LSB, expected {linear_rows_inl(peak):.5f}")
    assert found == pytest.approx(linear_rows_inl(peak), rel=1e-6)
    assert found == pytest.approx(0.6777 * abs(peak) / 0.01, rel=2e-3)


def test_row_by_row_rebuilds_rows(tmp_path):
    table = placement.read(write(tmp_path / "mirrored.txt", mirrored()))
    rows = placement.row_by_row(table)
    expected = placement.read(write(tmp_path / "rows.txt", rows_in_order()))
    assert placement.inl(rows, "y") == pytest.approx(placement.inl(expected, "y"), rel=1e-9)
    assert placement.inl(rows, "x") == pytest.approx(placement.inl(expected, "x"), rel=1e-9)


@pytest.mark.parametrize("gradient", ["x", "y"])
def test_mirrored_cancels_linear(tmp_path, gradient):
    table = placement.read(write(tmp_path / "mirrored.txt", mirrored()))
    found = placement.inl(table, gradient)
    print(f"mirrored, {gradient} gradient: {found:.5f} LSB")
    assert found < 0.002


def test_gradient_signs(tmp_path):
    table = placement.read(write(tmp_path / "rows.txt", rows_in_order()))
    units = table[table[:, 4] >= 0]
    for gradient, axis in (("x", 2), ("y", 3)):
        errors = placement.errors(table, gradient, 0.01)
        assert errors[np.argmax(units[:, axis])] == pytest.approx(0.01)
        assert errors[np.argmin(units[:, axis])] == pytest.approx(-0.01)
    quadratic = placement.errors(table, "quadratic", 0.01)
    assert quadratic.max() == pytest.approx(0.01)
    assert quadratic.min() < 0.0005


# Broken inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(placement.PlacementError, match="cannot read"):
        placement.read(tmp_path / "absent.placement")


def test_garbled_line_fails():
    with pytest.raises(placement.PlacementError, match="unparsed line"):
        placement.read(CASES / "placement_garbled.txt")


def test_missing_unit_fails(tmp_path):
    cells = rows_in_order()
    cells[(3, 0)] = -1
    with pytest.raises(placement.PlacementError, match="c0 has 7 units"):
        placement.read(write(tmp_path / "short.txt", cells))


def test_repeated_position_fails(tmp_path):
    path = write(tmp_path / "rows.txt", rows_in_order())
    path.write_text(path.read_text() + "0 0 0.000 0.000 dummy\n")
    with pytest.raises(placement.PlacementError, match="placed twice"):
        placement.read(path)


def test_command_fails_on_garbled_file():
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "placement.py"),
                          str(CASES / "placement_garbled.txt")], capture_output=True, text=True)
    print(run.stderr)
    assert run.returncode == 1
    assert "FAIL" in run.stderr
    assert run.stdout == ""
