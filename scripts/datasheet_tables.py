"""Datasheet tables from a sign-off run"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
LOGS = ("command.log", "run.log", "post.log")
SCHEMATIC = "schematic, extracted array"
MODEL = "model fitted to the schematic with extracted array"

# Parameter, bench, figure, unit, limit, netlist
ELECTRICAL = [
    ("INL, end-point line", "static", "inl_lsb", "LSB", "1.0 max", SCHEMATIC),
    ("DNL", "static", "dnl_lsb", "LSB", "0.5 max", SCHEMATIC),
    ("Array INL, drawn array alone", "array", "inl_lsb", "LSB", "1.0 max", "extracted array"),
    ("Full-scale step settling to 0.5 LSB", "step", "settle_ns", "ns", "3.0 max", SCHEMATIC),
    ("Differential span", "step", "span_mv", "mV", "", SCHEMATIC),
    ("Output kick above vdda in the full-scale step", "step", "kick_mv", "mV", "", SCHEMATIC),
    ("Wake-up to mid-scale within 0.5 LSB", "wake", "wake_ns", "ns", "1000 max, 300 stretch",
     SCHEMATIC),
    ("Drift over the last 100 ns of the wake record", "wake", "drift_lsb", "LSB", "0.1 max",
     SCHEMATIC),
    ("Power-down current, vdda and iref pins", "power", "pd_ua", "uA", "5 max at ff_hot",
     SCHEMATIC),
    ("Power-down current, vddd at 1.14 V, code 255", "pdsplit", "pd_ua", "uA", "5 max",
     SCHEMATIC),
    ("Active power, 200 MS/s full-scale sine", "power", "active_mw", "mW", "6 max at tt",
     SCHEMATIC),
    ("Power-down share of the 34 latch drivers", "power", "pd_drivers_ua", "uA", "", SCHEMATIC),
    ("Power-down share of the clock buffer", "power", "pd_clkbuf_ua", "uA", "", SCHEMATIC),
    ("Power-down share of the array and loads", "power", "pd_array_ua", "uA", "", SCHEMATIC),
    ("Power-down share of the bias", "power", "pd_bias_ua", "uA", "", SCHEMATIC),
    ("Power-down share of the iref pin", "power", "pd_iref_ua", "uA", "", SCHEMATIC),
    ("Worst settled error, 40-word code sequence", "function", "error_lsb", "LSB", "0.5 max",
     SCHEMATIC),
    ("clk pin edge to switch-gate crossing", "driver", "delay_ns", "ns", "", SCHEMATIC),
    ("Lowest switch-gate crossing", "driver", "vcross_low", "V", "", SCHEMATIC),
    ("Common-node dip of a toggling unary cell", "driver", "vcn_dip", "V", "0.07 max", SCHEMATIC),
    ("Lowest common node of a toggling unary cell", "driver", "vcn_min", "V", "0.57 min",
     SCHEMATIC),
    ("Static methods apart, 40 codes", "static_check", "diff_lsb", "LSB", "0.05 max", SCHEMATIC),
    ("SFDR, -1 dBFS at 44.87 MHz, period means", "sfdr", "sfdr_dbc", "dBc", "50 min, 56 stretch",
     MODEL),
    ("SFDR of the settled samples", "sfdr", "settled_sfdr_dbc", "dBc", "", MODEL),
    ("Spread of the cells' switching instants", "sfdr", "skew_ps", "ps", "10 max", MODEL),
    ("Spread of the unary cells' switching instants", "sfdr", "unary_skew_ps", "ps", "", MODEL),
    ("Model against transistors, 64-code ramp", "agree", "error_lsb", "LSB", "0.25 max",
     "model and schematic, extracted array"),
    ("Model against transistors, period means", "agree", "period_mean_lsb", "LSB", "",
     "model and schematic, extracted array"),
]

NOISE = [
    ("Differential output noise at 1 MHz", "density_1mhz_nv", "nV/rtHz"),
    ("Differential output noise at 10 MHz", "density_10mhz_nv", "nV/rtHz"),
    ("Both rppd loads at 10 MHz", "load_10mhz_nv", "nV/rtHz"),
    ("Nyquist noise of Re(Zdiff) at 1 MHz", "nyquist_nv", "nV/rtHz"),
    ("Differential output impedance at 1 MHz", "zdiff_ohm", "ohm"),
    ("Integrated noise, 0.1 to 100 MHz", "integrated_uv", "uV rms"),
]

FLOW = [
    ("Routing, antenna and KLayout DRC violations", "violations", "", "0 max"),
    ("Worst setup slack, slow and fast corners", "setup_slack_ns", "ns", "0 min"),
    ("Worst hold slack, slow and fast corners", "hold_slack_ns", "ns", "0 min"),
]


class TableError(Exception):
    pass


def log(message):
    print(f"datasheet_tables: {message}", file=sys.stderr)


def figure(folder, name):
    """The last value printed as 'name = number' in a run folder's logs"""
    found = []
    for log_name in LOGS:
        path = folder / log_name
        if path.is_file():
            found += re.findall(rf"(?m)^{re.escape(name)}\s*=\s*{NUMBER}", path.read_text(errors="replace"))
    if not found:
        raise TableError(f"{folder} prints no figure {name}")
    return float(found[-1])


def values(spec, bench, name):
    """Each corner's values of a figure over its runs"""
    by_corner = {}
    for corner in CORNERS:
        folders = sorted((spec / bench).glob(f"{corner}")) + sorted((spec / bench).glob(f"{corner}_sample_*"))
        if folders:
            by_corner[corner] = np.array([figure(folder, name) for folder in folders])
    if not by_corner:
        raise TableError(f"{spec / bench} holds no run")
    return by_corner


def number(value):
    if value == 0:
        return "0"
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def electrical(dac, array):
    rows = []
    for label, bench, name, unit, limit, netlist in ELECTRICAL:
        spec = array if bench == "array" else dac
        found = values(spec, bench, name)
        every = np.concatenate(list(found.values()))
        typical = number(float(np.mean(found["tt"]))) if "tt" in found else ""
        runs = ", ".join(f"{corner} x{found[corner].size}" if found[corner].size > 1 else corner
                         for corner in found)
        rows.append([label, number(every.min()), typical, number(every.max()), unit, limit,
                     f"{bench} ({runs})", netlist])
    return table(["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Bench (runs)", "Netlist"],
                 rows, [30, 7, 7, 7, 6, 12, 16, 15])


def noise(folder):
    rows = []
    for label, name, unit in NOISE:
        found = values(folder, "noise", name)
        if set(found) != set(CORNERS):
            raise TableError(f"the noise run covers {', '.join(found)}, not every corner")
        rows.append([label] + [number(float(found[corner][0])) for corner in CORNERS] + [unit])
    return table(["Figure", "tt", "ss_cold", "ff_hot", "Unit"], rows, [40, 10, 10, 10, 10])


def flow(dac):
    rows = []
    for label, name, unit, limit in FLOW:
        rows.append([label, number(figure(dac / "flow" / "tt", name)), unit, limit])
    return table(["Figure", "Value", "Unit", "Limit"], rows, [50, 10, 10, 10])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/datasheet_tables.py")
    parser.add_argument("signoff", type=Path, help="the signoff folder of a whole run, such as build/signoff")
    parser.add_argument("--noise", type=Path, default=Path("build/signoff/dac.sim.noise"),
                        help="the folder of the noise run at the three corners")
    parser.add_argument("--name", required=True, help="the run's name, as the tables cite it")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet"))
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    head = f".. Generated by scripts/datasheet_tables.py from {args.name}, do not edit.\n\n"
    try:
        parts = {"electrical.rst": electrical(args.signoff / "dac" / "spec", args.signoff / "array" / "spec"),
                 "noise.rst": noise(args.noise / "spec"),
                 "flow.rst": flow(args.signoff / "dac" / "spec")}
    except (TableError, OSError) as error:
        print(f"datasheet_tables: FAIL: {error}", file=sys.stderr)
        return 1
    for name, text in parts.items():
        (args.out / name).write_text(head + text + "\n")
        log(f"wrote {args.out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
