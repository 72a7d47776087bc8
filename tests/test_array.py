"""Array linearity tests"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tekwake import array
from tekwake.array import ArrayError

ROOT = Path(__file__).resolve().parents[1]
UNIT = 2e-3 / 255
WEIGHTS = np.array([8] * 31 + [4, 2, 1], float)


def write_run(writer, folder, currents, names=None):
    names = names or [f"i(vm{index})" for index in range(len(currents))]
    vectors = {"v(vdda)": [1.2]}
    vectors.update({name: [value] for name, value in zip(names, currents)})
    writer(folder / array.RAW, "Operating Point", vectors)
    return folder


def run(folder):
    done = subprocess.run([sys.executable, "-m", "tekwake.array", "--dir", str(folder)],
                          capture_output=True, text=True, cwd=ROOT)
    print(done.stderr)
    return done


def loop_transfer(currents):
    # Sum the cells of each code one by one
    output = []
    for code in range(256):
        total = sum(currents[cell] for cell in range(code >> 3))
        total += currents[31] * ((code >> 2) & 1) + currents[32] * ((code >> 1) & 1) + currents[33] * (code & 1)
        output.append(total)
    return np.array(output)


# Known answers

def test_ideal_cells_are_linear():
    inl, dnl, span = array.linearity(WEIGHTS * UNIT)
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9
    assert span == pytest.approx(2e-3)


def test_missing_unit_gives_known_inl():
    currents = WEIGHTS * UNIT
    currents[5] -= UNIT
    inl, dnl, _ = array.linearity(currents)
    print(f"INL at 47 and 48: {inl[47]:.4f} {inl[48]:.4f}, DNL at 47: {dnl[47]:.4f}")
    assert inl[47] == pytest.approx(47 / 254)
    assert inl[48] == pytest.approx(-207 / 254)
    assert np.max(np.abs(inl)) == pytest.approx(207 / 254)
    assert dnl[47] == pytest.approx(-1)


def test_binary_bits_in_order():
    rng = np.random.default_rng(5)
    currents = WEIGHTS * UNIT * (1 + 0.01 * rng.standard_normal(34))
    assert np.allclose(array.transfer(currents), loop_transfer(currents), rtol=1e-12, atol=0)


@pytest.mark.parametrize("high, low", [(0.4, -0.7), (-0.7, 0.4)])
def test_worst_in_both_orders(raw_writer, tmp_path, high, low):
    currents = WEIGHTS * UNIT
    currents[3] += high * UNIT
    currents[20] += low * UNIT
    inl, _, _ = array.linearity(currents)
    expected = loop_transfer(currents)
    expected = np.max(np.abs(expected / (expected[-1] / 255) - np.arange(256)))
    done = run(write_run(raw_writer, tmp_path, currents))
    assert done.returncode == 0
    assert f"inl_lsb = {expected:.6g}" in done.stdout.splitlines()
    assert np.max(np.abs(inl)) == pytest.approx(expected)


def test_command_prints_figures(raw_writer, tmp_path):
    currents = WEIGHTS * UNIT
    currents[33] += 0.25 * UNIT
    done = run(write_run(raw_writer, tmp_path, currents))
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert done.returncode == 0
    assert set(figures) == {"inl_lsb", "dnl_lsb", "full_scale_ua"}
    assert float(figures["full_scale_ua"]) == pytest.approx(2000 * 255.25 / 255, rel=1e-5)
    assert float(figures["dnl_lsb"]) > 0.2


# Broken inputs

def test_half_full_scale_fails():
    with pytest.raises(ArrayError, match="full-scale current"):
        array.linearity(WEIGHTS * UNIT / 2)


def test_sourcing_cell_fails(raw_writer, tmp_path):
    currents = WEIGHTS * UNIT
    currents[7] = -currents[7]
    done = run(write_run(raw_writer, tmp_path, currents))
    assert done.returncode == 1
    assert "c7 sources" in done.stderr


def test_missing_raw_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 1
    assert "cannot read raw file" in done.stderr


def test_truncated_raw_fails(raw_writer, tmp_path):
    path = write_run(raw_writer, tmp_path, WEIGHTS * UNIT) / array.RAW
    path.write_bytes(path.read_bytes()[:-20])
    done = run(tmp_path)
    assert done.returncode == 1
    assert "data bytes" in done.stderr


def test_garbled_header_fails(raw_writer, tmp_path):
    path = write_run(raw_writer, tmp_path, WEIGHTS * UNIT) / array.RAW
    path.write_bytes(path.read_bytes().replace(b"No. Points: 1", b"No. Pints: 1"))
    done = run(tmp_path)
    assert done.returncode == 1
    assert "FAIL" in done.stderr


def test_missing_cell_fails(raw_writer, tmp_path):
    done = run(write_run(raw_writer, tmp_path, (WEIGHTS * UNIT)[:33]))
    assert done.returncode == 1
    assert "no vector i(vm33)" in done.stderr


def test_extra_current_fails(raw_writer, tmp_path):
    names = [f"i(vm{index})" for index in range(34)] + ["i(vcn)"]
    done = run(write_run(raw_writer, tmp_path, list(WEIGHTS * UNIT) + [2e-3], names))
    assert done.returncode == 1
    assert "i(vcn)" in done.stderr


def test_sweep_instead_of_point_fails(raw_writer, tmp_path):
    vectors = {"v(vdda)": [1.2, 1.2]}
    vectors.update({f"i(vm{index})": [value, value] for index, value in enumerate(WEIGHTS * UNIT)})
    raw_writer(tmp_path / array.RAW, "DC transfer characteristic", vectors)
    done = run(tmp_path)
    assert done.returncode == 1
    assert "expected one operating point" in done.stderr


# Common-node capacitance of the extracted array

def extracted(extra=""):
    lines = ["* dac_array, extracted by Magic", ".subckt dac_array c0 c1 vss"]
    lines += [f"C{index} c{index} vss {index + 1}f" for index in range(34)]
    lines += ["Cw0 c0 c1 2e-15", "Cw1 c33 c32 0.5f", "Cw2 c33 net_7 1.5e-15", "Cw3 vbn vss 9f", extra, ".ends"]
    return "\n".join(lines) + "\n"


def test_capacitance_sums_each_kind():
    table = array.cn_capacitance(extracted()) * 1e15
    assert table[0] == pytest.approx([1, 2, 0])
    assert table[1] == pytest.approx([2, 2, 0])
    assert table[33] == pytest.approx([34, 0.5, 1.5])
    assert table[32] == pytest.approx([33, 0.5, 0])
    assert table[5].sum() == pytest.approx(6)


def test_capacitance_command_prints_per_unit(tmp_path):
    path = tmp_path / "dac_array.spice"
    path.write_text(extracted())
    done = subprocess.run([sys.executable, "-m", "tekwake.array", "--extracted", str(path)],
                          capture_output=True, text=True, cwd=ROOT)
    print(done.stdout)
    rows = {line.split()[0]: line.split() for line in done.stdout.splitlines()[1:]}
    assert done.returncode == 0
    assert len(rows) == 34
    assert float(rows["c0"][-1]) == pytest.approx(3 / 8, abs=0.05)
    assert float(rows["c33"][-1]) == pytest.approx(36.0)


def test_capacitance_of_missing_cell_fails():
    text = "\n".join(line for line in extracted().splitlines() if not line.startswith("C20 "))
    with pytest.raises(ArrayError, match="no capacitance on c20"):
        array.cn_capacitance(text)


def test_garbled_capacitance_fails():
    with pytest.raises(ArrayError, match="unparsed capacitance"):
        array.cn_capacitance(extracted("Cw9 c3 c4 1.2x"))


def test_capacitance_of_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "tekwake.array", "--extracted", str(tmp_path / "none.spice")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "cannot read the extracted array" in done.stderr
