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


# Power copy meters every block on vdda and the iref pin
def test_power_core_meters_every_block():
    text = (ROOT / "spice/dac_core.spice").read_text()
    powered = ngspice.power_core(text)
    assert powered.startswith("* dac_core with block ammeters: generated")
    instances = [line.split()[0] for line in text.split("\n") if line.lower().startswith("x")]
    kept = [line.split()[0] for line in powered.split("\n") if line.lower().startswith("x")]
    assert kept == instances
    core = re.search(r"(?ms)^\.subckt dac_core\b.*?^\.ends dac_core\b", powered)[0]
    elements = [line.split() for line in core.split("\n")[1:] if line.strip() and line[0] != "*"]
    on_vdda = [words[0] for words in elements if "vdda" in words[1:]]
    assert on_vdda == [f"vmeter_{block}" for block in ["drivers", "clkbuf", "array", "bias"]]
    on_iref = [words[0] for words in elements if "iref" in words[1:]]
    assert on_iref == ["vmeter_iref"]
    for block in ["drivers", "clkbuf", "array", "bias"]:
        assert re.search(rf"(?m)^vmeter_{block} vdda vdda_{block} 0$", core)
    assert re.search(r"(?m)^vmeter_iref iref iref_bias 0$", core)
    assert re.search(r"(?m)^xclk clk pd en clkd vdda_clkbuf vss dac_clkbuf$", core)
    assert re.search(r"(?m)^xbias iref_bias pd vbn vcas vdda_bias vss dac_bias$", core)
    assert re.search(r"(?m)^xload outp outn vdda_array vss dac_load$", core)
    assert len(re.findall(r"(?m)^xslice\d+ .* vdda_drivers vss dac_slice8$", core)) == CELLS - 3
    assert len(re.findall(r"(?m)^xslice\d+ .* vdda_drivers vss vbn dac_slice[421]$", core)) == 3


# Resistor stand-ins with unequal currents, one value a block
POWER_STUBS = """
.subckt dac_latch d en pd gp gn vdda vss
rleak vdda vss 1meg
.ends dac_latch
.subckt dac_switch cn gp gn outp outn vss
.ends dac_switch
.subckt dac_switch4 cn gp gn outp outn vdda vbn vss
.ends dac_switch4
.subckt dac_switch2 cn gp gn outp outn vdda vbn vss
.ends dac_switch2
.subckt dac_switch1 cn gp gn outp outn vdda vbn vss
.ends dac_switch1
.subckt dac_clkbuf clk pd en clkd vdda vss
rleak vdda vss 2meg
.ends dac_clkbuf
.subckt dac_load outp outn vdda vss
rleak vdda vss 3meg
.ends dac_load
.subckt dac_bias iref pd vbn vcas vdda vss
rleak vdda vss 4meg
riref iref vss 5meg
.ends dac_bias
"""


def test_power_core_ammeters_read_known_currents(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    core = ngspice.power_core((ROOT / "spice/dac_core.spice").read_text())
    array = re.search(r"(?m)^\.subckt dac_array .*$", (ROOT / "spice/dac_array.spice").read_text())[0]
    array += "\n.ends dac_array\n"
    ports = re.search(r"(?m)^\.subckt dac_core (.*)$", core)[1].split()
    nodes = " ".join({"vdda": "vdda", "vss": "0", "iref": "iref"}.get(port, "0") for port in ports)
    meters = ["drivers", "clkbuf", "array", "bias", "iref"]
    deck = tmp_path / "meters.sp"
    deck.write_text("* block ammeters on stand-ins\n" + core + array + POWER_STUBS +
                    f"vdda vdda 0 1.2\nviref iref 0 0.5\nxcore {nodes} dac_core\n.control\nop\n" +
                    "".join(f"let {name}_ua = i(v.xcore.vmeter_{name}) * 1e6\n" for name in meters) +
                    "let supply_ua = -i(vdda) * 1e6\n" +
                    f"print {' '.join(name + '_ua' for name in meters)} supply_ua\n.endc\n.end\n")
    values = ngspice.read_prints(ngspice.run(deck), [name + "_ua" for name in meters] + ["supply_ua"])
    print(values)
    expected = {"drivers_ua": CELLS * 1.2, "clkbuf_ua": 0.6, "array_ua": 0.4, "bias_ua": 0.3, "iref_ua": 0.1}
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-4), name
    assert values["supply_ua"] == pytest.approx(CELLS * 1.2 + 1.3, rel=1e-4)


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"(?m)^xslice33 .*\n", "", text), "metered blocks"),
    (lambda text: text.replace("cwen en vss 70f", "cwen en vdda 70f"), "outside a metered block"),
    (lambda text: text.replace("xload outp outn vdda vss", "xload outp outn vdda vdda"), "outside a metered block"),
    (lambda text: text.replace("xclk clk pd en clkd vdda vss", "xclk clk pd en clkd vddd vss"), "metered blocks"),
    (lambda text: text.replace(".subckt dac_core ", ".subckt other_core "), "no subcircuit"),
])
def test_power_core_refuses_a_garbled_core(change, message):
    text = (ROOT / "spice/dac_core.spice").read_text()
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.power_core(change(text))


def test_power_copy_of_a_missing_core_fails(tmp_path):
    target = tmp_path / "dac_core_power.spice"
    assert ngspice.main(["power", str(tmp_path / "dac_core.spice"), str(target)]) == 1
    assert not target.exists()
    (tmp_path / "dac_core.spice").write_text("")
    assert ngspice.main(["power", str(tmp_path / "dac_core.spice"), str(target)]) == 1
    assert not target.exists()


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
