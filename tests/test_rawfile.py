"""Raw file reader tests"""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tekwake.rawfile import RawError, read

CASES = Path(__file__).resolve().parent / "cases"


def sample(raw_writer, path, binary=True):
    vectors = {"time": np.linspace(0, 1e-9, 11), "V(OUTP)": np.arange(11.0),
               "v(outn)": -np.arange(11.0)}
    raw_writer(path, "Transient Analysis", vectors, binary)
    return path


def ngspice(folder, deck):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    shutil.copy(CASES / deck, folder / "deck.sp")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


# Reading

@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(raw_writer, tmp_path, binary):
    plot = read(sample(raw_writer, tmp_path / "a.raw", binary))
    assert plot.names == ["time", "v(outp)", "v(outn)"]
    assert plot.plotname == "Transient Analysis"
    assert plot["V(outp)"] == pytest.approx(np.arange(11.0))
    assert plot["v(outn)"][-1] == -10.0
    assert len(plot) == 11
    with pytest.raises(RawError, match="no vector v\\(clk\\)"):
        plot["v(clk)"]


# Damaged files

def damage(path, old, new):
    path.write_bytes(path.read_bytes().replace(old, new, 1))


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 11", b"No. Points: 1x", "not a positive count"),
    (b"No. Points: 11", b"No. Points: 12", "data bytes"),
    (b"No. Points: 11", b"No. Points: 0", "not a positive count"),
    (b"No. Variables: 3", b"No. Variables: 4", "3 variables listed"),
    (b"No. Variables: 3\n", b"", "lacks no. variables"),
    (b"Plotname: Transient Analysis\n", b"", "lacks plotname"),
    (b"Flags: real", b"Flags: complex", "only real"),
    (b"Flags: real", b"Flgs: real", "unparsed header line"),
    (b"\t1\tV(OUTP)", b"\t1\tV(OUTN)", "repeated"),
    (b"\t2\tv(outn)", b"\t3\tv(outn)", "unparsed variable line"),
    (b"Binary:\n", b"Bin:\n", "unparsed header line"),
])
def test_garbled_header_fails(raw_writer, tmp_path, old, new, message):
    path = sample(raw_writer, tmp_path / "a.raw")
    damage(path, old, new)
    with pytest.raises(RawError, match=message):
        read(path)


@pytest.mark.parametrize("cut", [1, 8, 100])
def test_truncated_fails(raw_writer, tmp_path, cut):
    path = sample(raw_writer, tmp_path / "a.raw")
    path.write_bytes(path.read_bytes()[:-cut])
    with pytest.raises(RawError):
        read(path)


def test_cut_in_header_fails(raw_writer, tmp_path):
    path = sample(raw_writer, tmp_path / "a.raw")
    path.write_bytes(path.read_bytes()[:120])
    with pytest.raises(RawError, match="no Binary"):
        read(path)


def test_extra_bytes_fail(raw_writer, tmp_path):
    path = sample(raw_writer, tmp_path / "a.raw")
    path.write_bytes(path.read_bytes() + bytes(8))
    with pytest.raises(RawError, match="data bytes"):
        read(path)


def test_nan_fails(raw_writer, tmp_path):
    vectors = {"time": np.linspace(0, 1, 4), "v(out)": np.array([0, np.nan, 1, 2])}
    raw_writer(tmp_path / "a.raw", "Transient Analysis", vectors)
    with pytest.raises(RawError, match="NaN"):
        read(tmp_path / "a.raw")


def test_ascii_garbled_fails(raw_writer, tmp_path):
    path = sample(raw_writer, tmp_path / "a.raw", binary=False)
    text = path.read_text()
    path.write_text(text.replace("1.000000000000000e+00", "1.0000oo", 1))
    with pytest.raises(RawError, match="unparsed value"):
        read(path)
    path.write_text(text[:-40])
    with pytest.raises(RawError, match="values, expected"):
        read(path)


@pytest.mark.parametrize("content", [None, b"", b"not a raw file\n"])
def test_missing_or_empty_fails(tmp_path, content):
    path = tmp_path / "a.raw"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(RawError):
        read(path)


# Files written by ngspice

def test_ngspice_dc_sweep(tmp_path):
    ngspice(tmp_path, "ngspice_ramp.sp")
    codes = np.arange(256.0)
    for name in ("dc.raw", "dc_ascii.raw"):
        plot = read(tmp_path / name)
        print(f"{name}: {plot.plotname}, {plot.names}")
        assert plot.plotname == "DC transfer characteristic"
        assert plot.names == ["v(v-sweep)", "v(outp)", "v(outn)"]
        assert plot["v(v-sweep)"] == pytest.approx(codes, abs=1e-9)
        assert plot["v(outp)"] == pytest.approx(1.1 + 0.4e-3 * codes, abs=1e-9)
        assert plot["v(outn)"] == pytest.approx(1.2 - 0.4e-3 * codes, abs=1e-9)


def test_ngspice_transient(tmp_path):
    ngspice(tmp_path, "ngspice_clock.sp")
    plot = read(tmp_path / "tran.raw")
    time = plot["time"]
    assert plot.names == ["time", "v(clk)", "v(out)"]
    assert time[0] == 0 and time[-1] == pytest.approx(60e-9, rel=1e-9)
    assert np.interp(22.3e-9, time, plot["v(clk)"]) == pytest.approx(1.2, abs=1e-6)
    assert np.interp(20e-9, time, plot["v(out)"]) == pytest.approx(0.0, abs=1e-6)
