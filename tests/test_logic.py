# Decoder logic bench

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic" / "run_bench.sh"
RTL = ROOT / "rtl" / "dac_decoder.sv"


def bench_failures(text):
    found = re.findall(r"^failures = (\S+)$", text, flags=re.MULTILINE)
    if len(found) != 1 or not found[0].isdigit():
        raise ValueError(f"expected one line 'failures = N', found {found}")
    return int(found[0])


def run_bench(rtl, out):
    print(f"running the decoder bench on {rtl}")
    result = subprocess.run(["sh", str(BENCH), str(rtl), str(out)], cwd=ROOT,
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
