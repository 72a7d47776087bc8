"""Model fit tests"""
import numpy as np
import pytest

from tekwake import fit
from tekwake.array import CELLS
from tekwake.fit import FitError, N, P
from tekwake.static import Cells, WEIGHTS

VDD = 1.2
VREF = 1.15
UNIT = 7.6e-6
EDGES = (3.025e-9, 8.025e-9)


class Plot(dict):
    def __getitem__(self, name):
        return dict.__getitem__(self, name.lower())


def synthetic_cells(r_load=(50.3, 49.8), slope=3.6e-9):
    out = VDD - np.arange(-0.005, 0.1251, 0.005)
    rng = np.random.default_rng(4)
    currents = UNIT * WEIGHTS[:, None] * (1 + 0.01 * rng.standard_normal((2, CELLS)))[..., None]
    on = currents + slope * (out - VREF)
    off = np.full((CELLS, out.size), 3e-11)
    loads = [(VDD - out) / r for r in r_load]
    return Cells(out, on[P], off, on[N], off, *loads), currents[..., 0]


def test_cells_fit_returns_currents_slope_and_loads():
    cells, currents = synthetic_cells()
    v_supply, r_load, i_cell, g_cell = fit.fit_cells(cells, VREF)
    assert np.allclose(i_cell, currents, rtol=1e-9)
    assert np.allclose(g_cell, 3.6e-9, rtol=1e-6)
    assert r_load == pytest.approx([50.3, 49.8], rel=1e-9)
    assert v_supply == pytest.approx([VDD, VDD], abs=1e-9)


def test_load_rising_with_voltage_fails():
    cells, _ = synthetic_cells()
    cells.load_p = -cells.load_p
    with pytest.raises(FitError, match="rises with its output voltage"):
        fit.fit_cells(cells, VREF)


def test_dead_cell_fails():
    cells, _ = synthetic_cells()
    cells.on_n[5] = 0.0
    with pytest.raises(FitError, match="sinks no current"):
        fit.fit_cells(cells, VREF)


def test_model_settles_on_the_cell_transfer():
    cells, _ = synthetic_cells()
    v_supply, r_load, i_cell, g_cell = fit.fit_cells(cells, VREF)
    zeros = np.zeros((2, CELLS))
    parameters = fit.Parameters(VREF, v_supply, r_load, np.full(2, 2.6e-12), np.full(2, 1e-15),
                                i_cell, g_cell, zeros, zeros, zeros, zeros)
    assert fit.model_dc_error(parameters, cells) < 1e-4


# Switching records

def ramp(time, instant, width):
    return np.clip((time - instant) / width + 0.5, 0, 1)


def glitch(time, instant, size):
    """A doublet that carries no charge"""
    return size * (np.exp(-((time - instant + 40e-12) / 20e-12) ** 2)
                   - np.exp(-((time - instant - 40e-12) / 20e-12) ** 2))


def switching_plot(delays, widths, currents):
    """delays and widths map (edge, side) to per-cell arrays; every cell goes to n, then back"""
    time = np.arange(0, 12.5e-9, 2e-12)
    clock = np.where((time > 0.5e-9) & (time < EDGES[0]), 1.2, 0.0)
    clock += np.where((time > 5.5e-9) & (time < EDGES[1]), 1.2, 0.0)
    plot = Plot({"time": time, "v(clk)": clock})
    for k in range(CELLS):
        shares = {}
        for side in (P, N):
            first = ramp(time, EDGES[0] + delays[0, side][k], widths[0, side][k])
            second = ramp(time, EDGES[1] + delays[1, side][k], widths[1, side][k])
            on_n = first - second
            share = on_n if side == N else 1 - on_n
            shares[side] = currents[side, k] * share + glitch(time, EDGES[0] + 0.15e-9, 0.3 * currents[side, k])
        plot[f"i(v.xdut.vp{k})"], plot[f"i(v.xdut.vn{k})"] = shares[P], shares[N]
    return plot


def delay_tables():
    cells = np.arange(CELLS)
    delays = {(0, N): 600e-12 + 2e-12 * cells, (0, P): 650e-12 + 1e-12 * cells,
              (1, P): 620e-12 + 3e-12 * cells, (1, N): 700e-12 - 1e-12 * cells}
    widths = {(0, N): np.full(CELLS, 80e-12), (0, P): np.full(CELLS, 700e-12),
              (1, P): np.full(CELLS, 100e-12), (1, N): np.full(CELLS, 900e-12)}
    return delays, widths


def test_switching_fit_returns_each_delay_in_its_place():
    delays, widths = delay_tables()
    currents = UNIT * np.vstack([WEIGHTS, WEIGHTS])
    tables = fit.fit_switching(switching_plot(delays, widths, currents), currents)

    # First edge: n arrives, p leaves. Second edge: p arrives, n leaves.
    assert np.allclose(tables["on_delay"][N], delays[0, N], atol=1e-12)
    assert np.allclose(tables["off_delay"][P], delays[0, P], atol=1e-12)
    assert np.allclose(tables["on_delay"][P], delays[1, P], atol=1e-12)
    assert np.allclose(tables["off_delay"][N], delays[1, N], atol=1e-12)
    assert np.allclose(tables["on_width"][N], 80e-12, atol=5e-12)
    assert np.allclose(tables["off_width"][N], 900e-12, atol=5e-12)


def test_half_current_step_fails():
    delays, widths = delay_tables()
    currents = UNIT * np.vstack([WEIGHTS, WEIGHTS])
    plot = switching_plot(delays, widths, currents)
    with pytest.raises(FitError, match="steps by"):
        fit.fit_switching(plot, 2 * currents)


def test_unsettled_transition_fails():
    delays, widths = delay_tables()
    widths[0, N] = np.full(CELLS, 6e-9)
    currents = UNIT * np.vstack([WEIGHTS, WEIGHTS])
    with pytest.raises(FitError):
        fit.fit_switching(switching_plot(delays, widths, currents), currents)


def test_record_without_second_edge_fails():
    delays, widths = delay_tables()
    currents = UNIT * np.vstack([WEIGHTS, WEIGHTS])
    plot = switching_plot(delays, widths, currents)
    plot["v(clk)"] = np.where(plot["time"] > 5e-9, 0.0, plot["v(clk)"])
    with pytest.raises(FitError, match="1 falling clk edges"):
        fit.fit_switching(plot, currents)


# Output capacitance

LOG = """
cap p 0 2.9778E-12 2.93435E-12 2.94543E-12
cap n 0 2.62697E-12 2.6265E-12 2.6168E-12
cap p 1.2 2.62699E-12 2.62651E-12 2.61668E-12
cap n 1.2 2.97769E-12 2.93425E-12 2.9453E-12
"""


def test_capacitance_with_and_without_cells():
    c_base, c_unit = fit.read_capacitance(LOG)
    assert c_base == pytest.approx([2.62651e-12, 2.6265e-12])
    assert c_unit == pytest.approx([(2.93435e-12 - 2.62651e-12) / 255,
                                    (2.93425e-12 - 2.6265e-12) / 255])


def test_capacitance_with_swapped_steering_fails():
    swapped = LOG.replace("p 0 ", "p x ").replace("p 1.2 ", "p 0 ").replace("p x ", "p 1.2 ")
    with pytest.raises(FitError, match="falls"):
        fit.read_capacitance(swapped)


def test_missing_capacitance_line_fails():
    with pytest.raises(FitError, match="3 of 4"):
        fit.read_capacitance(LOG.replace("cap n 1.2", "cop n 1.2"))


def test_garbled_capacitance_fails():
    with pytest.raises(FitError, match="unparsed"):
        fit.read_capacitance(LOG.replace("2.6265E-12", "2.6265F-12"))


def test_capacitance_of_no_single_pole_fails():
    with pytest.raises(FitError, match="single pole"):
        fit.read_capacitance(LOG.replace("2.6168E-12", "3.2E-12"))


def test_parameter_file_holds_every_value(tmp_path):
    delays, _ = delay_tables()
    table = np.ones((2, CELLS))
    parameters = fit.Parameters(VREF, np.full(2, VDD), np.full(2, 50.0), np.full(2, 2.6e-12),
                                np.full(2, 1e-15), table * UNIT, table * 3e-9, table * 6e-10,
                                table * 8e-11, table * 6e-10, table * 7e-10)
    parameters.write(tmp_path / "model.params")
    lines = (tmp_path / "model.params").read_text().split("\n")[:-1]
    assert len(lines) == 1 + 4 * 2 + 6 * 2 * CELLS
    assert lines[0] == f"vref 0 {VREF:.12e}"
    parameters.on_delay[1, 3] = np.nan
    with pytest.raises(FitError, match="on_delay"):
        parameters.lines()


# Odd and even cells on separate edges

ODD_EVEN_EDGES = (3e-9, 8e-9, 13e-9, 18e-9)


def odd_even_plot(delays, currents, odd_first=True):
    """Odd cells go to n at the first edge and back at the third, even cells at the second and fourth"""
    time = np.arange(0, 22.5e-9, 2e-12)
    clock = np.zeros_like(time)
    for edge in ODD_EVEN_EDGES:
        clock += np.where((time > edge - 2.5e-9) & (time < edge), 1.2, 0.0)
    plot = Plot({"time": time, "v(clk)": clock})
    for k in range(CELLS):
        early = (k % 2 == 1) == odd_first
        to_n, to_p = (ODD_EVEN_EDGES[0], ODD_EVEN_EDGES[2]) if early else (ODD_EVEN_EDGES[1], ODD_EVEN_EDGES[3])
        shares = {}
        for side in (P, N):
            on_n = (ramp(time, to_n + delays[0, side][k], 100e-12)
                    - ramp(time, to_p + delays[1, side][k], 100e-12))
            shares[side] = currents[side, k] * (on_n if side == N else 1 - on_n)
        plot[f"i(v.xdut.vp{k})"], plot[f"i(v.xdut.vn{k})"] = shares[P], shares[N]
    return plot


def test_odd_even_fit_returns_each_delay_in_its_place():
    delays, _ = delay_tables()
    currents = UNIT * np.vstack([WEIGHTS, WEIGHTS])
    tables = fit.fit_switching(odd_even_plot(delays, currents), currents, fit.odd_even, 4, "apart")
    assert np.allclose(tables["on_delay"][N], delays[0, N], atol=1e-12)
    assert np.allclose(tables["off_delay"][P], delays[0, P], atol=1e-12)
    assert np.allclose(tables["on_delay"][P], delays[1, P], atol=1e-12)
    assert np.allclose(tables["off_delay"][N], delays[1, N], atol=1e-12)


def test_odd_even_swapped_fails():
    delays, _ = delay_tables()
    currents = UNIT * np.vstack([WEIGHTS, WEIGHTS])
    plot = odd_even_plot(delays, currents, odd_first=False)
    with pytest.raises(FitError, match="steps by"):
        fit.fit_switching(plot, currents, fit.odd_even, 4, "apart")


def test_odd_even_record_needs_four_edges():
    delays, widths = delay_tables()
    currents = UNIT * np.vstack([WEIGHTS, WEIGHTS])
    with pytest.raises(FitError, match="2 falling clk edges, expected 4"):
        fit.fit_switching(switching_plot(delays, widths, currents), currents, fit.odd_even, 4,
                          "apart")


@pytest.mark.parametrize("order", [1, -1])
def test_instant_difference_picks_the_worst_cell_in_both_orders(order):
    base = {key: np.full((2, CELLS), 600e-12) for key in ("on_delay", "off_delay")}
    other = {key: value.copy() for key, value in base.items()}
    first, second = (4, 31)[::order]
    other["on_delay"][N, first] += 3e-12
    other["off_delay"][P, second] -= 7e-12
    difference, cell = fit.instant_difference(base, other)
    assert difference == pytest.approx(7e-12)
    assert cell == second


# Settling judged on the tail's mean

def one_transition(tail):
    """A 100 ps step 0.6 ns after an edge at 3 ns, the given share over the last 0.3 ns, and the
    step's own level where the window ends 3 ns after the edge"""
    time = np.round(np.arange(0, 6.5e-9, 20e-12), 15)
    share = ramp(time, 3.6e-9, 100e-12)
    late = (time >= 5.7e-9) & (time < 6.0e-9)
    share[late] = tail(time[late])
    return time, UNIT * 8 * share


def test_point_to_point_ringing_in_the_tail_counts_as_settled():
    # Alternate 2.2 % above and below the step, as trapezoidal integration rings
    time, current = one_transition(lambda t: 1 + 0.022 * (-1) ** np.arange(t.size))
    delay, _ = fit.transition(time, current, 3e-9, UNIT * 8, "ringing")
    assert delay == pytest.approx(0.6e-9, abs=10e-12)


def test_ringing_past_the_point_bound_fails():
    time, current = one_transition(lambda t: 1 + 0.06 * (-1) ** np.arange(t.size))
    with pytest.raises(FitError, match="not settled"):
        fit.transition(time, current, 3e-9, UNIT * 8, "ringing")


@pytest.mark.parametrize("start", [0.94, 1.06])
def test_tail_still_moving_fails(start):
    time, current = one_transition(lambda t: start + (1 - start) * (t - 5.7e-9) / 0.3e-9)
    with pytest.raises(FitError, match="not settled"):
        fit.transition(time, current, 3e-9, UNIT * 8, "moving")
