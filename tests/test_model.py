"""Real-number model tests"""
import shutil

import numpy as np
import pytest

from tekwake import fit, model, spectrum
from tekwake.array import CELLS, UNARY_CELLS
from tekwake.fit import N, P
from tekwake.model import ModelError
from tekwake.static import WEIGHTS, cell_bits

VDD = 1.2
R = 50.0
UNIT = 7.8e-6
PERIOD = 5e-9


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    return model.compile_model(tmp_path_factory.mktemp("model"))


def parameters(on_delay=600e-12, off_delay=600e-12, width=1e-12, c_base=1e-16, c_unit=0.0):
    table = np.ones((2, CELLS))
    delays = [np.broadcast_to(np.asarray(value, float), (2, CELLS)).copy()
              for value in (on_delay, off_delay)]
    return fit.Parameters(VDD - 0.05, np.full(2, VDD), np.full(2, R), np.full(2, c_base),
                          np.full(2, c_unit), UNIT * WEIGHTS * table, np.zeros((2, CELLS)),
                          delays[0], table * width, delays[1], table * width)


def play(tmp_path, program, values, codes):
    values.write(tmp_path / "model.params")
    return model.play(tmp_path, program, tmp_path / "model.params", codes, "words")


# Known answers

def test_settled_outputs_follow_the_cell_currents(tmp_path, program):
    values = parameters(c_base=2.6e-12, c_unit=1.2e-15, width=300e-12)
    codes = [0, 255, 128, 127, 96, 159, 1, 254]
    record = play(tmp_path, program, values, codes)
    expected = values.settled(codes)
    assert np.allclose(record.outp, expected[:, P], atol=1e-9)
    assert np.allclose(record.outn, expected[:, N], atol=1e-9)
    assert record.outp[0] - record.outn[0] == pytest.approx(-255 * UNIT * R, rel=1e-9)


def test_period_mean_carries_each_side_delay(tmp_path, program):
    # The LSB cell arrives on outn 1.0 ns and leaves outp 2.0 ns after its update
    values = parameters(on_delay=1.0e-9, off_delay=2.0e-9)
    record = play(tmp_path, program, values, [0, 0, 1, 1])
    step = UNIT * R
    assert record.mean_n[2] == pytest.approx(record.outn[1] - step * (PERIOD - 1.0e-9) / PERIOD,
                                             abs=1e-3 * step)
    assert record.mean_p[2] == pytest.approx(record.outp[1] + step * (PERIOD - 2.0e-9) / PERIOD,
                                             abs=1e-3 * step)
    assert record.mean_n[3] == pytest.approx(record.outn[3], abs=1e-9)
    assert record.mean_n[1] == pytest.approx(record.outn[0], abs=1e-9)

    # The first word is held from the start, as in the transistor benches
    assert record.mean_n[0] == pytest.approx(record.outn[0], abs=1e-9)
    assert record.mean_p[0] == pytest.approx(record.outp[0], abs=1e-9)


def charge_means(codes, delays):
    """Period means of each output with instant edges, from each cell's share of the period"""
    states = np.array([cell_bits(code) for code in codes])
    on_n = np.vstack([states[:1], states]).astype(float)
    share_n = on_n[1:] - (on_n[1:] - on_n[:-1]) * delays / PERIOD
    units_n = share_n @ WEIGHTS
    return VDD - R * UNIT * (WEIGHTS.sum() - units_n), VDD - R * UNIT * units_n


def test_skew_gradient_gives_its_spur(tmp_path, program):
    # A 100 ps gradient across the unary cells, binary cells at the first unary delay
    delays = np.full(CELLS, 600e-12)
    delays[:UNARY_CELLS] += np.arange(UNARY_CELLS) * 100e-12 / (UNARY_CELLS - 1)
    values = parameters(on_delay=delays, off_delay=delays)
    tone = spectrum.tone()
    codes = np.concatenate([tone[-model.WARM_UP:], tone])
    record = play(tmp_path, program, values, codes)
    found, spur = spectrum.sfdr((record.mean_p - record.mean_n)[model.WARM_UP:])

    # Same record by charge arithmetic
    mean_p, mean_n = charge_means(codes, delays)
    expected, expected_spur = spectrum.sfdr((mean_p - mean_n)[model.WARM_UP:])

    # Second harmonic of the thermometer level squared, through the period difference,
    # over the tone that the mean delay attenuates:
    # H2 / H1 = gradient per cell * amplitude in levels * sin(omega) / (2 T) / |1 - d (1 - z^-1) / T|
    gradient = 100e-12 / (UNARY_CELLS - 1)
    levels = 127.5 * 10 ** (-1 / 20) / 8
    omega = 2 * np.pi * spectrum.CYCLES / spectrum.SAMPLES
    mean_delay = 600e-12 + gradient * (127.5 / 8 - 0.5)
    carrier = abs(1 - mean_delay / PERIOD * (1 - np.exp(-1j * omega)))
    estimate = -20 * np.log10(gradient * levels * np.sin(omega) / (2 * PERIOD) / carrier)
    print(f"skew spur: model {found:.2f}, charge sum {expected:.2f}, estimate {estimate:.2f} dBc")

    assert spur == expected_spur == 2 * spectrum.CYCLES
    assert found == pytest.approx(expected, abs=0.05)
    assert found == pytest.approx(estimate, abs=0.3)

    # Without the gradient the spectrum is the quantiser's
    settled, _ = spectrum.sfdr((record.outp - record.outn)[model.WARM_UP:])
    assert settled > found + 15


# Records that must fail

def test_short_parameter_file_fails(tmp_path, program):
    lines = parameters().lines()
    (tmp_path / "model.params").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ModelError, match="416 values, expected 417"):
        model.play(tmp_path, program, tmp_path / "model.params", [0, 1], "words")


def repeat_line(lines, start):
    """The line after the first that begins with start becomes a copy of it"""
    number = next(number for number, line in enumerate(lines) if line.startswith(start))
    lines[number + 1] = lines[number]


def move_index(lines, start):
    """The side index 1 of the line that begins with start becomes 2"""
    number = next(number for number, line in enumerate(lines) if line.startswith(start))
    lines[number] = lines[number].replace(start, start.replace(" 1 ", " 2 "))


@pytest.mark.parametrize("garble, message", [
    (lambda lines: lines.__setitem__(3, lines[3].replace("r_load", "r_lode")), "unknown parameter"),
    (lambda lines: repeat_line(lines, "i_cell 5 "), "i_cell 5 given twice"),
    (lambda lines: move_index(lines, "r_load 1 "), "index 2 of r_load out of range"),
])
def test_garbled_parameter_file_fails(tmp_path, program, garble, message):
    lines = parameters().lines()
    garble(lines)
    (tmp_path / "model.params").write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match=message):
        model.play(tmp_path, program, tmp_path / "model.params", [0, 1], "words")


def test_transition_beyond_the_period_fails(tmp_path, program):
    with pytest.raises(ModelError, match="beyond"):
        play(tmp_path, program, parameters(on_delay=4.9e-9, width=400e-12), [0, 255])


RECORD = """word code mean_p mean_n outp outn
0 96 1.1 1.2 1.1 1.2
1 97 1.1 1.2 1.1 1.2
"""


@pytest.mark.parametrize("text, message", [
    (RECORD.replace("0 96 1.1", "0 96 1,1"), "unparsed"),
    (RECORD.replace("1 97 1.1 1.2 1.1 1.2", "1 97 1.1 1.2 1.1"), "four values"),
    (RECORD.replace("1 97", "2 97"), "not word 1"),
    (RECORD.replace("1 97", "1 98"), "differ"),
    (RECORD.replace("0 96 1.1", "0 96 nan"), "not finite"),
    (RECORD.replace("word code", "code word"), "does not begin"),
    ("\n".join(RECORD.split("\n")[:2]) + "\n", "1 words, expected 2"),
])
def test_bad_record_fails(tmp_path, text, message):
    (tmp_path / "words.out").write_text(text)
    with pytest.raises(ModelError, match=message):
        model.read_record(tmp_path / "words.out", [96, 97])


def test_missing_record_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.read_record(tmp_path / "words.out", [96, 97])


# Agreement figures

def test_period_means_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    wave = time * 1e8
    assert model.period_means(time, wave, [1e-9, 3e-9, 7e-9]) == pytest.approx([0.2, 0.5])


@pytest.mark.parametrize("order", [(5, 40), (40, 5)])
def test_agreement_picks_the_worst_word_in_both_orders(order):
    codes = np.arange(96, 160)
    lsb = 0.78e-3
    transistor = -0.025 + lsb * (codes - 128)
    model_read = transistor.copy()
    model_read[order[0]] += 0.1 * lsb
    model_read[order[1]] -= 0.2 * lsb
    error, code, mean = model.agreement(codes, transistor, transistor, model_read, transistor)
    assert error == pytest.approx(0.2, rel=1e-6)
    assert code == codes[order[1]]
    assert mean == pytest.approx(0.0, abs=1e-9)


def test_falling_transistor_ramp_fails():
    codes = np.arange(96, 160)
    transistor = -0.39e-3 * (codes - 128)
    with pytest.raises(ModelError, match="does not rise"):
        model.agreement(codes, transistor, transistor, transistor, transistor)


def test_skews_span_binary_and_unary_cells():
    delays = np.full(CELLS, 600e-12)
    delays[3] = 610e-12
    delays[33] = 750e-12
    values = parameters(on_delay=delays, off_delay=delays)
    assert model.skews(values) == pytest.approx((150e-12, 10e-12))
