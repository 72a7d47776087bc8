"""Model parameters from block runs"""
import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from tekwake import measure, ngspice, static
from tekwake.array import CELLS
from tekwake.rawfile import RawError, read
from tekwake.static import StaticError, WEIGHTS, cell_bits

ROOT = Path(__file__).resolve().parent.parent
FIT_DECK = ROOT / "benches/model_fit.sp"
ODD_EVEN_DECK = ROOT / "benches/model_oddeven.sp"
SIDES = ("p", "n")
P, N = 0, 1

# Cell fits are taken about this drop below the supply, where the switching run holds the outputs
REFERENCE_DROP = 0.05

# Switching windows around each falling clk edge
# The rising clk edge half a period after the update moves the cell currents by
# up to about 1 %, so a share within 2 % of its step, on the mean over the last
# 0.3 ns, counts as settled, with no point of it more than 5 % away.
BEFORE = 0.3e-9
AFTER = 3.0e-9
SETTLED_SPAN = 0.3e-9
SETTLED_SHARE = 0.02
SETTLED_POINT = 0.05
STEP_AGREEMENT = 0.1

# A single pole must hold from 20 MHz to 1 GHz
POLE_AGREEMENT = 0.05
LOAD_RANGE = (25.0, 100.0)
CAPACITANCE_RANGE = (0.5e-12, 20e-12)
UNITS = int(WEIGHTS.sum())
CAPACITANCE_LINE = re.compile(r"^cap (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


class FitError(Exception):
    pass


def log(message):
    print(f"fit: {message}", file=sys.stderr)


@dataclass
class Parameters:
    vref: float
    v_supply: np.ndarray
    r_load: np.ndarray
    c_base: np.ndarray
    c_unit: np.ndarray
    i_cell: np.ndarray
    g_cell: np.ndarray
    on_delay: np.ndarray
    on_width: np.ndarray
    off_delay: np.ndarray
    off_width: np.ndarray

    def lines(self):
        rows = [f"vref 0 {self.vref:.12e}"]
        for item in fields(self)[1:]:
            values = np.asarray(getattr(self, item.name), float)
            expected = (2,) if values.ndim == 1 else (2, CELLS)
            if values.shape != expected or not np.all(np.isfinite(values)):
                raise FitError(f"parameter {item.name} has shape {values.shape} or a value "
                               f"that is not finite")
            rows += [f"{item.name} {index} {value:.12e}"
                     for index, value in enumerate(values.reshape(-1))]
        return rows

    def write(self, path):
        Path(path).write_text("\n".join(self.lines()) + "\n")

    def settled(self, codes):
        """Both outputs once every transition has ended, from the model's own equations"""
        outputs = []
        for code in codes:
            on_n = cell_bits(int(code)).astype(bool)
            side_v = []
            for side, on in ((P, ~on_n), (N, on_n)):
                conductance = 1 / self.r_load[side] + np.sum(self.g_cell[side][on])
                source = (self.v_supply[side] / self.r_load[side]
                          - np.sum(self.i_cell[side][on] - self.g_cell[side][on] * self.vref))
                side_v.append(source / conductance)
            outputs.append(side_v)
        return np.array(outputs)


def line_fit(voltage, current):
    slope, offset = np.polyfit(voltage, current, 1)
    residual = np.max(np.abs(slope * voltage + offset - current))
    return slope, offset, residual


def fit_cells(cells, vref):
    """Each cell's current at vref and its slope, and each load as a resistor to a supply"""
    voltage = cells.out
    if not voltage.min() <= vref <= voltage.max():
        raise FitError(f"vref {vref:.3f} V lies outside the swept {voltage.min():.3f} to "
                       f"{voltage.max():.3f} V")
    i_cell, g_cell = np.zeros((2, CELLS)), np.zeros((2, CELLS))
    worst = 0.0
    for side, table in ((P, cells.on_p), (N, cells.on_n)):
        for k in range(CELLS):
            slope, offset, residual = line_fit(voltage, table[k])
            i_cell[side, k] = slope * vref + offset
            g_cell[side, k] = slope
            if i_cell[side, k] <= 0:
                raise FitError(f"cell {k} sinks no current from output {SIDES[side]}, "
                               f"to which it is steered")
            worst = max(worst, residual / i_cell[side, k])

    v_supply, r_load = np.zeros(2), np.zeros(2)
    for side, load in ((P, cells.load_p), (N, cells.load_n)):
        slope, offset, residual = line_fit(voltage, load)
        if slope >= 0:
            raise FitError(f"the {SIDES[side]} load current rises with its output voltage")
        r_load[side] = -1 / slope
        v_supply[side] = offset * r_load[side]
        if not LOAD_RANGE[0] <= r_load[side] <= LOAD_RANGE[1]:
            raise FitError(f"the {SIDES[side]} load fits {r_load[side]:.1f} Ohm, outside "
                           f"{LOAD_RANGE[0]:.0f} to {LOAD_RANGE[1]:.0f} Ohm")
    log(f"cells fitted, largest residual {worst * 100:.4f} % of a cell current, "
        f"loads {r_load[P]:.2f} and {r_load[N]:.2f} Ohm")
    return v_supply, r_load, i_cell, g_cell


def transition(time, current, edge, expected, name):
    """Step-equivalent instant and ramp width of one switch current"""
    start, stop = edge - BEFORE, edge + AFTER
    if start < time[0] or stop > time[-1]:
        raise FitError(f"{name}: the record does not cover {start * 1e9:.2f} to "
                       f"{stop * 1e9:.2f} ns")
    t, i = measure.window(time, current, start, stop)
    step = i[-1] - i[0]
    if np.sign(step) != np.sign(expected) or abs(step / expected - 1) > STEP_AGREEMENT:
        raise FitError(f"{name}: the current steps by {step * 1e6:.3f} uA, expected "
                       f"{expected * 1e6:.3f} uA")
    share = (i - i[0]) / step

    # Judge the tail by its mean, because trapezoidal integration rings from point
    # to point on a switch current, and bound each point more loosely
    tail_t, tail_share = measure.window(t, share, stop - SETTLED_SPAN, stop)
    tail_mean = np.sum((tail_share[1:] + tail_share[:-1]) / 2 * np.diff(tail_t)) / SETTLED_SPAN
    if abs(tail_mean - 1) > SETTLED_SHARE or np.max(np.abs(tail_share - 1)) > SETTLED_POINT:
        raise FitError(f"{name}: the current has not settled {AFTER * 1e9:.1f} ns after the edge")

    # Step with the same charge, and the width of the last rise from 10 to 90 %
    instant = stop - np.sum((share[1:] + share[:-1]) / 2 * np.diff(t))
    high = int(np.argmax(share >= 0.9))
    below = np.flatnonzero(share[:high] < 0.1)
    if high == 0 or below.size == 0:
        raise FitError(f"{name}: the current does not rise through 10 and 90 % of its step")
    low = below[-1]
    rise = t[low] + (0.1 - share[low]) / (share[low + 1] - share[low]) * (t[low + 1] - t[low])
    top = t[high - 1] + (0.9 - share[high - 1]) / (share[high] - share[high - 1]) \
        * (t[high] - t[high - 1])
    width = (top - rise) / 0.8
    if not (edge < instant - width / 2 and instant + width / 2 < stop) or width <= 0:
        raise FitError(f"{name}: the transition at {(instant - edge) * 1e12:.0f} ps, "
                       f"{width * 1e12:.0f} ps wide, lies outside its window")
    return instant - edge, width


def together(cell):
    """Every cell goes to outn at the first falling edge and back at the second"""
    return 0, 1


def odd_even(cell):
    """Odd cells go to outn at the first edge and back at the third, even cells at the second and fourth"""
    return (0, 2) if cell % 2 else (1, 3)


def fit_switching(plot, i_cell, schedule=together, edge_count=2, name="switching"):
    """Step-equivalent instants and widths of every cell's four transitions"""
    time = plot["time"]
    edges = measure.edges(time, plot["v(clk)"], True, f"{name} record v(clk)")
    if edges.size != edge_count:
        raise FitError(f"the {name} record holds {edges.size} falling clk edges, "
                       f"expected {edge_count}")
    tables = {key: np.zeros((2, CELLS))
              for key in ("on_delay", "on_width", "off_delay", "off_width")}
    for k in range(CELLS):
        currents = (plot[f"i(v.xdut.vp{k})"], plot[f"i(v.xdut.vn{k})"])
        to_n, to_p = schedule(k)
        for edge, arriving in ((edges[to_n], N), (edges[to_p], P)):
            leaving = 1 - arriving
            delay, width = transition(time, currents[arriving], edge, i_cell[arriving, k],
                                      f"{name} cell {k} onto {SIDES[arriving]}")
            tables["on_delay"][arriving, k], tables["on_width"][arriving, k] = delay, width
            delay, width = transition(time, currents[leaving], edge, -i_cell[leaving, k],
                                      f"{name} cell {k} off {SIDES[leaving]}")
            tables["off_delay"][leaving, k], tables["off_width"][leaving, k] = delay, width
    log(f"{name} fitted, delays {tables['on_delay'].min() * 1e12:.0f} to "
        f"{tables['off_delay'].max() * 1e12:.0f} ps after the clk edge")
    return tables


def instant_difference(first, second):
    """Largest difference of any cell's instant between two switching runs, and the cell"""
    difference = np.maximum(np.abs(first["on_delay"] - second["on_delay"]),
                            np.abs(first["off_delay"] - second["off_delay"])).max(axis=0)
    worst = int(np.argmax(difference))
    return float(difference[worst]), worst


def run_odd_even(folder, header, netlist, parameters):
    """Odd and even cells switched on separate edges, against the run with all cells together"""
    folder = Path(folder)
    ngspice.simulate(ODD_EVEN_DECK, folder, header, netlist, "oddeven")
    try:
        plot = read(folder / "oddeven.raw")
    except RawError as error:
        raise FitError(str(error)) from None
    apart = fit_switching(plot, parameters.i_cell, odd_even, 4, "odd and even")
    together_tables = {key: getattr(parameters, key) for key in apart}
    difference, cell = instant_difference(together_tables, apart)
    log(f"odd and even apart against all together, largest difference "
        f"{difference * 1e12:.1f} ps at cell {cell}")
    return difference, cell


def read_capacitance(text):
    """Each output's capacitance with all cells on it and with none"""
    found = {}
    for side, level, *values in CAPACITANCE_LINE.findall(text):
        try:
            level, values = float(level), [float(value) for value in values]
        except ValueError:
            raise FitError(f"unparsed capacitance line for side {side}") from None
        if side not in SIDES:
            raise FitError(f"capacitance line names side {side!r}")
        steered_here = (level == 0) == (side == "p")
        low, mid, high = values
        if not CAPACITANCE_RANGE[0] <= mid <= CAPACITANCE_RANGE[1]:
            raise FitError(f"output {side} capacitance {mid * 1e12:.3f} pF is out of range")
        if max(abs(low - mid), abs(high - mid)) > POLE_AGREEMENT * mid:
            raise FitError(f"output {side} capacitance moves from {low * 1e12:.3f} to "
                           f"{high * 1e12:.3f} pF over the band, not a single pole")
        key = (side, steered_here)
        if key in found:
            raise FitError(f"two capacitance lines for output {side}")
        found[key] = mid
    if len(found) != 4:
        raise FitError(f"the log holds {len(found)} of 4 capacitance lines")
    c_base = np.array([found[(side, False)] for side in SIDES])
    c_unit = np.array([found[(side, True)] - found[(side, False)] for side in SIDES]) / UNITS
    for side, value in zip(SIDES, c_unit):
        if value < 0:
            raise FitError(f"output {side} capacitance falls when the cells are steered onto it")
    return c_base, c_unit


def model_dc_error(parameters, cells):
    """Largest difference of the model's settled output from the cell-current transfer, in LSB"""
    codes = np.arange(256)
    sides = parameters.settled(codes)
    model = sides[:, P] - sides[:, N]
    reference = cells.transfer(codes)
    lsb = (reference[-1] - reference[0]) / 255
    return float(np.max(np.abs(model - reference)) / lsb)


def run_fits(folder, header, netlist):
    folder = Path(folder)
    text = ngspice.simulate(FIT_DECK, folder, header, netlist, "fit")
    try:
        cells = static.read_cells(folder)
        vref = float(np.max(cells.out)) + static.DROP_SWEEP[0] - REFERENCE_DROP
        v_supply, r_load, i_cell, g_cell = fit_cells(cells, vref)
        switching = fit_switching(read(folder / "switching.raw"), i_cell)
    except (StaticError, RawError) as error:
        raise FitError(str(error)) from None
    c_base, c_unit = read_capacitance(text)
    parameters = Parameters(vref, v_supply, r_load, c_base, c_unit, i_cell, g_cell, **switching)
    path = folder / "model.params"
    parameters.write(path)
    error = model_dc_error(parameters, cells)
    log(f"wrote {path}, settled model within {error:.4f} LSB of the cell-current transfer")
    return parameters, error
