"""Datasheet table tests"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "scripts/datasheet_tables.py")
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)


def run(folder, name, text):
    path = folder / name
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_last_printed_value_of_each_run(tmp_path):
    run(tmp_path, "sfdr/tt_sample_1", "sfdr_dbc = 60.5\nsettled_sfdr_dbc = 59\n")
    run(tmp_path, "sfdr/tt_sample_2", "sfdr_dbc = 1\nsfdr_dbc = 62.5\n")
    run(tmp_path, "sfdr/ff_hot_sample_1", "sfdr_dbc =  -4.5e+01 at= 1e-9\n")
    found = tables.values(tmp_path, "sfdr", "sfdr_dbc")
    assert list(found) == ["tt", "ff_hot"]
    assert np.array_equal(found["tt"], [60.5, 62.5])
    assert np.array_equal(found["ff_hot"], [-45.0])


def test_missing_figure_fails(tmp_path):
    run(tmp_path, "sfdr/tt_sample_1", "sfdr_dbc = 60.5\n")
    run(tmp_path, "sfdr/tt_sample_2", "settled_sfdr_dbc = 59\n")
    with pytest.raises(tables.TableError, match="no figure sfdr_dbc"):
        tables.values(tmp_path, "sfdr", "sfdr_dbc")


def test_garbled_figure_fails(tmp_path):
    run(tmp_path, "step/tt", "settle_ns = one\n")
    with pytest.raises(tables.TableError, match="no figure settle_ns"):
        tables.values(tmp_path, "step", "settle_ns")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(tables.TableError, match="holds no run"):
        tables.values(tmp_path, "step", "settle_ns")
