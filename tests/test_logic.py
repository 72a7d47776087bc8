# Decoder logic bench

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic" / "run_bench.sh"
RTL = ROOT / "rtl" / "dac_decoder.sv"
NETLIST = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "dac_decoder" / "base" / "6_final.v"


def bench_failures(text):
    found = re.findall(r"^failures = (\S+)$", text, flags=re.MULTILINE)
    if len(found) != 1 or not found[0].isdigit():
        raise ValueError(f"expected one line 'failures = N', found {found}")
    return int(found[0])


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        assert model.is_file(), f"{model} is missing (is PDK_ROOT set?)"
    return models


def routed_netlist():
    assert NETLIST.is_file(), f"{NETLIST} is missing, run 'make logic' first"
    return NETLIST


def run_bench(rtl, out, models=()):
    print(f"running the decoder bench on {rtl}")
    result = subprocess.run(["sh", str(BENCH), str(rtl), str(out), *map(str, models)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, "the bench did not compile or run"
    return result.stdout


def slipped_copy(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text
    copy = tmp_path / "dac_decoder.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_tools_present():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"


def test_bench_passes():
    output = run_bench(RTL, ROOT / "build" / "logic" / "bench")
    assert "exhaustive: 512 codes" in output
    assert "reset: asserted during operation" in output
    assert bench_failures(output) == 0


def test_bench_catches_short_binary_path(tmp_path):
    copy = slipped_copy(tmp_path, "bin   <= code_q[2:0];", "bin   <= code[2:0];")
    assert bench_failures(run_bench(copy, tmp_path)) > 0


def test_bench_catches_unknown_output_after_reset(tmp_path):
    copy = slipped_copy(tmp_path, "            therm <= 31'h0000_ffff;\n", "")
    output = run_bench(copy, tmp_path)
    assert "unknown output" in output
    assert bench_failures(output) > 0


@pytest.mark.parametrize("text", [
    "",
    "exhaustive: 512 codes\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 0\nfailures = 0\n",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(ValueError):
        bench_failures(text)


def test_count_is_read():
    assert bench_failures("random: 1000 codes\nfailures = 12\n") == 12


def test_bench_passes_on_routed_netlist(tmp_path):
    output = run_bench(routed_netlist(), tmp_path, cell_models())
    assert "with the cell models" in output
    assert "reset: asserted during operation" in output
    assert bench_failures(output) == 0


def test_bench_catches_swapped_outputs_in_netlist(tmp_path):
    text = routed_netlist().read_text()
    drivers = re.findall(r"\.\w+\(therm\[[01]\]\)", text)
    assert len(drivers) == 2, f"expected one driver of each of therm[0] and therm[1], found {drivers}"
    swapped = re.sub(r"(\.\w+\(therm\[)([01])(\]\))",
                     lambda match: match[1] + str(1 - int(match[2])) + match[3], text)
    copy = tmp_path / "dac_decoder.v"
    copy.write_text(swapped)
    assert bench_failures(run_bench(copy, tmp_path, cell_models())) > 0
