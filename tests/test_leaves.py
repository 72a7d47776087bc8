"""Leaf netlists against their references"""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/leaves"
LEAVES = ["dac_unit", "dac_switch", "dac_switch4", "dac_switch2", "dac_switch1", "dac_latch", "dac_clkbuf",
          "dac_load", "dac_bias"]


def significant(text):
    """Netlist lines without comments and blank lines."""
    return [line.rstrip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def differences(reference, generated):
    """(line number, reference line, generated line) for each line that differs."""
    ours, theirs = significant(reference), significant(generated)
    if not ours:
        raise ValueError("the reference holds no netlist line")
    found = [(index + 1, old, new) for index, (old, new) in enumerate(zip(ours, theirs)) if old != new]
    found += [(index + 1, ours[index] if index < len(ours) else "(none)",
               theirs[index] if index < len(theirs) else "(none)")
              for index in range(min(len(ours), len(theirs)), max(len(ours), len(theirs)))]
    return found


def netlist(cell, folder):
    """Run xschem on cells/CELL.sch as make netlists does, into folder."""
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    assert rcfile.is_file(), f"{rcfile} is missing"
    schematic = ROOT / "cells" / f"{cell}.sch"
    assert schematic.is_file(), f"{schematic} is missing"
    (Path.home() / ".xschem").mkdir(exist_ok=True)

    print(f"netlisting {schematic.relative_to(ROOT)}")
    done = subprocess.run([xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                           "--tcl", "set top_is_subckt 1; set undo_type memory",
                           "-o", str(folder), "-N", f"{cell}.spice", str(schematic)],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)
    output = folder / f"{cell}.spice"
    assert done.returncode == 0, f"xschem failed on {cell}:\n{done.stdout}{done.stderr}"
    assert output.is_file(), f"xschem wrote no netlist for {cell}:\n{done.stdout}{done.stderr}"
    return output.read_text()


@pytest.mark.parametrize("cell", LEAVES)
def test_netlist_matches_reference(cell, tmp_path):
    reference = CASES / f"{cell}.spice"
    assert reference.is_file(), f"{reference} is missing"
    generated = netlist(cell, tmp_path)
    found = differences(reference.read_text(), generated)
    for line, old, new in found:
        print(f"{cell} line {line}: reference '{old}', xschem '{new}'")
    assert not found, f"{cell}: {len(found)} netlist lines differ from {reference.relative_to(ROOT)}"
    print(f"{cell}: {len(significant(generated))} lines equal to the reference")


def test_every_leaf_is_covered():
    drawn = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))
    print(f"schematics: {' '.join(drawn)}")
    assert sorted(LEAVES) == drawn


def test_references_name_their_generator():
    for cell in LEAVES:
        first = (CASES / f"{cell}.spice").read_text().splitlines()[0]
        assert first.startswith("* Generated file") and "make netlists" in first, f"{cell}: {first}"


def test_comments_are_ignored():
    reference = (CASES / "dac_unit.spice").read_text()
    assert differences(reference, (CASES / "checks/comments_only.spice").read_text()) == []


def test_swapped_instances_differ():
    reference = (CASES / "dac_switch1.spice").read_text()
    found = differences(reference, (CASES / "checks/swapped_order.spice").read_text())
    print(f"swapped order: {found}")
    assert [line for line, _, _ in found] == [4, 5]
    assert found[0][1].startswith("XM3 ") and found[0][2].startswith("XM4 ")


def test_unnamed_node_differs():
    reference = (CASES / "dac_unit.spice").read_text()
    found = differences(reference, (CASES / "checks/unnamed_node.spice").read_text())
    assert [line for line, _, _ in found] == [2, 3]
    assert " net1 " in found[0][2]


def test_truncated_netlist_differs():
    reference = (CASES / "dac_unit.spice").read_text()
    found = differences(reference, (CASES / "checks/truncated.spice").read_text())
    assert found == [(3, "XM1 s vbn vss vss sg13_lv_nmos w=2.36u l=4.4u ng=1 m=1", "(none)"), (4, ".ends", "(none)")]


def test_empty_reference_fails():
    with pytest.raises(ValueError):
        differences("* only a comment\n", (CASES / "dac_unit.spice").read_text())
