"""Datasheet curves"""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from tekwake import measure, model, patterns, spectrum, static
from tekwake.rawfile import read

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (6.4, 3.6)
# Single-ended LSB of the nominal 200 mV differential span
SINGLE_LSB = 0.2 / 255 / 2


def log(message):
    print(f"plot_datasheet: {message}", file=sys.stderr)


def worst_sample(run, row, corner, lowest=False):
    """The sample of a row at a corner with the worst value, from the run's values.csv"""
    path = run / "spec" / "values.csv"
    found = []
    with open(path) as stream:
        for line in csv.DictReader(stream):
            match = re.fullmatch(rf"{corner} sample (\d+)", line["where"])
            if line["row"] == row and match:
                found.append((float(line["value"]), int(match[1])))
    if not found:
        raise SystemExit(f"plot_datasheet: {path} has no row {row} at {corner}")
    value, sample = min(found) if lowest else max(found)
    return sample, value


def folder(run, bench, corner, sample=None):
    name = f"{corner}_sample_{sample}" if sample is not None else corner
    path = run / "spec" / bench / name
    if not path.is_dir():
        raise SystemExit(f"plot_datasheet: no run folder {path}")
    return path


def save(figure, path, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    log(f"wrote {path}")


def plot_linearity(run, out, name):
    sample, value = worst_sample(run, "inl", "ss_cold")
    cells = static.read_cells(folder(run, "static", "ss_cold", sample))
    codes = np.arange(measure.CODES)
    result = measure.static(codes, cells.transfer(codes))
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    axes[0].plot(codes, result.inl, lw=0.9)
    axes[0].set_ylabel("INL (LSB)")
    axes[1].plot(codes[1:], result.dnl, lw=0.9, color="C1")
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].set_xlabel("code")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title(f"ss_cold, sample {sample} (worst INL {value:.2f} LSB)", fontsize=9)
    save(figure, out / "inl_dnl.png", f"static bench, {name}, schematic with extracted array")


def transient_plot(run, bench, raw, out, png, title, window, name):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        plot = read(folder(run, bench, corner) / raw)
        time = plot["time"]
        shown = (time >= window[0]) & (time <= window[1])
        vdiff = (plot["v(outp)"] - plot["v(outn)"])[shown] * 1e3
        axis.plot(time[shown] * 1e9, vdiff, lw=0.9, label=corner)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("v(outp) - v(outn) (mV)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / png, f"{bench} bench, {name}, schematic with extracted array")


def plot_wake(run, out, name):
    """Each output once a cycle, as the wake bench reads it, against its final level"""
    figure, axis = plt.subplots(figsize=SIZE)
    for color, corner in enumerate(CORNERS):
        plot = read(folder(run, "wake", corner) / "wake.raw")
        time = plot["time"]
        released = measure.release(time, plot["v(pd)"])
        edges = measure.edges(time, plot["v(clk)"], True)
        edges = edges[edges > released]
        for output, style in (("v(outp)", "-"), ("v(outn)", "--")):
            reading = measure.readings(time, plot[output], edges)
            final = np.mean(reading[edges > time[-1] - measure.DRIFT_WINDOW])
            axis.plot((edges - released) * 1e9, (reading - final) / SINGLE_LSB, style, lw=0.9,
                      color=f"C{color}", label=f"{corner} {output}")
    axis.axhspan(-measure.BAND_LSB, measure.BAND_LSB, color="0.85")
    axis.set_ylim(-4, 4)
    axis.set_xlabel("time after pd release (ns)")
    axis.set_ylabel("output - settled level (LSB)")
    axis.set_title("wake-up at mid-scale, each output read 0.1 ns before every update edge",
                   fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    save(figure, out / "wake.png", f"wake bench, {name}, schematic with extracted array")


def plot_spectrum(run, out, name):
    sample, value = worst_sample(run, "sfdr", "tt", lowest=True)
    path = folder(run, "sfdr", "tt", sample)
    codes = np.concatenate([spectrum.tone()[-model.WARM_UP:], spectrum.tone()])
    record = model.read_record(path / "tone.out", codes)
    power = spectrum.power_spectrum((record.mean_p - record.mean_n)[model.WARM_UP:])
    relative = 10 * np.log10(np.maximum(power / power[spectrum.CYCLES], 1e-15))
    frequency = np.arange(power.size) * 200 / spectrum.SAMPLES
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency[1:], relative[1:], lw=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-110, 5)
    axis.set_title(f"model, 919 cycles in 4096 periods at -1 dBFS, tt sample {sample} "
                   f"(SFDR {value:.1f} dBc)", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, out / "spectrum.png", f"sfdr bench, {name}, model fitted to schematic "
                                       "with extracted array")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/plot_datasheet.py")
    parser.add_argument("run", type=Path, help="a signoff run folder, such as build/signoff/dac")
    parser.add_argument("--name", required=True, help="the run's name, as the plots cite it")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet"))
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    # Draw each curve
    plot_linearity(args.run, args.out, args.name)
    transient_plot(args.run, "step", "step.raw", args.out, "step.png",
                   "full-scale step, code 0 to 255 and back",
                   (patterns.timing("step")["window"], patterns.timing("step")["stop"]), args.name)
    plot_wake(args.run, args.out, args.name)
    plot_spectrum(args.run, args.out, args.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
