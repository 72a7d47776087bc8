#!/usr/bin/env python3
"""Current-source unit sizing."""
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tekwake import ngspice  # noqa: E402

BUILD = ROOT / "build" / "size"
UNIT_NETLIST = ROOT / "build" / "cells" / "dac_unit.spice"
SWITCH_NETLIST = ROOT / "build" / "cells" / "dac_switch.spice"
UNARY_UNITS = 8
KIT_NAME = "ihp-sg13g2"

# Unit and headroom targets at ss_cold
UNIT_CURRENT = 2e-3 / 255
SIGMA_TARGET = 0.010
VDDA_MIN = 1.14
LOAD_MAX = 55.0
FULL_SCALE = 2e-3
SWITCH_VGS_MAX = 0.50
SATURATION_MARGIN = 0.10
COMMON_NODE_DIP = 0.07
CASCODE_SHARE = 0.12
# The cascode runs below its share of the stack, because its V_dsat at slow
# process and 85 C, not the ss_cold budget, sets the margin there.
CASCODE_OVERDRIVE = 0.075
SOURCE_CASCODE_LIMIT = 0.44

# Fixed lengths and the sizing grid
CASCODE_LENGTH = 0.5e-6
SWITCH_LENGTH = 0.4e-6
LENGTH_GRID = 0.05e-6
WIDTH_GRID = 0.01e-6

# Mismatch fit plan
FIT_SEEDS = range(1, 25)
FIT_COPIES = 8
FIT_GEOMETRIES = ((1.0, 1.0), (2.0, 2.0), (4.0, 4.0), (1.5, 6.0), (6.0, 1.5))
FIT_DENSITIES = (0.1e-6, 0.4e-6, 1.6e-6, 6.4e-6, 25.6e-6)
REPORT_DENSITY = 6.4e-6
FIT_SWEEP = (0.10, 1.00, 0.002)
FIT_TOLERANCE = 0.25

# Final Monte Carlo check
CHECK_SEEDS = range(101, 125)
CHECK_COPIES = 16

CORNERS = {
    "tt_mismatch": ("mos_tt_mismatch", 27.0),
    "ss_cold": ("mos_ss", -40.0),
    "ss_cold_mismatch": ("mos_ss_mismatch", -40.0),
    "ss_hot": ("mos_ss", 85.0),
}

WORKERS = 2


class SizingError(RuntimeError):
    pass


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")
    root = Path(pdk_root) / KIT_NAME
    if not root.is_dir():
        raise SizingError(f"kit not found at {root}")
    return root


# Kit mismatch constants

def parse_params(text, names):
    values = {}
    for name in names:
        match = re.search(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*([0-9.eE+-]+)\s*$", text, re.M)
        if not match:
            raise SizingError(f"parameter {name} not found in the kit's mismatch library")
        values[name] = float(match.group(1))
    return values


def kit_mismatch(kit):
    path = kit / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise SizingError(f"missing {path}")
    prefix = "sg13g2_lv_nmos_"
    values = parse_params(path.read_text(), [prefix + key for key in ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")])

    # Convert the per-device library values to SI: sigma = A / sqrt(W L) with W L in um^2.
    return {
        "a_vt": values[prefix + "delvto_mm"] * 1e-6,
        "a_beta": values[prefix + "factuo_mm"] * 1e-6,
        "sigma_w": values[prefix + "dw_mm"],
        "sigma_l": values[prefix + "dl_mm"],
    }


# ngspice runs

def prepare(kit):
    BUILD.mkdir(parents=True, exist_ok=True)
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SizingError(f"missing {spiceinit}")
    shutil.copyfile(spiceinit, BUILD / ".spiceinit")


def run_ngspice(deck_name, text):
    deck = BUILD / deck_name
    deck.write_text(text)
    try:
        return ngspice.run(deck, env={"PDK": KIT_NAME})
    except ngspice.NgspiceError as error:
        raise SizingError(str(error)) from None


def run_parallel(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: run_ngspice(*job), jobs))


def read_columns(path, names, rows):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"missing data file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[1:] != list(names):
        raise SizingError(f"{path}: columns {header[1:]} differ from {list(names)}")
    body = [line for line in lines[1:] if line.strip()]
    if len(body) != rows:
        raise SizingError(f"{path}: {len(body)} rows, expected {rows}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in body])
    except ValueError as error:
        raise SizingError(f"{path}: unreadable number ({error})") from None
    if data.shape != (rows, len(names) + 1) or not np.all(np.isfinite(data)):
        raise SizingError(f"{path}: garbled table")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def read_prints(output, names):
    try:
        return ngspice.read_prints(output, names)
    except ngspice.NgspiceError as error:
        raise SizingError(str(error)) from None


# Pelgrom fit

def gate_at_current(gate, current, target):
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise SizingError("drain current does not rise with gate voltage")
    if not current[0] < target < current[-1]:
        raise SizingError(f"target current {target:.3e} A outside the sweep")
    return float(np.interp(math.log(target), np.log(current), gate))


def decompose(shifts, inverse_gm):
    """Split gate-voltage shifts at fixed currents into threshold and current-factor parts.

    shifts has one row per sample and one column per current. At a fixed
    current, dVgs = dVT - (dbeta/beta) * I/gm, so a per-sample straight line in
    I/gm gives both.
    """
    shifts = np.asarray(shifts, dtype=float)
    inverse_gm = np.asarray(inverse_gm, dtype=float)
    if shifts.ndim != 2 or shifts.shape[1] != inverse_gm.size or inverse_gm.size < 2:
        raise SizingError("shift table and I/gm list do not match")
    design = np.column_stack([np.ones_like(inverse_gm), -inverse_gm])
    solution, *_ = np.linalg.lstsq(design, shifts.T, rcond=None)
    return solution[0], solution[1]


def fit_pelgrom(areas, sigmas):
    """Fit A in sigma = A / sqrt(area) with equal relative weight per geometry."""
    areas = np.asarray(areas, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if areas.size < 2 or areas.size != sigmas.size or np.any(areas <= 0) or np.any(sigmas <= 0):
        raise SizingError("Pelgrom fit needs two or more positive geometries")
    constant = math.sqrt(float(np.mean(sigmas**2 * areas)))
    spread = sigmas * np.sqrt(areas) / constant - 1.0
    return constant, spread


def geometry_variance(width, length, sigma_w, sigma_l):
    return (sigma_w / width) ** 2 + (sigma_l / length) ** 2


def fit_deck(seed):
    start, stop, step = FIT_SWEEP
    lines = [f"* Pelgrom fit, seed {seed}",
             f".lib cornerMOSlv.lib {CORNERS['tt_mismatch'][0]}",
             f".option seed={seed}",
             f".temp {CORNERS['tt_mismatch'][1]}",
             "vg vbn 0 0.5",
             "vc vcas 0 1.2",
             "vd d 0 1.2"]
    names = []
    for index, (width, length) in enumerate(FIT_GEOMETRIES):
        for copy in range(FIT_COPIES):
            cell = f"g{index}c{copy}"
            lines += [f"vm{cell} d d{cell} 0",
                      f"xc{cell} d{cell} vcas s{cell} 0 sg13_lv_nmos w=8u l=0.3u",
                      f"xs{cell} s{cell} vbn 0 0 sg13_lv_nmos w={width}u l={length}u"]
            names.append(f"i(vm{cell})")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vg {start} {stop} {step}",
              f"wrdata fit_{seed}.txt " + " ".join(names),
              ".endc", ".end", ""]
    return "\n".join(lines), names


def fit_constants(kit_values):
    start, stop, step = FIT_SWEEP
    rows = int(round((stop - start) / step)) + 1
    # Run one deck per seed
    jobs = []
    names = None
    for seed in FIT_SEEDS:
        text, names = fit_deck(seed)
        jobs.append((f"fit_{seed}.cir", text))
    print(f"size: fitting Pelgrom constants, {len(jobs)} seeds x {len(FIT_GEOMETRIES)} geometries "
          f"x {FIT_COPIES} copies at tt", flush=True)
    run_parallel(jobs)

    # Collect the sweeps by geometry
    curves = {index: [] for index in range(len(FIT_GEOMETRIES))}
    for seed in FIT_SEEDS:
        gate, columns = read_columns(BUILD / f"fit_{seed}.txt", names, rows)
        for index in range(len(FIT_GEOMETRIES)):
            for copy in range(FIT_COPIES):
                curves[index].append(columns[f"i(vmg{index}c{copy})"])

    table = []
    for index, (width_um, length_um) in enumerate(FIT_GEOMETRIES):
        ratio = width_um / length_um
        targets = [density * ratio for density in FIT_DENSITIES]
        samples = curves[index]

        # Find each sample's gate voltage at the fixed currents
        gates = np.array([[gate_at_current(gate, current, target) for target in targets]
                          for current in samples])
        mean_gate = gates.mean(axis=0)

        # Take I/gm from the mean curve
        mean_log = np.mean(np.log(np.array(samples)), axis=0)
        slope = np.gradient(mean_log, gate)
        inverse_gm = 1.0 / np.interp(mean_gate, gate, slope)

        # Split threshold and current-factor shifts
        shifts = gates - mean_gate
        threshold, beta = decompose(shifts, inverse_gm)

        # Take the plain spreads at one current density
        column = FIT_DENSITIES.index(REPORT_DENSITY)
        sigma_vgs = float(np.std(gates[:, column], ddof=1))
        fixed_gate = mean_gate[column]
        currents = np.array([np.interp(fixed_gate, gate, current) for current in samples])
        sigma_current = float(np.std(currents, ddof=1) / np.mean(currents))

        width, length = width_um * 1e-6, length_um * 1e-6
        beta_variance = float(np.var(beta, ddof=1)) - geometry_variance(
            width, length, kit_values["sigma_w"], kit_values["sigma_l"])
        table.append({
            "width": width, "length": length,
            "sigma_vt": float(np.std(threshold, ddof=1)),
            "sigma_beta": math.sqrt(max(beta_variance, 0.0)),
            "sigma_vgs": sigma_vgs, "sigma_current": sigma_current,
        })

    # Fit both constants over the geometries
    areas = [row["width"] * row["length"] for row in table]
    a_vt, spread_vt = fit_pelgrom(areas, [row["sigma_vt"] for row in table])
    a_beta, spread_beta = fit_pelgrom(areas, [row["sigma_beta"] for row in table])
    for row, deviation_vt, deviation_beta in zip(table, spread_vt, spread_beta):
        row["spread_vt"] = deviation_vt
        row["spread_beta"] = deviation_beta
    if max(np.max(np.abs(spread_vt)), np.max(np.abs(spread_beta))) > FIT_TOLERANCE:
        raise SizingError("mismatch does not follow 1/sqrt(WL) across the fit geometries")
    return a_vt, a_beta, table


# Matching and headroom relations

def headroom():
    output_min = VDDA_MIN - FULL_SCALE * LOAD_MAX
    common_min = VDDA_MIN - SWITCH_VGS_MAX
    stack = common_min - COMMON_NODE_DIP - 2 * SATURATION_MARGIN
    if stack > SOURCE_CASCODE_LIMIT:
        raise SizingError("stack budget above the source plus cascode limit")
    source_overdrive = stack - CASCODE_SHARE
    if source_overdrive <= 0:
        raise SizingError("no overdrive left for the current source")
    return {"output_min": output_min, "common_min": common_min, "stack": stack,
            "source_overdrive": source_overdrive, "cascode_share": CASCODE_SHARE,
            "cascode_overdrive": CASCODE_OVERDRIVE}


def current_sigma(width, length, overdrive, constants):
    """Unit current sigma from the per-device kit form of the matching relation.

    The paper writes (sigma/I)^2 = (A_beta^2 + 4 A_VT^2 / Vod^2) / (2 W L) with
    constants for the difference of a pair. The kit states sigma = A / sqrt(W L)
    for one device, so the factor 1/2 is dropped here. The kit's absolute width
    and length spreads are added.
    """
    pelgrom = (constants["a_beta"] ** 2 + 4 * constants["a_vt"] ** 2 / overdrive**2) / (width * length)
    return math.sqrt(pelgrom + geometry_variance(width, length, constants["sigma_w"], constants["sigma_l"]))


def solve_source(current, sigma, overdrive, k_prime, constants):
    """Solve the matching relation and I = K'/2 (W/L) Vod^2 for W and L."""
    if min(current, sigma, overdrive, k_prime) <= 0:
        raise SizingError("sizing inputs must be positive")
    ratio = 2 * current / (k_prime * overdrive**2)
    pelgrom = constants["a_beta"] ** 2 + 4 * constants["a_vt"] ** 2 / overdrive**2
    area = pelgrom / sigma**2
    for _ in range(50):
        width, length = math.sqrt(area * ratio), math.sqrt(area / ratio)
        left = sigma**2 - geometry_variance(width, length, constants["sigma_w"], constants["sigma_l"])
        if left <= 0:
            raise SizingError("width and length spreads alone exceed the sigma target")
        updated = pelgrom / left
        if abs(updated - area) < 1e-6 * area:
            break
        area = updated
    else:
        raise SizingError("matching relation did not converge")
    return math.sqrt(area * ratio), math.sqrt(area / ratio)


def snap(value, grid, up=False):
    steps = value / grid
    return (math.ceil(steps - 1e-9) if up else round(steps)) * grid


def worst_margin(margins):
    name = min(margins, key=margins.get)
    return name, margins[name]


# Operating point of one unit

PROBES = ("ids", "vgs", "vds", "vth", "vdss", "gm", "gds", "ad", "as", "cjd")


def unit_deck(title, corner, unit_lines, vbn, vcas, drain):
    lib, temperature = CORNERS[corner]
    prints = [f"@n.x1.{device}.nsg13_lv_nmos[{probe}]" for device in ("xm1", "xm2") for probe in PROBES]
    lines = [f"* {title}", f".lib cornerMOSlv.lib {lib}", f".temp {temperature}",
             *unit_lines,
             f"vb vbn 0 {vbn:.6f}", f"vc vcas 0 {vcas:.6f}", f"vd d 0 {drain:.6f}",
             "vm d dm 0", "x1 dm vbn vcas 0 dac_unit",
             ".control", "set num_threads=1", "op",
             "print i(vm) v(x1.s)", *[f"print {name}" for name in prints],
             ".endc", ".end", ""]
    return "\n".join(lines), ["i(vm)", "v(x1.s)", *prints]


def trial_unit(source, cascode):
    return [".subckt dac_unit d vbn vcas vss",
            f"xm2 d vcas s vss sg13_lv_nmos w={microns(cascode[0])} l={microns(cascode[1])}",
            f"xm1 s vbn vss vss sg13_lv_nmos w={microns(source[0])} l={microns(source[1])}",
            ".ends"]


def microns(value):
    return f"{value * 1e6:.4f}u"


def unit_values(names, values):
    result = {"current": values["i(vm)"], "node": values["v(x1.s)"]}
    for name in names[2:]:
        device = "source" if ".xm1." in name else "cascode"
        probe = name.split("[")[1].rstrip("]")
        result[f"{device}_{probe}"] = values[name]
    return result


def bias_unit(unit_lines, corner, label, drain, vbn=0.55, vcas=0.85, iterations=12):
    """Find vbn for the unit current and vcas for a source V_DS of V_dsat plus the margin."""
    for _ in range(iterations):
        text, names = unit_deck(f"unit bias, {label}", corner, unit_lines, vbn, vcas, drain)
        point = unit_values(names, read_prints(run_ngspice(f"{label}.cir", text), names))
        current_error = UNIT_CURRENT - point["current"]
        node_error = point["source_vdss"] + SATURATION_MARGIN - point["node"]
        if abs(current_error) < 1e-4 * UNIT_CURRENT and abs(node_error) < 2e-4:
            return vbn, vcas, point
        vbn += current_error / point["source_gm"]
        vcas += node_error
    raise SizingError(f"unit bias did not converge ({label})")


def size_unit(constants, budget):
    source_overdrive = budget["source_overdrive"]
    k_source = k_cascode = 400e-6
    cascode_width = 2e-6
    vbn, vcas = 0.55, 0.85
    print(f"size: solving at ss_cold for source overdrive {source_overdrive * 1e3:.0f} mV "
          f"and cascode overdrive {CASCODE_OVERDRIVE * 1e3:.0f} mV", flush=True)
    for step in range(12):
        # Solve W and L with the present K'
        width, length = solve_source(UNIT_CURRENT, SIGMA_TARGET, source_overdrive, k_source, constants)
        length = snap(length, LENGTH_GRID, up=True)
        width = snap(2 * UNIT_CURRENT * length / (k_source * source_overdrive**2), WIDTH_GRID)
        cascode = (snap(cascode_width, WIDTH_GRID), CASCODE_LENGTH)

        # Measure the overdrives at ss_cold
        vbn, vcas, point = bias_unit(trial_unit((width, length), cascode), "ss_cold", "solve",
                                     budget["common_min"], vbn, vcas)
        overdrive = point["source_vgs"] - point["source_vth"]
        cascode_overdrive = point["cascode_vgs"] - point["cascode_vth"]
        print(f"size: step {step + 1}: source W {width * 1e6:.2f} um L {length * 1e6:.2f} um "
              f"Vod {overdrive * 1e3:.1f} mV, cascode W {cascode[0] * 1e6:.2f} um "
              f"Vod {cascode_overdrive * 1e3:.1f} mV", flush=True)
        if abs(overdrive - source_overdrive) < 3e-3 and abs(cascode_overdrive - CASCODE_OVERDRIVE) < 3e-3:
            return (width, length), cascode

        # Take K' from the operating point
        k_source = 2 * UNIT_CURRENT * length / (width * overdrive**2)
        k_cascode = 2 * UNIT_CURRENT * cascode[1] / (cascode[0] * cascode_overdrive**2)
        cascode_width = 2 * UNIT_CURRENT * CASCODE_LENGTH / (k_cascode * CASCODE_OVERDRIVE**2)
    raise SizingError("source and cascode sizes did not converge")


# Switch overdrive at the common node

def switch_deck(common, output, width):
    lib, temperature = CORNERS["ss_cold"]
    lines = ["* switch at the common node", f".lib cornerMOSlv.lib {lib}", f".temp {temperature}",
             f"vg g 0 {VDDA_MIN}", f"vs cn 0 {common}", f"vd out 0 {output}",
             f"xm1 out g cn 0 sg13_lv_nmos w={microns(width)} l={microns(SWITCH_LENGTH)}",
             ".control", "set num_threads=1", "op"]
    names = [f"@n.xm1.nsg13_lv_nmos[{probe}]" for probe in ("ids", "vth", "vdss", "vds")]
    lines += [f"print {name}" for name in names] + [".endc", ".end", ""]
    return "\n".join(lines), names


def switch_overdrive(budget):
    """Find the switch width per unit that carries I_u at the largest V_GS."""
    width = 1e-6
    for _ in range(2):
        text, names = switch_deck(budget["common_min"], budget["output_min"], width)
        values = read_prints(run_ngspice("switch.cir", text), names)
        current, threshold, saturation, drain = (values[name] for name in names)
        if current <= 0:
            raise SizingError("switch probe carries no current")
        width = snap(width * UNIT_CURRENT / current, WIDTH_GRID)
    return {"overdrive": SWITCH_VGS_MAX - threshold, "threshold": threshold,
            "width_per_unit": width, "width_per_cell": 8 * width,
            "margin": drain - saturation}


# Slow and hot crossing

def common_node_deck(corner):
    """Common node of the product's unary switch pair, all eight units on one side."""
    if not SWITCH_NETLIST.is_file():
        raise SizingError(f"missing {SWITCH_NETLIST}; run make {SWITCH_NETLIST.relative_to(ROOT)}")
    lib, temperature = CORNERS[corner]
    lines = [f"* common node of the unary switch pair, {corner}", f".lib cornerMOSlv.lib {lib}",
             f".temp {temperature}", f".include {SWITCH_NETLIST}",
             f"vg g 0 {VDDA_MIN}", f"vo out 0 {VDDA_MIN - FULL_SCALE * LOAD_MAX}", f"va other 0 {VDDA_MIN}",
             "x1 cn g 0 out other 0 dac_switch",
             f"iu cn 0 {UNARY_UNITS * UNIT_CURRENT:.6e}",
             ".control", "set num_threads=1", "op", "print v(cn)", ".endc", ".end", ""]
    return "\n".join(lines), ["v(cn)"]


def hot_crossing():
    """Repeat the headroom check at the slow corner, 85 C and the lowest supply."""
    print("size: checking headroom at mos_ss, 85 C, 1.14 V", flush=True)
    text, names = common_node_deck("ss_hot")
    common = read_prints(run_ngspice("hot_common.cir", text), names)["v(cn)"]
    _, _, point = bias_unit([f".include {UNIT_NETLIST}"], "ss_hot", "hot", common)
    return {"common": common, "point": point,
            "room": common - point["source_vdss"] - point["cascode_vdss"],
            "cascode_margin": point["cascode_vds"] - point["cascode_vdss"]}


# Product cell check

def netlist_sizes(path):
    if not path.is_file():
        raise SizingError(f"missing {path}; run make {path.relative_to(ROOT)}")
    sizes = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(xm[12])\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\s+(.*)$", line.strip(), re.I)
        if match:
            params = dict(re.findall(r"(\w+)=(\S+)", match.group(2)))
            sizes[match.group(1).lower()] = (parse_length(params["w"]), parse_length(params["l"]))
    if set(sizes) != {"xm1", "xm2"}:
        raise SizingError(f"{path}: source xm1 and cascode xm2 not both found")
    return sizes["xm1"], sizes["xm2"]


def parse_length(text):
    match = re.fullmatch(r"([0-9.]+)(u|n)?", text.strip().lower())
    if not match:
        raise SizingError(f"unreadable length {text!r}")
    scale = {"u": 1e-6, "n": 1e-9, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def monte_carlo_deck(seed, vbn, vcas, drain):
    lib, temperature = CORNERS["ss_cold_mismatch"]
    lines = [f"* unit current spread, seed {seed}", f".lib cornerMOSlv.lib {lib}",
             f".option seed={seed}", f".temp {temperature}", f".include {UNIT_NETLIST}",
             f"vb vbn 0 {vbn:.6f}", f"vc vcas 0 {vcas:.6f}", f"vd d 0 {drain:.6f}"]
    names = []
    for copy in range(CHECK_COPIES):
        lines += [f"vm{copy} d d{copy} 0", f"x{copy} d{copy} vbn vcas 0 dac_unit"]
        names.append(f"i(vm{copy})")
    lines += [".control", "set num_threads=1", "op", *[f"print {name}" for name in names],
              ".endc", ".end", ""]
    return "\n".join(lines), names


def check_unit(source, cascode, constants, budget):
    print("size: checking build/cells/dac_unit.spice at ss_cold", flush=True)

    # Compare the netlisted sizes with the solution
    cell_source, cell_cascode = netlist_sizes(UNIT_NETLIST)
    for label, solved, drawn in (("source", source, cell_source), ("cascode", cascode, cell_cascode)):
        if any(abs(a - b) > 1e-9 for a, b in zip(solved, drawn)):
            raise SizingError(f"dac_unit {label} is W {drawn[0] * 1e6:.2f} um L {drawn[1] * 1e6:.2f} um, "
                              f"solved W {solved[0] * 1e6:.2f} um L {solved[1] * 1e6:.2f} um")

    # Bias the unit at the lowest common node
    unit_lines = [f".include {UNIT_NETLIST}"]
    vbn, vcas, point = bias_unit(unit_lines, "ss_cold", "check", budget["common_min"])
    for device in ("source", "cascode"):
        if point[f"{device}_ad"] <= 0 or point[f"{device}_cjd"] <= 0:
            raise SizingError(f"{device} drain junction is zero")

    # Measure output resistance at the lowest common node
    text, names = unit_deck("unit output resistance", "ss_cold", unit_lines, vbn, vcas,
                            budget["common_min"] + 0.05)
    upper = unit_values(names, read_prints(run_ngspice("check_rout.cir", text), names))
    resistance = 0.05 / (upper["current"] - point["current"])

    # Sample the unit current spread
    print(f"size: sampling unit current, {len(CHECK_SEEDS)} seeds x {CHECK_COPIES} units "
          f"(mos_ss_mismatch, -40 C)", flush=True)
    jobs, names = [], None
    for seed in CHECK_SEEDS:
        text, names = monte_carlo_deck(seed, vbn, vcas, budget["common_min"])
        jobs.append((f"check_{seed}.cir", text))
    outputs = run_parallel(jobs)
    currents = np.concatenate([list(read_prints(output, names).values()) for output in outputs])
    spread = float(np.std(currents, ddof=1) / np.mean(currents))

    source_overdrive = point["source_vgs"] - point["source_vth"]
    margins = {"source": point["source_vds"] - point["source_vdss"],
               "cascode": point["cascode_vds"] - point["cascode_vdss"]}
    return {"vbn": vbn, "vcas": vcas, "point": point, "rout": resistance,
            "sigma_mc": spread, "samples": currents.size, "mean_current": float(np.mean(currents)),
            "sigma_model": current_sigma(source[0], source[1], source_overdrive, constants),
            "margins": margins}


# Report

def report(kit_values, a_vt, a_beta, table, budget, source, cascode, switch, check, hot):
    point = check["point"]
    lines = ["tekwake-dac unit sizing (make size)", ""]
    lines.append("Pelgrom fit, sg13_lv nmos, mos_tt_mismatch, 27 C, "
                 f"{len(FIT_SEEDS)} seeds x {FIT_COPIES} copies per geometry")
    lines.append("  W um  L um  sigma_VT mV  off fit %  sigma_beta %  off fit %  sigma_Vgs mV  sigma_I %")
    for row in table:
        lines.append(f"  {row['width'] * 1e6:4.1f}  {row['length'] * 1e6:4.1f}  "
                     f"{row['sigma_vt'] * 1e3:11.3f}  {row['spread_vt'] * 100:+9.1f}  "
                     f"{row['sigma_beta'] * 100:12.3f}  {row['spread_beta'] * 100:+9.1f}  "
                     f"{row['sigma_vgs'] * 1e3:12.3f}  {row['sigma_current'] * 100:9.3f}")
    lines.append(f"  sigma_Vgs at fixed current and sigma_I at fixed gate voltage, "
                 f"{REPORT_DENSITY * 1e6:.1f} uA per square")
    lines.append(f"  A_VT   fit {a_vt * 1e9:.2f} mV um, kit {kit_values['a_vt'] * 1e9:.2f} mV um")
    lines.append(f"  A_beta fit {a_beta * 1e8:.3f} % um, kit {kit_values['a_beta'] * 1e8:.3f} % um")
    lines.append(f"  kit width and length spreads {kit_values['sigma_w'] * 1e9:.0f} nm and "
                 f"{kit_values['sigma_l'] * 1e9:.0f} nm")
    lines.append("")
    lines.append("Headroom at ss_cold (1.14 V, -40 C, 55 ohm load)")
    lines.append(f"  lowest output            {budget['output_min']:.3f} V")
    lines.append(f"  lowest common node       {budget['common_min']:.3f} V")
    lines.append(f"  source plus cascode      {budget['stack']:.3f} V (limit {SOURCE_CASCODE_LIMIT:.2f} V, "
                 f"{COMMON_NODE_DIP:.2f} V kept for the common-node dip)")
    lines.append(f"  overdrives               source {budget['source_overdrive'] * 1e3:.0f} mV, "
                 f"cascode {CASCODE_OVERDRIVE * 1e3:.0f} mV, switch {switch['overdrive'] * 1e3:.0f} mV")
    lines.append("")
    lines.append("Solution")
    lines.append(f"  source   W {source[0] * 1e6:.2f} um  L {source[1] * 1e6:.2f} um")
    lines.append(f"  cascode  W {cascode[0] * 1e6:.2f} um  L {cascode[1] * 1e6:.2f} um")
    lines.append(f"  switch   L {SWITCH_LENGTH * 1e6:.2f} um needs W {switch['width_per_unit'] * 1e6:.2f} um "
                 f"per unit ({switch['width_per_cell'] * 1e6:.1f} um per unary cell) for V_GS "
                 f"{SWITCH_VGS_MAX:.2f} V, V_T {switch['threshold'] * 1e3:.0f} mV, "
                 f"V_DS - V_dsat {switch['margin'] * 1e3:.0f} mV")
    lines.append("")
    lines.append("Operating point of dac_unit at ss_cold, drain at the lowest common node")
    lines.append(f"  vbn {check['vbn']:.4f} V  vcas {check['vcas']:.4f} V  "
                 f"I {point['current'] * 1e6:.4f} uA  source drain {point['node']:.4f} V")
    for device in ("source", "cascode"):
        lines.append(f"  {device:8s} V_GS {point[device + '_vgs']:.3f} V  V_T {point[device + '_vth']:.3f} V  "
                     f"Vod {(point[device + '_vgs'] - point[device + '_vth']) * 1e3:.1f} mV  "
                     f"V_dsat {point[device + '_vdss'] * 1e3:.1f} mV  "
                     f"V_DS - V_dsat {check['margins'][device] * 1e3:.1f} mV  "
                     f"AD {point[device + '_ad'] * 1e12:.3f} um2")
    name, margin = worst_margin(check["margins"])
    lines.append(f"  worst saturation margin  {margin * 1e3:.1f} mV ({name})")
    spare = check["margins"]["cascode"] - SATURATION_MARGIN
    lines.append(f"  cascode margin above {SATURATION_MARGIN * 1e3:.0f} mV  {spare * 1e3:.1f} mV "
                 f"(common-node dip budget {COMMON_NODE_DIP * 1e3:.0f} mV)")
    lines.append(f"  output resistance        {check['rout'] / 1e6:.0f} Mohm")
    lines.append(f"  sigma(I_u)/I_u           model {check['sigma_model'] * 100:.3f} %, "
                 f"Monte Carlo {check['sigma_mc'] * 100:.3f} % ({check['samples']} units, "
                 f"mean {check['mean_current'] * 1e6:.3f} uA)")
    hot_point = hot["point"]
    lines.append("")
    lines.append("Crossing at mos_ss, 85 C, 1.14 V (not a specification corner)")
    lines.append(f"  common node {hot['common']:.3f} V under the unary switch pair of dac_switch")
    lines.append(f"  source V_dsat {hot_point['source_vdss'] * 1e3:.1f} mV, cascode V_dsat "
                 f"{hot_point['cascode_vdss'] * 1e3:.1f} mV, {hot['room'] * 1e3:.1f} mV above both "
                 f"for the two margins, the dip and the vcas spread")
    lines.append(f"  cascode V_DS - V_dsat {hot['cascode_margin'] * 1e3:.1f} mV with the source at "
                 f"{SATURATION_MARGIN * 1e3:.0f} mV margin")
    return "\n".join(lines) + "\n"


def verdict(check):
    failures = []
    if check["sigma_mc"] > SIGMA_TARGET:
        failures.append(f"sigma {check['sigma_mc'] * 100:.3f} % above {SIGMA_TARGET * 100:.1f} %")
    name, margin = worst_margin(check["margins"])
    if margin < SATURATION_MARGIN - 1e-3:
        failures.append(f"{name} margin {margin * 1e3:.1f} mV below {SATURATION_MARGIN * 1e3:.0f} mV")
    if check["margins"]["cascode"] < SATURATION_MARGIN + COMMON_NODE_DIP:
        failures.append(f"cascode margin {check['margins']['cascode'] * 1e3:.1f} mV leaves less than "
                        f"{COMMON_NODE_DIP * 1e3:.0f} mV for the common-node dip")
    if check["rout"] < 10e6:
        failures.append(f"output resistance {check['rout'] / 1e6:.1f} Mohm below 10 Mohm")
    return failures


def main():
    # Read the kit's mismatch form
    kit = kit_root()
    prepare(kit)
    kit_values = kit_mismatch(kit)

    # Fit the constants from mismatch runs
    a_vt, a_beta, table = fit_constants(kit_values)
    print(f"size: A_VT {a_vt * 1e9:.2f} mV um, A_beta {a_beta * 1e8:.3f} % um", flush=True)
    constants = dict(kit_values, a_vt=a_vt, a_beta=a_beta)

    # Solve matching and headroom at ss_cold
    budget = headroom()
    source, cascode = size_unit(constants, budget)
    switch = switch_overdrive(budget)

    # Check the product cell
    check = check_unit(source, cascode, constants, budget)
    hot = hot_crossing()

    # Write the results
    text = report(kit_values, a_vt, a_beta, table, budget, source, cascode, switch, check, hot)
    (BUILD / "size.txt").write_text(text)
    print(text, end="")
    failures = verdict(check)
    for failure in failures:
        print(f"size: FAIL {failure}")
    print(f"size: results in {(BUILD / 'size.txt').relative_to(ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SizingError as error:
        print(f"size: FAIL {error}", flush=True)
        sys.exit(1)
