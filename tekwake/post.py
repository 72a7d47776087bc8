"""Bench post-processing"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from tekwake import measure, patterns
from tekwake.measure import GUARD, MeasureError
from tekwake.rawfile import RawError, read

SWEEP_VECTOR = "v(v-sweep)"
SWEEP = "vcode 0 255 1"
EDGE_TOLERANCE = 0.5e-9
VBN = "v(xdut.xcore.vbn)"
BOOST_GATE = "v(xdut.xcore.xbias.kick)"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*")


class PostError(Exception):
    pass


def log(bench, message):
    print(f"post {bench}: {message}", file=sys.stderr)


def spice_number(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise PostError(f"cannot read {text!r} as a number")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def pattern_values(deck, text):
    """The timing parameters that a deck sets, itself or through the pattern includes it names"""
    texts = [text]
    for name in re.findall(r'(?im)^\.include\s+"?([^"\s]+\.inc)"?\s*$', text):
        path = Path(name) if Path(name).is_absolute() else Path(deck).parent / name
        try:
            texts.append(path.read_text())
        except OSError as error:
            raise PostError(f"cannot read the deck's include: {error}") from None
    values = {}
    for part in texts:
        for key, value in re.findall(r"(?im)^\.param\s+(pattern_\w+)=(\S+)\s*$", part):
            values[key.lower()] = value
    return values


def substitute(tokens, values):
    """Put the included value in place of each $&name"""
    result = []
    for token in tokens:
        if token.startswith("$&"):
            if token[2:] not in values:
                raise PostError(f"the deck uses {token}, which no pattern include sets")
            token = values[token[2:]]
        result.append(token)
    return result


def analyses(deck, kind):
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise PostError(f"cannot read the deck: {error}") from None
    values = pattern_values(deck, text)

    # Join continuation lines after the title
    lines = []
    for line in text.lower().splitlines()[1:]:
        line = re.sub(r";.*|\s\$(?!&).*", "", line).strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    # Collect cards and control commands
    found, control = [], False
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".control":
            control = True
        elif tokens[0] == ".endc":
            control = False
        elif tokens[0] == ("" if control else ".") + kind:
            found.append(substitute(tokens[1:], values))
    return found


def expected_stops(folder, stop, count=1):
    if stop is not None:
        stops = [spice_number(word) for word in stop.split(",")]
    else:
        deck = folder / "run.sp"
        if not deck.is_file():
            raise PostError(f"{deck} is missing, give --stop")
        found = analyses(deck, "tran")
        if any(len(tokens) < 2 for tokens in found):
            raise PostError(f"{deck} has a transient analysis without a stop time")
        stops = [spice_number(tokens[1]) for tokens in found]
    if len(stops) != count:
        raise PostError(f"expected {count} transient stop times, found {len(stops)}")
    return stops


def expected_stop(folder, stop):
    return expected_stops(folder, stop)[0]


def expected_sweep(folder, sweep):
    if sweep is None:
        deck = folder / "run.sp"
        if not deck.is_file():
            raise PostError(f"{deck} is missing, give --sweep")
        found = analyses(deck, "dc")
        if len(found) != 1:
            raise PostError(f"{deck} holds {len(found)} dc sweeps, expected one")
        tokens = found[0]
    else:
        tokens = sweep.lower().split()
    if len(tokens) != 4:
        raise PostError(f"dc sweep {' '.join(tokens)!r} is not one source with start, stop, step")
    nominal = SWEEP.split()
    if tokens[0] != nominal[0] or any(spice_number(asked) != float(value)
                                      for asked, value in zip(tokens[1:], nominal[1:])):
        raise PostError(f"deck sweeps {' '.join(tokens)!r}, expected {SWEEP!r}")


def transient(folder, name, stop, bench):
    path = folder / name
    log(bench, f"reading {path}")
    plot = read(path)
    measure.check_stop(plot["time"], stop, name)
    return plot


def clock(plot, name):
    found = measure.edges(plot["time"], plot["v(clk)"], True, f"{name} v(clk)")
    index = measure.edge_grid(found, patterns.falling_edge(0), patterns.PERIOD,
                              EDGE_TOLERANCE, f"{name} v(clk)")
    return index, found


def falling(plot, name, wanted):
    index, found = clock(plot, name)
    missing = sorted(set(wanted) - set(index))
    if missing:
        raise PostError(f"{name} has no falling clk edge {missing[0]} "
                        f"at {patterns.falling_edge(missing[0]) * 1e9:.3f} ns")
    return found[np.searchsorted(index, wanted)]


def run_static(folder, args):
    expected_sweep(folder, args.sweep)
    path = folder / "static.raw"
    log("static", f"reading {path}")
    plot = read(path)
    result = measure.static(plot[SWEEP_VECTOR], plot["v(outp)"] - plot["v(outn)"])
    log("static", f"256 codes, span {result.span * 1e3:.2f} mV")
    return {"inl_lsb": result.inl_lsb, "dnl_lsb": result.dnl_lsb, "span_mv": result.span * 1e3}


def run_step(folder, args):
    stop = expected_stop(folder, args.stop)
    plot = transient(folder, "step.raw", stop, "step")
    time, vdiff = plot["time"], plot["v(outp)"] - plot["v(outn)"]

    # Find both steps and the settled level at the end of each hold
    rise, fall, end = patterns.STEP_HOLD, 2 * patterns.STEP_HOLD, 3 * patterns.STEP_HOLD
    words = [rise - 1, rise, fall - 1, fall, end - 1]
    edges = falling(plot, "step.raw", [patterns.reading_index(word) for word in words])
    low, high, final = measure.readings(time, vdiff, edges[[0, 2, 4]])
    span = measure.check_span(high - low)
    band = measure.BAND_LSB * span / measure.FULL_SCALE
    log("step", f"span {span * 1e3:.2f} mV, band {band * 1e3:.3f} mV")

    # Measure both full-scale steps
    settle_rise = measure.settle(time, vdiff, edges[0], edges[1] - GUARD, high, band)
    settle_fall = measure.settle(time, vdiff, edges[2], edges[3] - GUARD, final, band)
    log("step", f"rising {settle_rise * 1e9:.3f} ns, falling {settle_fall * 1e9:.3f} ns")

    # Measure the kick above vdda in both step periods
    outp, outn, supply = plot["v(outp)"], plot["v(outn)"], plot["v(vdda)"]
    kick_rise = measure.kick(time, outp, outn, supply, edges[0], edges[1] - GUARD)
    kick_fall = measure.kick(time, outp, outn, supply, edges[2], edges[3] - GUARD)
    log("step", f"kick above vdda {kick_rise * 1e3:.3f} mV rising, {kick_fall * 1e3:.3f} mV falling")
    return {"settle_ns": max(settle_rise, settle_fall) * 1e9, "settle_rise_ns": settle_rise * 1e9,
            "settle_fall_ns": settle_fall * 1e9, "kick_mv": max(kick_rise, kick_fall) * 1e3,
            "span_mv": span * 1e3}


def run_function(folder, args):
    stop = expected_stop(folder, args.stop)
    plot = transient(folder, "function.raw", stop, "function")
    codes = np.array(patterns.FUNCTION)
    wanted = [patterns.reading_index(word) for word in range(codes.size)]
    edges = falling(plot, "function.raw", wanted)
    values = measure.readings(plot["time"], plot["v(outp)"] - plot["v(outn)"], edges)
    error, worst, span = measure.endpoint_error(codes, values)
    log("function", f"{codes.size} words, span {span * 1e3:.2f} mV, "
        f"worst error at word {np.argmax(np.abs(error))}")
    return {"error_lsb": worst, "span_mv": span * 1e3}


def run_wake(folder, args):
    reference_stop, stop = expected_stops(folder, args.stop, 2)

    # Take reference levels from the run never powered down
    ref = transient(folder, "wake_ref.raw", reference_stop, "wake")
    sequence = list(patterns.WAKE_REFERENCE)
    words = [len(sequence) - 1 - sequence[::-1].index(code)
             for code in (0, patterns.FULL_SCALE, patterns.MID_SCALE)]
    edges = falling(ref, "wake_ref.raw", [patterns.reading_index(word) for word in words])
    vbn_final = ref[VBN][-1]
    outp = measure.readings(ref["time"], ref["v(outp)"], edges)
    outn = measure.readings(ref["time"], ref["v(outn)"], edges)
    reference = measure.reference(*zip(outp, outn))
    log("wake", f"reference span {reference.span * 1e3:.2f} mV, LSB "
        f"{reference.lsb_p * 1e3:.4f} and {reference.lsb_n * 1e3:.4f} mV")

    # Read both outputs once a cycle after release
    plot = transient(folder, "wake.raw", stop, "wake")
    time = plot["time"]
    released = measure.release(time, plot["v(pd)"])
    index, found = clock(plot, "wake.raw")
    last = int(np.floor((stop - EDGE_TOLERANCE - patterns.falling_edge(0)) / patterns.PERIOD))
    if index[-1] < last:
        raise PostError("wake.raw v(clk) stops before the end of the record")
    log("wake", f"release at {released * 1e9:.3f} ns")
    result = measure.wake(found - GUARD, measure.readings(time, plot["v(outp)"], found),
                          measure.readings(time, plot["v(outn)"], found), released, reference, stop)
    boost = measure.boost_error(time, plot[VBN], plot[BOOST_GATE], released, vbn_final)
    log("wake", f"vbn {vbn_final * 1e3:.2f} mV settled, {boost * 1e3:+.2f} mV from it "
        "at the end of the boost")
    return {"wake_ns": result.wake * 1e9, "drift_lsb": result.drift_lsb,
            "span_mv": reference.span * 1e3, "vbn_boost_mv": boost * 1e3}


BENCHES = {"static": run_static, "step": run_step, "function": run_function, "wake": run_wake}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tekwake.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--stop", help="transient stop times, comma separated, in place of the deck's")
    parser.add_argument("--sweep", help="dc sweep as 'vcode 0 255 1', in place of the deck's")
    args = parser.parse_args(argv)

    try:
        if not args.dir:
            raise PostError("no run folder, give --dir or set SIGNOFF_DIR")
        figures = BENCHES[args.bench](Path(args.dir), args)
    except (PostError, MeasureError, RawError) as error:
        print(f"post {args.bench}: FAIL: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
