"""Measurement tests"""
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tekwake import measure, patterns, post
from tekwake.measure import MeasureError
from tekwake.rawfile import read

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests" / "cases").glob("*.toml"))
LSB = 0.2 / 255
NS = 1e-9


def ramp(span=0.2):
    codes = np.arange(256.0)
    return codes, span * (codes / 255 - 0.5)


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line)
        assert match, f"unparsed figure line {line!r}"
        found[match[1]] = float(match[2])
    return found


# Static linearity

def test_static_missing_code():
    codes, vdiff = ramp()
    vdiff[100:] -= LSB
    result = measure.static(codes, vdiff)
    print(f"DNL at gap {result.dnl[99]:.4f}, INL {result.inl[99]:.4f} and {result.inl[100]:.4f}")
    assert result.dnl[99] == pytest.approx(-1, abs=1e-9)
    assert result.dnl[98] == pytest.approx(1 / 254, abs=1e-9)
    assert result.inl[99] == pytest.approx(99 / 254, abs=1e-9)
    assert result.inl[100] == pytest.approx(-155 / 254, abs=1e-9)
    assert result.inl_lsb == pytest.approx(155 / 254, abs=1e-9)
    assert result.dnl_lsb == pytest.approx(1, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.3, -0.45), (-0.45, 0.3)])
def test_static_worst_in_both_orders(low, high):
    codes, vdiff = ramp()
    vdiff[40] += low * LSB
    vdiff[200] += high * LSB
    result = measure.static(codes, vdiff)
    assert result.inl[40] == pytest.approx(low, abs=1e-9)
    assert result.inl[200] == pytest.approx(high, abs=1e-9)
    assert result.dnl[39] == pytest.approx(low, abs=1e-9)
    assert result.dnl[199] == pytest.approx(high, abs=1e-9)
    assert result.inl_lsb == pytest.approx(0.45, abs=1e-9)
    assert result.dnl_lsb == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("span, message", [(-0.2, "swapped"), (0.1, "outside"), (0.4, "outside"),
                                           (0.169, "outside"), (0.231, "outside")])
def test_span_outside_fails(span, message):
    codes, vdiff = ramp(span)
    with pytest.raises(MeasureError, match=message):
        measure.static(codes, vdiff)


@pytest.mark.parametrize("span", [0.171, 0.2, 0.229])
def test_span_inside_passes(span):
    assert measure.check_span(span) == span


@pytest.mark.parametrize("cut", [slice(0, 201), slice(0, 255), slice(1, 256)])
def test_static_short_sweep_fails(cut):
    codes, vdiff = ramp()
    with pytest.raises(MeasureError, match="expected 256"):
        measure.static(codes[cut], vdiff[cut])


def test_static_codes_out_of_order_fail():
    codes, vdiff = ramp()
    codes[[10, 11]] = codes[[11, 10]]
    with pytest.raises(MeasureError, match="in order"):
        measure.static(codes, vdiff)


# Record checks

def test_stop_time():
    time = np.linspace(0, 120 * NS, 1201)
    measure.check_stop(time, 120 * NS)
    with pytest.raises(MeasureError, match="ends at 100.000 ns"):
        measure.check_stop(time[:1001], 120 * NS)
    with pytest.raises(MeasureError, match="from 0"):
        measure.check_stop(time[1:], 120 * NS)


# Edges and readings

def test_crossings_known_times():
    time = np.linspace(0, 10, 1001)
    wave = np.interp(time, [0, 2, 6, 8], [0, 1, 1, 0])
    rising = measure.crossings(time, wave, 0.25, falling=False)
    falling = measure.crossings(time, wave, 0.25, falling=True)
    assert rising == pytest.approx([0.5], abs=1e-9)
    assert falling == pytest.approx([7.5], abs=1e-9)


def test_edges_at_half_swing():
    time = np.linspace(0, 10 * NS, 1001)
    wave = np.interp(time, [0, 2 * NS, 6 * NS, 8 * NS], [0.2, 1.0, 1.0, 0.2])
    assert measure.edges(time, wave, True) == pytest.approx([7 * NS], abs=1e-15)
    with pytest.raises(MeasureError, match="no logic edges"):
        measure.edges(time, np.full_like(time, 0.6))


def test_edge_grid():
    origin, period = 22.5 * NS, 5 * NS
    found = origin + period * np.arange(10) + 0.05 * NS
    assert list(measure.edge_grid(found, origin, period, 0.5 * NS)) == list(range(10))
    assert list(measure.edge_grid(found - 2 * period, origin, period, 0.5 * NS))[0] == -2
    with pytest.raises(MeasureError, match="off its nominal"):
        measure.edge_grid(found + period / 2, origin, period, 0.5 * NS)
    with pytest.raises(MeasureError, match="misses or repeats"):
        measure.edge_grid(np.delete(found, 4), origin, period, 0.5 * NS)
    with pytest.raises(MeasureError, match="misses or repeats"):
        measure.edge_grid(np.sort(np.append(found, found[4] + 0.01 * NS)), origin, period, 0.5 * NS)
    with pytest.raises(MeasureError, match="no edges"):
        measure.edge_grid(np.array([]), origin, period, 0.5 * NS)


def test_readings_before_edge():
    time = np.linspace(0, 20 * NS, 2001)
    wave = np.where(time < 10 * NS, 1.0, 2.0) + time / NS * 1e-3
    values = measure.readings(time, wave, [10 * NS, 15 * NS])
    assert values == pytest.approx([1.0099, 2.0149], abs=1e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.readings(time, wave, [25 * NS])


# Settling

def step(tau=0.3 * NS, final=1.0, rising=True):
    time = np.linspace(-1 * NS, 5 * NS, 6001)
    decay = np.where(time < 0, 1.0, np.exp(-np.maximum(time, 0) / tau))
    return time, final * (1 - decay) if rising else final * decay


@pytest.mark.parametrize("rising", [True, False])
def test_settle_known_time(rising):
    time, wave = step(rising=rising)
    final = 1.0 if rising else 0.0
    assert measure.settle(time, wave, 0.0, 4.9 * NS, final, 0.01) == pytest.approx(
        0.3 * NS * np.log(100), abs=1e-13)


@pytest.mark.parametrize("kick", [0.05, -0.05])
def test_settle_takes_last_exit(kick):
    time, wave = step()
    wave[(time >= 3.0 * NS) & (time < 3.2 * NS)] += kick
    settled = measure.settle(time, wave, 0.0, 4.9 * NS, 1.0, 0.01)
    assert 3.19 * NS < settled < 3.21 * NS


def test_settle_failures():
    time, wave = step()
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle(time, wave, 0.0, 1.0 * NS, 1.0, 0.01)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle(time, wave, 0.0, 4.9 * NS, 1.1, 0.01)
    with pytest.raises(MeasureError, match="no step"):
        measure.settle(time, wave, 2.5 * NS, 4.9 * NS, 1.0, 0.01)


# Kick above vdda

@pytest.mark.parametrize("lift_p, lift_n", [(0.03, 0.02), (0.02, 0.03)])
def test_kick_either_output(lift_p, lift_n):
    time = np.linspace(0, 10 * NS, 1001)
    supply = np.full_like(time, 1.2)
    outp = 1.2 - 0.1 + np.where((time > 2 * NS) & (time < 2.2 * NS), 0.1 + lift_p, 0.0)
    outn = 1.2 + np.where((time > 3 * NS) & (time < 3.2 * NS), lift_n, 0.0)
    assert measure.kick(time, outp, outn, supply, 1 * NS, 5 * NS) == pytest.approx(0.03, abs=1e-12)
    assert measure.kick(time, outp, outn, supply, 2.5 * NS, 5 * NS) == pytest.approx(lift_n, abs=1e-12)


def test_kick_below_supply_and_window():
    time = np.linspace(0, 10 * NS, 1001)
    supply = np.full_like(time, 1.14)
    outp = np.full_like(time, 1.04)
    outn = np.where(time < 6 * NS, 1.13, 1.2)
    assert measure.kick(time, outp, outn, supply, 1 * NS, 5 * NS) == pytest.approx(-0.01, abs=1e-12)
    with pytest.raises(MeasureError, match="fewer than two samples"):
        measure.kick(time, outp, outn, supply, 1 * NS, 1.005 * NS)


# Function error

@pytest.mark.parametrize("low, high", [(0.3, -0.45), (-0.45, 0.3)])
def test_endpoint_error_in_both_orders(low, high):
    codes = np.array([0, 255, 100, 175, 31])
    values = 0.2 * (codes / 255 - 0.5) + np.array([0, 0, low, high, 0]) * LSB
    error, worst, span = measure.endpoint_error(codes, values)
    assert error == pytest.approx([0, 0, low, high, 0], abs=1e-9)
    assert worst == pytest.approx(0.45, abs=1e-9)
    assert span == pytest.approx(0.2, abs=1e-12)


def test_endpoint_error_failures():
    codes = np.array([0, 255, 100])
    values = 0.2 * (codes / 255 - 0.5)
    with pytest.raises(MeasureError, match="swapped"):
        measure.endpoint_error(codes, -values)
    with pytest.raises(MeasureError, match="outside"):
        measure.endpoint_error(codes, values / 2)
    with pytest.raises(MeasureError, match="lacks code 0"):
        measure.endpoint_error(codes[1:], values[1:])


# Wake

def levels(code, scale=1.0):
    return 1.2 - 50 * 2e-3 / 255 * (255 - code) * scale, 1.2 - 50 * 2e-3 / 255 * code * scale


def test_reference():
    ref = measure.reference(levels(0), levels(255), levels(128))
    assert ref.lsb_p == pytest.approx(0.1 / 255, rel=1e-9)
    assert ref.lsb_n == pytest.approx(0.1 / 255, rel=1e-9)
    assert (ref.mid_p, ref.mid_n) == pytest.approx(levels(128), abs=1e-12)
    with pytest.raises(MeasureError, match="swapped"):
        measure.reference(levels(255), levels(0), levels(128))
    with pytest.raises(MeasureError, match="outside"):
        measure.reference(levels(0, 0.5), levels(255, 0.5), levels(128, 0.5))


def test_release():
    time = np.linspace(0, 400 * NS, 4001)
    pd = np.interp(time, [0, 200 * NS, 200.1 * NS], [1.2, 1.2, 0.0])
    assert measure.release(time, pd) == pytest.approx(200.05 * NS, abs=1e-15)
    with pytest.raises(MeasureError, match="falls 2 times"):
        measure.release(time, np.interp(time, [0, 100 * NS, 101 * NS, 150 * NS, 151 * NS, 200 * NS,
                                               201 * NS], [1.2, 1.2, 0, 0, 1.2, 1.2, 0]))
    with pytest.raises(MeasureError, match="no logic edges"):
        measure.release(time, np.full_like(time, 1.2))


def wake_readings(tau_p, tau_n, scale=1.0, stop=1500 * NS):
    instants = 22.4 * NS + 5 * NS * np.arange(296)
    since = np.maximum(instants - 201 * NS, 0)
    mid_p, mid_n = levels(128)
    lsb = 0.1 / 255
    outp = mid_p + 127 * lsb * np.exp(-since / tau_p) + (1 - scale) * 127 * lsb
    outn = mid_n + 128 * lsb * np.exp(-since / tau_n) + (1 - scale) * 128 * lsb
    return instants, outp, outn, measure.reference(levels(0), levels(255), levels(128))


@pytest.mark.parametrize("tau_p, tau_n", [(60 * NS, 40 * NS), (40 * NS, 60 * NS)])
def test_wake_worst_output_in_both_orders(tau_p, tau_n):
    instants, outp, outn, ref = wake_readings(tau_p, tau_n)
    result = measure.wake(instants, outp, outn, 201 * NS, ref, 1500 * NS)
    assert result.wake == pytest.approx(336.4 * NS, abs=1e-12)


def test_wake_failures():
    instants, outp, outn, ref = wake_readings(50 * NS, 50 * NS, scale=0.6)
    with pytest.raises(MeasureError, match="never woke"):
        measure.wake(instants, outp, outn, 201 * NS, ref, 1500 * NS)
    instants, outp, outn, ref = wake_readings(230 * NS, 230 * NS)
    with pytest.raises(MeasureError, match="drift"):
        measure.wake(instants, outp, outn, 201 * NS, ref, 1500 * NS)
    with pytest.raises(MeasureError, match="no reading after"):
        measure.wake(instants, outp, outn, 2000 * NS, ref, 1500 * NS)


def boost_record(ends_ns, peak_mv):
    time = np.linspace(0, 300 * NS, 3001)
    corners, levels = [29.95 * NS, 30.05 * NS], [1.2, 0.0]
    for number, end in enumerate(ends_ns):
        if number:
            corners += [(end - 30) * NS, (end - 29.9) * NS]
            levels += [1.2, 0.0]
        corners += [(end - 0.05) * NS, (end + 0.05) * NS]
        levels += [0.0, 1.2]
    kick = np.interp(time, corners, levels)
    vbn = np.interp(time, [30 * NS, ends_ns[0] * NS, 300 * NS],
                    [0.0, 0.5 + peak_mv * 1e-3, 0.5])
    return time, vbn, kick


@pytest.mark.parametrize("peak_mv", [12.0, -7.0])
def test_boost_error_sign(peak_mv):
    time, vbn, kick = boost_record([60], peak_mv)
    error = measure.boost_error(time, vbn, kick, 30.05 * NS, 0.5)
    assert error == pytest.approx(peak_mv * 1e-3, abs=1e-6)


def test_boost_error_failures():
    time, vbn, kick = boost_record([60, 150], 10.0)
    with pytest.raises(MeasureError, match="rises 2 times"):
        measure.boost_error(time, vbn, kick, 30.05 * NS, 0.5)
    time, vbn, kick = boost_record([60], 10.0)
    with pytest.raises(MeasureError, match="rises 0 times"):
        measure.boost_error(time, vbn, kick, 100 * NS, 0.5)
    with pytest.raises(MeasureError, match="no logic edges"):
        measure.boost_error(time, vbn, np.full_like(time, 1.2), 30.05 * NS, 0.5)


# Cases through the post script

def test_cases_present():
    names = {path.stem for path in CASES}
    needed = {"static_missing_code", "static_swapped", "static_half_span", "static_cut_short",
              "step_cut_short", "wake_cut_short", "wake_known", "step_late_kick",
              "static_truncated", "static_garbled_header"}
    assert needed <= names, f"missing cases {sorted(needed - names)}"


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_case(path, synth, tmp_path, capsys):
    case = load(path)
    folder = synth["build"](case, tmp_path / path.stem)
    code = post.main([case["bench"], "--dir", str(folder)])
    out, err = capsys.readouterr()
    print(err)
    expect = dict(case["expect"])
    if "fails" in expect:
        assert code != 0 and out == ""
        assert expect["fails"] in err.lower()
        return
    assert code == 0, err
    found = figures(out)
    tolerance = expect.pop("tolerance")
    for name, value in expect.items():
        assert found[name] == pytest.approx(value, abs=tolerance), name


def test_command_line(synth, tmp_path):
    good = synth["build"](load(ROOT / "tests/cases/static_missing_code.toml"), tmp_path / "good")
    bad = synth["build"](load(ROOT / "tests/cases/static_truncated.toml"), tmp_path / "bad")
    command = [sys.executable, "-m", "tekwake.post", "static"]
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(good))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["dnl_lsb"] == pytest.approx(1.0, abs=1e-4)

    # Check failures reach the exit status
    result = subprocess.run(command + ["--dir", str(bad)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "FAIL" in result.stderr and result.stdout == ""
    environment.pop("SIGNOFF_DIR")
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def test_ngspice_static(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    shutil.copy(ROOT / "tests/cases/ngspice_static.sp", tmp_path / "run.sp")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert post.main(["static", "--dir", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["dnl_lsb"] == pytest.approx(1, abs=1e-4)
    assert found["inl_lsb"] == pytest.approx(155 / 254, abs=1e-4)
    plot = read(tmp_path / "static.raw")
    result = measure.static(plot["v(v-sweep)"], plot["v(outp)"] - plot["v(outn)"])
    assert result.dnl[99] == pytest.approx(-1, abs=1e-4)


def test_explicit_expectations(synth, tmp_path):
    case = load(ROOT / "tests/cases/static_missing_deck.toml")
    folder = synth["build"](case, tmp_path / "nodeck")
    assert post.main(["static", "--dir", str(folder), "--sweep", "vcode 0 255 1"]) == 0
    assert post.main(["static", "--dir", str(folder), "--sweep", "vcode 0 200 1"]) != 0
    step = load(ROOT / "tests/cases/step_known.toml")
    step.pop("deck")
    folder = synth["build"](step, tmp_path / "nostep")
    assert post.main(["step", "--dir", str(folder)]) != 0
    assert post.main(["step", "--dir", str(folder), "--stop", "75n"]) == 0
    assert post.main(["step", "--dir", str(folder), "--stop", "80n"]) != 0


@pytest.mark.parametrize("text, value", [("1.5u", 1.5e-6), ("120n", 1.2e-7), ("10ps", 1e-11),
                                         ("1meg", 1e6), ("2e-9", 2e-9), ("3", 3.0), ("1ms", 1e-3)])
def test_spice_number(text, value):
    assert post.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{tstop}", "1.5x9", "", "n"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(post.PostError):
        post.spice_number(text)


def test_deck_analyses(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* title .tran 1 2\n.tran 10p\n+ 1.5u ; stop\n.control\ntran 1p 2n\n"
                    "dc vcode 0 255 1\n.endc\n* .dc vother 0 1 1\n.end\n")
    assert post.analyses(deck, "tran") == [["10p", "1.5u"], ["1p", "2n"]]
    assert post.analyses(deck, "dc") == [["vcode", "0", "255", "1"]]
    with pytest.raises(post.PostError, match="expected 1 transient stop times, found 2"):
        post.expected_stop(tmp_path, None)
    assert post.expected_stops(tmp_path, None, 2) == [pytest.approx(1.5e-6), pytest.approx(2e-9)]


# Stop times that a deck takes from its pattern include

def test_stop_from_pattern_include(tmp_path):
    (tmp_path / "patterns").mkdir()
    (tmp_path / "patterns/step.inc").write_text(
        "* Generated\n.param pattern_t0=20n pattern_period=5n\n.param pattern_stop=75n\n"
        ".csparam pattern_stop={pattern_stop}\n")
    deck = tmp_path / "run.sp"
    deck.write_text("* step bench\n.include patterns/step.inc\n.control\n"
                    "tran 200p $&pattern_stop\n.endc\n.end\n")
    assert post.expected_stop(tmp_path, None) == pytest.approx(75e-9)

    # So does a deck with the include written into it, as signoff runs it
    deck.write_text("* step bench\n.param pattern_stop=75n\n.csparam pattern_stop={pattern_stop}\n"
                    ".control\ntran 200p $&pattern_stop\n.endc\n.end\n")
    assert post.expected_stop(tmp_path, None) == pytest.approx(75e-9)

    # A name that no include sets fails
    deck.write_text("* step bench\n.include patterns/step.inc\n.control\n"
                    "tran 200p $&pattern_end\n.endc\n.end\n")
    with pytest.raises(post.PostError, match="no pattern include sets"):
        post.expected_stop(tmp_path, None)

    # So does a missing include
    deck.write_text("* step bench\n.include patterns/absent.inc\n.control\n"
                    "tran 200p $&pattern_stop\n.endc\n.end\n")
    with pytest.raises(post.PostError, match="cannot read the deck's include"):
        post.expected_stop(tmp_path, None)


def test_committed_decks_take_their_stop_from_the_generator():
    for bench, name in (("step", "step"), ("function", "function"), ("agree", "ramp"),
                        ("power", "power")):
        stops = [post.spice_number(tokens[1])
                 for tokens in post.analyses(ROOT / f"benches/{bench}.sp", "tran")]
        assert stops == [pytest.approx(patterns.timing(name)["stop"])], bench
    wake = patterns.timing("wake_ref")
    stops = [post.spice_number(tokens[1]) for tokens in post.analyses(ROOT / "benches/wake.sp", "tran")]
    assert stops == [pytest.approx(wake["stop"]), pytest.approx(wake["wake_stop"])]
    assert wake["wake_stop"] == pytest.approx(280e-9)
