"""Spectrum tests"""
import numpy as np
import pytest

from tekwake import spectrum
from tekwake.spectrum import SpectrumError

N = spectrum.SAMPLES
K = spectrum.CYCLES


def sine(cycles, amplitude=1.0, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(N) / N + phase)


def direct_sfdr(record):
    """Carrier over the largest other bin, from the DFT sum itself"""
    record = record - record.mean()
    n = np.arange(N)
    power = np.zeros(N // 2 + 1)
    for start in range(1, N // 2 + 1, 256):
        bins = np.arange(start, min(start + 256, N // 2 + 1))
        power[bins] = np.abs(np.exp(-2j * np.pi * np.outer(bins, n) / N) @ record) ** 2
    carrier = power[K]
    power[K] = 0
    return 10 * np.log10(carrier / power.max())


# Known answers

def test_tone_is_minus_one_dbfs_in_its_bin():
    codes = spectrum.tone()
    assert codes.size == N and codes.min() >= 0 and codes.max() <= 255
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean()))[K] / N
    assert amplitude == pytest.approx(127.5 * 10 ** (-1 / 20), rel=0.005)


def test_one_spur_sixty_db_down():
    value, spur = spectrum.sfdr(sine(K) + sine(2 * K, 1e-3))
    assert value == pytest.approx(60.0, abs=0.01)
    assert spur == 2 * K


@pytest.mark.parametrize("order", [(300, 1500), (1500, 300)])
def test_larger_of_two_spurs_in_both_orders(order):
    small, large = order
    value, spur = spectrum.sfdr(sine(K) + sine(small, 1e-3) + sine(large, 2e-3, 0.3))
    assert value == pytest.approx(20 * np.log10(1 / 2e-3), abs=0.01)
    assert spur == large


def test_ideal_quantiser_gives_its_sfdr():
    codes = spectrum.tone().astype(float)
    value, _ = spectrum.sfdr(codes)
    assert value == pytest.approx(direct_sfdr(codes), abs=0.01)

    # An ideal 8-bit quantiser lies between 60 and 75 dBc for a prime cycle count
    assert 60 < value < 75
    print(f"ideal 8-bit quantiser at {K}/{N}: {value:.2f} dBc")


# Records that must fail

def test_tone_in_the_wrong_bin_fails():
    with pytest.raises(SpectrumError, match="not the tone's bin"):
        spectrum.sfdr(sine(K - 1) + sine(K, 0.5))


def test_short_record_fails():
    with pytest.raises(SpectrumError, match="4095 samples"):
        spectrum.sfdr(sine(K)[:-1])


def test_nan_fails():
    record = sine(K)
    record[100] = np.nan
    with pytest.raises(SpectrumError, match="not finite"):
        spectrum.sfdr(record)
