"""Deck assembly and run tests"""
import re
import shutil
from pathlib import Path

import pytest

from tekwake import ngspice, static
from tekwake.array import CELLS

ROOT = Path(__file__).resolve().parents[1]


# Metered core keeps the device order
def test_metered_core_matches_the_core():
    text = (ROOT / "spice/dac_core.spice").read_text()
    metered = ngspice.metered_core(text)
    assert metered.startswith("* dac_core_metered: generated")
    instances = [line.split()[0] for line in text.split("\n") if line.lower().startswith("x")]
    kept = [line.split()[0] for line in metered.split("\n") if line.lower().startswith("x")]
    assert kept == instances
    for index in range(CELLS):
        assert re.search(rf"(?m)^vp{index} outp p{index} 0$", metered)
        assert re.search(rf"(?m)^vn{index} outn n{index} 0$", metered)
    assert "vloadp loadp outp 0" in metered and "vloadn loadn outn 0" in metered


def test_metered_core_needs_every_slice():
    text = (ROOT / "spice/dac_core.spice").read_text()
    with pytest.raises(ngspice.NgspiceError, match="slices"):
        ngspice.metered_core(re.sub(r"(?m)^xslice33 .*\n", "", text))
    with pytest.raises(ngspice.NgspiceError, match="no subcircuit"):
        ngspice.metered_core(text.replace(".subckt dac_core ", ".subckt other_core "))


# Whole-core deck reduced to the check codes
def test_core_check_deck_steps_the_code_list():
    text = (ROOT / "benches/static_core.sp").read_text()
    reduced = ngspice.core_check_deck(text, static.CHECK_CODES)
    assert ngspice.CORE_SWEEP not in reduced
    assert f"dc vindex 0 {len(static.CHECK_CODES) - 1} 1" in reduced
    table = re.search(r"pwl\(v\(index\), ([^)]*)\)", reduced)[1].split(", ")
    assert [int(value) for value in table[1::2]] == static.CHECK_CODES
    assert [int(value) for value in table[0::2]] == list(range(len(static.CHECK_CODES)))


def test_core_check_deck_needs_its_markers():
    with pytest.raises(ngspice.NgspiceError):
        ngspice.core_check_deck("* deck\nvcode code vss 0\n.end\n", static.CHECK_CODES)


# Deck assembly as signoff runs it
def test_assemble_drops_supplied_cells_and_puts_parameters_last(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_tt\n.param vdd=1.14\n.param vddd=1.14\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dac_array a b\n.ends dac_array\n")
    text = ngspice.assemble(static.CELLS_DECK, header, netlist)
    assert "dac_array.spice" not in text
    assert str(ROOT / "benches/include/supply.spice") in text
    assert text.rstrip().endswith(".param vddd=1.14\n.end")
    assert text.index(".param vdd=1.2 vddd=1.2") < text.index(".param vdd=1.14")


def test_assemble_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include nowhere.spice\n.end\n")
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(ngspice.NgspiceError, match="missing"):
        ngspice.assemble(deck, tmp_path / "header.spice", tmp_path / "cells.spice")


# Runs and their printed values
def test_run_reads_a_printed_value(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\n"
                    "let vb = v(b)\nprint vb\n.endc\n.end\n")
    text = ngspice.run(deck)
    assert ngspice.read_prints(text, ["vb"]) == {"vb": pytest.approx(0.9, abs=1e-9)}
    assert (tmp_path / "divider.log").is_file()


def test_run_fails_on_a_printed_error(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\n.include nowhere.spice\nv1 a 0 1.2\nr1 a 0 1k\n.control\nop\n"
                    ".endc\n.end\n")
    with pytest.raises(ngspice.NgspiceError, match="ngspice failed on broken.sp"):
        ngspice.run(deck)


@pytest.mark.parametrize("output, message", [
    ("vb = 0.9\n", "no value for va"),
    ("va = garbage\n", "printed 'garbage'"),
    ("va = nan\n", "printed 'nan'"),
])
def test_read_prints_refuses_a_missing_or_garbled_value(output, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.read_prints(output, ["va"])
