"""Model benches: spectrum and agreement with the transistors"""
import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tekwake import fit, measure, ngspice, patterns, post, spectrum
from tekwake.array import UNARY_CELLS
from tekwake.fit import FitError
from tekwake.measure import MeasureError
from tekwake.ngspice import NgspiceError
from tekwake.post import PostError
from tekwake.rawfile import RawError, read
from tekwake.spectrum import SpectrumError
from tekwake.static import StaticError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches/model_play.sv", ROOT / "rtl/dac_model.sv", ROOT / "rtl/dac_decoder.sv"]
AGREE_DECK = ROOT / "benches/agree.sp"
DECODER = ROOT / "spice/dac_decoder.spice"
RECORD_HEADER = "word code mean_p mean_n outp outn"
FAILURE = re.compile(r"fatal|error", re.I)

# Words played ahead of the tone, so that its 4096 periods start from a periodic state
WARM_UP = 16

# Largest gap of a transistor clk edge from its nominal time
EDGE_TOLERANCE = 0.2e-9


class ModelError(Exception):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr)


@dataclass
class Record:
    code: np.ndarray
    mean_p: np.ndarray
    mean_n: np.ndarray
    outp: np.ndarray
    outn: np.ndarray


def run_tool(command, folder, name):
    with open(folder / f"{name}.log", "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or FAILURE.search(text):
        tail = " / ".join(text.strip().split("\n")[-3:])
        raise ModelError(f"{command[0]} failed (exit code {done.returncode}): {tail}")
    return text


def compile_model(folder):
    folder = Path(folder)
    run_tool(["iverilog", "-g2012", "-Wall", "-o", "model.vvp", "-s", "model_play",
              *map(str, SOURCES)], folder, "model_compile")
    return folder / "model.vvp"


def read_record(path, codes):
    """The model's line for each word, in order, with the codes that were played"""
    try:
        lines = Path(path).read_text().strip().split("\n")
    except OSError as error:
        raise ModelError(f"cannot read the model record: {error}") from None
    if lines[0].strip() != RECORD_HEADER:
        raise ModelError(f"{path} does not begin with '{RECORD_HEADER}'")
    rows = []
    for number, line in enumerate(lines[1:]):
        fields = line.split()
        try:
            word, code, *values = int(fields[0]), int(fields[1]), *map(float, fields[2:])
        except (ValueError, IndexError):
            raise ModelError(f"{path}: unparsed line {line!r}") from None
        if len(values) != 4 or word != number:
            raise ModelError(f"{path}: line {line!r} is not word {number} with four values")
        rows.append([code, *values])
    table = np.array(rows).reshape(-1, 5)
    if table.shape[0] != len(codes):
        raise ModelError(f"{path} holds {table.shape[0]} words, expected {len(codes)}")
    if not np.array_equal(table[:, 0], np.asarray(codes)):
        raise ModelError(f"{path}: the recorded codes differ from those played")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path} holds a value that is not finite")
    return Record(table[:, 0].astype(int), *table[:, 1:].T)


def play(folder, program, params, codes, name):
    """Drive the model with one code a period, and read each word's period"""
    folder = Path(folder)
    if Path(params).resolve().parent != folder.resolve():
        raise ModelError(f"the parameter file must lie in {folder}")
    codes = np.asarray(codes, int)
    if codes.size == 0 or codes.min() < 0 or codes.max() > 255:
        raise ModelError("the codes must lie in 0 to 255")
    (folder / f"{name}.hex").write_text("".join(f"{code:02x}\n" for code in codes))
    log(f"playing {codes.size} words into {folder / name}.out")
    run_tool(["vvp", "-n", str(Path(program).resolve()), f"+params={Path(params).name}",
              f"+codes={name}.hex", f"+words={codes.size}", f"+out={name}.out"], folder, name)
    return read_record(folder / f"{name}.out", codes)


def skews(parameters):
    """Spread of the cells' step-equivalent instants, all cells and unary alone"""
    instants = (parameters.on_delay + parameters.off_delay).mean(axis=0) / 2
    unary = instants[:UNARY_CELLS]
    return float(np.ptp(instants)), float(np.ptp(unary))


def run_sfdr(folder, header, netlist):
    folder = Path(folder)
    parameters, dc_error = fit.run_fits(folder, header, netlist)
    skew, unary_skew = skews(parameters)
    program = compile_model(folder)
    tone = spectrum.tone()
    codes = np.concatenate([tone[-WARM_UP:], tone])
    record = play(folder, program, folder / "model.params", codes, "tone")
    averaged, spur = spectrum.sfdr((record.mean_p - record.mean_n)[WARM_UP:])
    settled, _ = spectrum.sfdr((record.outp - record.outn)[WARM_UP:])
    log(f"tone of {spectrum.CYCLES} cycles in {spectrum.SAMPLES} periods, largest spur "
        f"in bin {spur}")
    figures = {"sfdr_dbc": averaged, "settled_sfdr_dbc": settled, "spur_bin": spur,
               "skew_ps": skew * 1e12, "unary_skew_ps": unary_skew * 1e12, "fit_dc_lsb": dc_error}

    # Switch odd and even cells apart on the first sample alone, whose figure gates nothing
    if os.environ.get("SIGNOFF_SEED", "1") == "1":
        difference, cell = fit.run_odd_even(folder, header, netlist, parameters)
        figures.update(oddeven_ps=difference * 1e12, oddeven_cell=cell)
    return figures


def agree_deck(folder):
    """The ramp deck with the decoder's $ROOT paths made absolute"""
    folder = Path(folder)
    decoder = DECODER.read_text().replace("$ROOT", str(ROOT))
    (folder / "dac_decoder.spice").write_text(decoder)
    text = AGREE_DECK.read_text()
    if text.count(".include ../spice/dac_decoder.spice") != 1:
        raise ModelError(f"{AGREE_DECK} must include ../spice/dac_decoder.spice once")
    text = text.replace(".include ../spice/dac_decoder.spice",
                        f'.include "{folder.resolve() / "dac_decoder.spice"}"')
    path = folder / "agree_deck.sp"
    path.write_text(text)
    return path


def period_means(time, wave, edges):
    """Mean of the wave between successive edges"""
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        t, v = measure.window(time, wave, start, stop)
        means.append(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (stop - start))
    return np.array(means)


def transistor_ramp(plot, words):
    """Each word's reading and its period mean, from the whole-macro record"""
    time, vdiff = plot["time"], plot["v(outp)"] - plot["v(outn)"]
    found = measure.edges(time, plot["v(clk)"], True, "agree.raw v(clk)")
    index = measure.edge_grid(found, patterns.falling_edge(0), patterns.PERIOD,
                              EDGE_TOLERANCE, "agree.raw v(clk)")
    wanted = [patterns.update_index(0)] + [patterns.reading_index(word) for word in range(words)]
    missing = sorted(set(wanted) - set(index))
    if missing:
        raise ModelError(f"agree.raw has no falling clk edge {missing[0]}")
    edges = found[np.searchsorted(index, wanted)]
    return measure.readings(time, vdiff, edges[1:]), period_means(time, vdiff, edges)


def agreement(codes, transistor_read, transistor_mean, model_read, model_mean):
    """Largest model differences in LSB of the transistors' end-point line"""
    codes = np.asarray(codes)
    lsb = (transistor_read[-1] - transistor_read[0]) / (codes[-1] - codes[0])
    if lsb <= 0:
        raise ModelError("the transistor ramp does not rise from its first word to its last")
    measure.check_span(lsb * measure.FULL_SCALE)
    reading = np.abs(np.asarray(model_read) - transistor_read) / lsb
    mean = np.abs(np.asarray(model_mean) - transistor_mean) / lsb
    return float(reading.max()), int(codes[np.argmax(reading)]), float(mean.max())


def run_agree(folder, header, netlist):
    folder = Path(folder)
    _, dc_error = fit.run_fits(folder, header, netlist)
    codes = np.array(patterns.RAMP)

    # Run the transistors
    deck = agree_deck(folder)
    ngspice.simulate(deck, folder, header, netlist, "agree", base=AGREE_DECK.parent)
    stops = post.analyses(folder / "agree.sp", "tran")
    if len(stops) != 1 or len(stops[0]) < 2:
        raise ModelError("the ramp deck must hold one transient with a stop time")
    plot = read(folder / "agree.raw")
    measure.check_stop(plot["time"], post.spice_number(stops[0][1]), "agree.raw")
    transistor_read, transistor_mean = transistor_ramp(plot, codes.size)

    # Run the model on the same words
    record = play(folder, compile_model(folder), folder / "model.params", codes, "ramp")
    error, code, mean_error = agreement(codes, transistor_read, transistor_mean,
                                        record.outp - record.outn, record.mean_p - record.mean_n)
    log(f"{codes.size} words, largest reading difference at code {code}")
    return {"error_lsb": error, "period_mean_lsb": mean_error, "fit_dc_lsb": dc_error}


TASKS = {"sfdr": run_sfdr, "agree": run_agree}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tekwake.model")
    parser.add_argument("task", choices=sorted(TASKS))
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = (os.environ.get(f"SIGNOFF_{name}")
                                   for name in ("DIR", "HEADER", "NETLIST"))
        if not (folder and header and netlist):
            raise ModelError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        figures = TASKS[args.task](folder, header, netlist)
    except (ModelError, FitError, SpectrumError, StaticError, NgspiceError, MeasureError, PostError,
            RawError, OSError) as error:
        print(f"model {args.task}: FAIL: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
