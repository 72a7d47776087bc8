"""Sizing math tests."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import size  # noqa: E402

KIT = {"a_vt": 3.9e-9, "a_beta": 5e-9, "sigma_w": 4e-9, "sigma_l": 2e-9}
PELGROM_ONLY = dict(KIT, sigma_w=0.0, sigma_l=0.0)


# Column files

def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    return path


def test_read_columns_returns_named_columns(tmp_path):
    path = write_table(tmp_path / "a.txt", ["v-sweep", "i(va)", "i(vb)"],
                       [["0.1", "1e-6", "2e-6"], ["0.2", "3e-6", "4e-6"]])
    scale, columns = size.read_columns(path, ["i(va)", "i(vb)"], 2)
    assert scale.tolist() == [0.1, 0.2]
    assert columns["i(vb)"].tolist() == [2e-6, 4e-6]


@pytest.mark.parametrize("header, rows, expected_rows", [
    (["v-sweep", "i(vb)", "i(va)"], [["0.1", "1", "2"], ["0.2", "3", "4"]], 2),
    (["v-sweep", "i(va)", "i(vb)"], [["0.1", "1", "2"]], 2),
    (["v-sweep", "i(va)", "i(vb)"], [["0.1", "1", "2"], ["0.2", "3", "nan"]], 2),
    (["v-sweep", "i(va)", "i(vb)"], [["0.1", "1", "2"], ["0.2", "3", "4x"]], 2),
    (["v-sweep", "i(va)", "i(vb)"], [["0.1", "1", "2"], ["0.2", "3"]], 2),
])
def test_read_columns_rejects_bad_tables(tmp_path, header, rows, expected_rows):
    path = write_table(tmp_path / "a.txt", header, rows)
    with pytest.raises(size.SizingError):
        size.read_columns(path, ["i(va)", "i(vb)"], expected_rows)


def test_read_columns_rejects_missing_file(tmp_path):
    with pytest.raises(size.SizingError):
        size.read_columns(tmp_path / "none.txt", ["i(va)"], 1)


def test_read_prints_reads_and_rejects():
    output = "Circuit: x\ni(vm) = 7.842932e-06\nv(x1.s) = 3.185651e-01\n"
    assert size.read_prints(output, ["i(vm)", "v(x1.s)"]) == {"i(vm)": 7.842932e-06, "v(x1.s)": 0.3185651}
    with pytest.raises(size.SizingError):
        size.read_prints(output, ["i(vm)", "v(x1.d)"])
    with pytest.raises(size.SizingError):
        size.read_prints("i(vm) = garbage\n", ["i(vm)"])


# Gate voltage at a fixed current

def test_gate_at_current_inverts_an_exponential():
    gate = np.linspace(0.1, 0.5, 401)
    current = 1e-9 * np.exp(gate / 0.04)
    assert size.gate_at_current(gate, current, 1e-9 * math.exp(0.3 / 0.04)) == pytest.approx(0.3, abs=1e-9)


def test_gate_at_current_rejects_falling_and_out_of_range_curves():
    gate = np.linspace(0.1, 0.5, 5)
    with pytest.raises(size.SizingError):
        size.gate_at_current(gate, np.array([5.0, 4.0, 3.0, 2.0, 1.0]), 2.5)
    with pytest.raises(size.SizingError):
        size.gate_at_current(gate, np.array([1.0, 2.0, 3.0, 4.0, 5.0]), 6.0)


# Threshold and current-factor split

def test_decompose_recovers_planted_shifts_with_their_signs():
    inverse_gm = np.array([0.03, 0.05, 0.08, 0.12, 0.2])
    threshold = np.array([2e-3, -1e-3, 0.5e-3])
    beta = np.array([0.01, -0.02, 0.0])
    shifts = threshold[:, None] - beta[:, None] * inverse_gm[None, :]
    found_threshold, found_beta = size.decompose(shifts, inverse_gm)
    assert found_threshold == pytest.approx(threshold, abs=1e-12)
    assert found_beta == pytest.approx(beta, abs=1e-12)


def test_decompose_rejects_mismatched_shapes():
    with pytest.raises(size.SizingError):
        size.decompose(np.zeros((3, 4)), np.array([0.1, 0.2, 0.3]))


# Pelgrom fit

def test_fit_pelgrom_returns_the_planted_constant():
    areas = np.array([1.0, 4.0, 16.0, 9.0]) * 1e-12
    constant, spread = size.fit_pelgrom(areas, 3.9e-9 / np.sqrt(areas))
    assert constant == pytest.approx(3.9e-9, rel=1e-12)
    assert np.max(np.abs(spread)) < 1e-12


def test_fit_pelgrom_tracks_a_factor_of_two():
    areas = np.array([1.0, 4.0, 16.0]) * 1e-12
    constant, _ = size.fit_pelgrom(areas, 2 * 3.9e-9 / np.sqrt(areas))
    assert constant == pytest.approx(7.8e-9, rel=1e-12)


def test_fit_pelgrom_flags_a_geometry_off_the_line():
    areas = np.array([1.0, 4.0, 16.0]) * 1e-12
    sigmas = 3.9e-9 / np.sqrt(areas)
    sigmas[1] *= 2
    _, spread = size.fit_pelgrom(areas, sigmas)
    assert np.argmax(np.abs(spread)) == 1
    assert spread[1] > 0.25


def test_fit_pelgrom_needs_two_geometries():
    with pytest.raises(size.SizingError):
        size.fit_pelgrom([1e-12], [3.9e-3])


# Matching relation

def test_current_sigma_uses_the_per_device_form():
    # (A_beta^2 + 4 A_VT^2 / Vod^2) / (W L) at W L = 10 um^2, Vod = 0.25 V: 998.44e-18 / 10e-12
    sigma = size.current_sigma(2e-6, 5e-6, 0.25, PELGROM_ONLY)
    assert sigma == pytest.approx(math.sqrt(99.844e-6), rel=1e-9)
    assert sigma != pytest.approx(math.sqrt(99.844e-6 / 2), rel=1e-3)


def test_current_sigma_adds_width_and_length_spreads():
    sigma = size.current_sigma(2e-6, 5e-6, 0.25, KIT)
    assert sigma == pytest.approx(math.sqrt(99.844e-6 + 4e-6 + 0.16e-6), rel=1e-9)


def test_solve_source_matches_the_closed_form():
    current, sigma, overdrive, k_prime = 7.843e-6, 0.01, 0.25, 470e-6
    width, length = size.solve_source(current, sigma, overdrive, k_prime, PELGROM_ONLY)
    a_vt, a_beta = PELGROM_ONLY["a_vt"], PELGROM_ONLY["a_beta"]
    width_closed = math.sqrt(2 * current / (k_prime * sigma**2)
                             * (a_beta**2 / overdrive**2 + 4 * a_vt**2 / overdrive**4))
    length_closed = math.sqrt(k_prime / (2 * current * sigma**2) * (a_beta**2 * overdrive**2 + 4 * a_vt**2))
    assert width == pytest.approx(width_closed, rel=1e-9)
    assert length == pytest.approx(length_closed, rel=1e-9)


def test_solve_source_meets_both_relations_with_spreads():
    current, sigma, overdrive, k_prime = 7.843e-6, 0.01, 0.25, 470e-6
    width, length = size.solve_source(current, sigma, overdrive, k_prime, KIT)
    assert size.current_sigma(width, length, overdrive, KIT) == pytest.approx(sigma, rel=1e-5)
    assert width / length == pytest.approx(2 * current / (k_prime * overdrive**2), rel=1e-9)


def test_solve_source_rejects_an_unreachable_target():
    with pytest.raises(size.SizingError):
        size.solve_source(7.843e-6, 1e-4, 0.25, 470e-6, dict(KIT, sigma_w=1e-6))


# Headroom relation

def test_headroom_budget():
    budget = size.headroom()
    assert budget["output_min"] == pytest.approx(1.03)
    assert budget["common_min"] == pytest.approx(0.64)
    assert budget["stack"] == pytest.approx(0.37)
    assert budget["source_overdrive"] == pytest.approx(0.25)


def test_source_overdrive_follows_the_cascode_share_not_its_sizing(monkeypatch):
    monkeypatch.setattr(size, "CASCODE_OVERDRIVE", 0.05)
    assert size.headroom()["source_overdrive"] == pytest.approx(0.25)
    monkeypatch.setattr(size, "CASCODE_SHARE", 0.15)
    assert size.headroom()["source_overdrive"] == pytest.approx(0.22)


# Common node at the slow, hot crossing

def test_common_node_deck_loads_the_unary_switch(tmp_path, monkeypatch):
    switch = tmp_path / "dac_switch.spice"
    switch.write_text(".subckt dac_switch cn gp gn outp outn vss\n.ends\n")
    monkeypatch.setattr(size, "SWITCH_NETLIST", switch)
    text, names = size.common_node_deck("ss_hot")
    assert f".include {switch}" in text
    assert ".temp 85.0" in text and "mos_ss" in text
    assert "iu cn 0 6.274510e-05" in text
    assert names == ["v(cn)"]


def test_common_node_deck_needs_the_switch_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(size, "SWITCH_NETLIST", tmp_path / "missing.spice")
    monkeypatch.setattr(size, "ROOT", tmp_path)
    with pytest.raises(size.SizingError):
        size.common_node_deck("ss_hot")


def test_worst_margin_in_both_orders():
    assert size.worst_margin({"source": 0.10, "cascode": 0.18}) == ("source", 0.10)
    assert size.worst_margin({"source": 0.18, "cascode": 0.10}) == ("cascode", 0.10)


def test_verdict_catches_each_shortfall():
    good = {"sigma_mc": 0.0095, "margins": {"source": 0.100, "cascode": 0.185}, "rout": 13e6}
    assert size.verdict(good) == []
    assert len(size.verdict(dict(good, sigma_mc=0.019))) == 1
    assert len(size.verdict(dict(good, margins={"source": 0.05, "cascode": 0.185}))) == 1
    assert len(size.verdict(dict(good, margins={"source": 0.100, "cascode": 0.15}))) == 1
    assert len(size.verdict(dict(good, rout=6.5e6))) == 1


def test_snap_rounds_to_the_grid():
    assert size.snap(4.38e-6, 0.05e-6, up=True) == pytest.approx(4.40e-6)
    assert size.snap(2.364e-6, 0.01e-6) == pytest.approx(2.36e-6)


# Netlist and kit parsing

def test_netlist_sizes_reads_source_and_cascode(tmp_path):
    path = tmp_path / "dac_unit.spice"
    path.write_text(".subckt dac_unit d vbn vcas vss\n"
                    "XM2 d vcas s vss sg13_lv_nmos w=1.40u l=0.5u ng=1 m=1\n"
                    "XM1 s vbn vss vss sg13_lv_nmos w=2.36u l=4.4u ng=1 m=1\n.ends\n")
    source, cascode = size.netlist_sizes(path)
    assert source == pytest.approx((2.36e-6, 4.4e-6))
    assert cascode == pytest.approx((1.40e-6, 0.5e-6))


def test_netlist_sizes_rejects_a_missing_device(tmp_path):
    path = tmp_path / "dac_unit.spice"
    path.write_text(".subckt dac_unit d vbn vcas vss\nXM1 s vbn vss vss sg13_lv_nmos w=2.36u l=4.4u\n.ends\n")
    with pytest.raises(size.SizingError):
        size.netlist_sizes(path)
    with pytest.raises(size.SizingError):
        size.parse_length("4.4q")


def test_parse_params_reads_and_rejects():
    text = ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_nmos_factuo_mm  = 0.005\n"
    values = size.parse_params(text, ["sg13g2_lv_nmos_delvto_mm", "sg13g2_lv_nmos_factuo_mm"])
    assert values == {"sg13g2_lv_nmos_delvto_mm": 0.0039, "sg13g2_lv_nmos_factuo_mm": 0.005}
    with pytest.raises(size.SizingError):
        size.parse_params(text, ["sg13g2_lv_nmos_dw_mm"])


def test_kit_root_fails_on_a_wrong_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(size, "KIT_NAME", "nokit")
    with pytest.raises(size.SizingError):
        size.kit_root()
