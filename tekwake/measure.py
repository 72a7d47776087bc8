"""DAC output measurements"""
from dataclasses import dataclass

import numpy as np

CODES = 256
FULL_SCALE = CODES - 1
SPAN = 0.200
SPAN_TOLERANCE = 0.15
GUARD = 0.1e-9
LOGIC_SWING = 0.5
BAND_LSB = 0.5
DRIFT_LSB = 0.1
DRIFT_WINDOW = 100e-9


class MeasureError(Exception):
    pass


@dataclass
class Static:
    inl: np.ndarray
    dnl: np.ndarray
    inl_lsb: float
    dnl_lsb: float
    span: float


@dataclass
class Reference:
    mid_p: float
    mid_n: float
    lsb_p: float
    lsb_n: float
    span: float


@dataclass
class Wake:
    wake: float
    drift_lsb: float


def check_span(span, nominal=SPAN, name="v(outp)-v(outn)"):
    low, high = nominal * (1 - SPAN_TOLERANCE), nominal * (1 + SPAN_TOLERANCE)
    if span <= 0:
        raise MeasureError(f"{name} falls with code by {-span * 1e3:.1f} mV, "
                           "swapped output polarity")
    if not low <= span <= high:
        raise MeasureError(f"{name} span {span * 1e3:.1f} mV is outside "
                           f"{low * 1e3:.0f} to {high * 1e3:.0f} mV")
    return span


def check_stop(time, stop, name="record"):
    if time.size < 2 or time[0] != 0 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{name}: time does not run forward from 0")
    if abs(time[-1] - stop) > 1e-6 * stop:
        raise MeasureError(f"{name} ends at {time[-1] * 1e9:.3f} ns, "
                           f"the deck stops at {stop * 1e9:.3f} ns")


def static(codes, vdiff):
    codes, vdiff = np.asarray(codes, float), np.asarray(vdiff, float)
    if codes.shape != (CODES,) or vdiff.shape != (CODES,):
        raise MeasureError(f"sweep holds {codes.size} codes, expected {CODES}")
    if np.max(np.abs(codes - np.arange(CODES))) > 1e-6:
        raise MeasureError(f"sweep does not hold codes 0 to {FULL_SCALE} in order")
    span = check_span(vdiff[-1] - vdiff[0])

    # Fit end-point line
    lsb = span / FULL_SCALE
    inl = (vdiff - vdiff[0]) / lsb - codes
    dnl = np.diff(vdiff) / lsb - 1
    return Static(inl, dnl, float(np.max(np.abs(inl))), float(np.max(np.abs(dnl))), span)


def crossings(time, wave, level, falling):
    above = wave >= level
    index = np.flatnonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])
    fraction = (wave[index] - level) / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(time, wave, falling=True, name="clock"):
    low, high = np.min(wave), np.max(wave)
    if high - low < LOGIC_SWING:
        raise MeasureError(f"{name} swings {high - low:.3f} V, no logic edges")
    return crossings(time, wave, (low + high) / 2, falling)


def edge_grid(found, origin, period, tolerance, name="clock"):
    if found.size == 0:
        raise MeasureError(f"{name} has no edges")
    index = np.round((found - origin) / period).astype(int)
    offset = found - (origin + index * period)
    if np.any(np.abs(offset) > tolerance):
        at = np.argmax(np.abs(offset) > tolerance)
        raise MeasureError(f"{name} edge at {found[at] * 1e9:.3f} ns is "
                           f"{offset[at] * 1e9:+.3f} ns off its nominal time")
    if np.any(np.diff(index) != 1):
        at = np.argmax(np.diff(index) != 1)
        raise MeasureError(f"{name} misses or repeats an edge after {found[at] * 1e9:.3f} ns")
    return index


def readings(time, wave, edge_times, guard=GUARD):
    instants = np.asarray(edge_times, float) - guard
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a reading instant lies outside the record")
    return np.interp(instants, time, wave)


def window(time, wave, start, end):
    """The record from start to end, with both ends interpolated"""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(end, time, wave)]))
    return t, v


def settle(time, wave, start, end, final, band):
    t, v = window(time, wave, start, end)
    outside = np.abs(v - final) > band
    if outside[-1]:
        raise MeasureError(f"output is {abs(v[-1] - final) / band * BAND_LSB:.2f} LSB "
                           f"from its final level at {end * 1e9:.3f} ns, not settled")
    if not outside.any():
        raise MeasureError(f"output is already in the band at {start * 1e9:.3f} ns, no step")

    # Interpolate the last exit
    i = np.flatnonzero(outside)[-1]
    edge = final + band if v[i] > final else final - band
    crossing = t[i] + (v[i] - edge) / (v[i] - v[i + 1]) * (t[i + 1] - t[i])
    return crossing - start


def kick(time, outp, outn, supply, start, end):
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"fewer than two samples from {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    above = np.maximum(outp[window], outn[window]) - supply[window]
    return float(np.max(above))


def endpoint_error(codes, values):
    codes, values = np.asarray(codes), np.asarray(values, float)
    if not (np.any(codes == 0) and np.any(codes == FULL_SCALE)):
        raise MeasureError("sequence lacks code 0 or code 255 for the end-point line")
    low, high = values[codes == 0].mean(), values[codes == FULL_SCALE].mean()
    span = check_span(high - low)
    error = (values - low) / (span / FULL_SCALE) - codes
    return error, float(np.max(np.abs(error))), span


def release(time, pd):
    falls = edges(time, pd, True, "v(pd)")
    if falls.size != 1:
        raise MeasureError(f"v(pd) falls {falls.size} times, expected one release")
    return float(falls[0])


def reference(low, high, mid):
    span = check_span((high[0] - high[1]) - (low[0] - low[1]))
    span_p = check_span(high[0] - low[0], SPAN / 2, "v(outp)")
    span_n = check_span(low[1] - high[1], SPAN / 2, "-v(outn)")
    return Reference(mid[0], mid[1], span_p / FULL_SCALE, span_n / FULL_SCALE, span)


def wake(instants, outp, outn, released, ref, stop):
    after = instants > released
    instants, outp, outn = instants[after], outp[after], outn[after]
    if instants.size == 0:
        raise MeasureError("no reading after the power-down release")

    # Count the wake time to the reading after the last one outside the band on either
    # output, because only there is the output known to be settled.
    deviation_p = (outp - ref.mid_p) / ref.lsb_p
    deviation_n = (outn - ref.mid_n) / ref.lsb_n
    outside = np.maximum(np.abs(deviation_p), np.abs(deviation_n)) > BAND_LSB
    if outside[-1]:
        raise MeasureError(f"outputs are {deviation_p[-1]:+.2f} and {deviation_n[-1]:+.2f} LSB "
                           "from mid-scale at the last reading, never woke")
    last = np.flatnonzero(outside)
    settled = instants[last[-1] + 1] if last.size else instants[0]

    # Check drift at the end
    tail = instants >= stop - DRIFT_WINDOW
    if np.count_nonzero(tail) < 2:
        raise MeasureError("fewer than two readings in the drift window")
    drift = max(np.ptp(deviation_p[tail]), np.ptp(deviation_n[tail]))
    if drift >= DRIFT_LSB:
        raise MeasureError(f"outputs drift {drift:.3f} LSB in the last "
                           f"{DRIFT_WINDOW * 1e9:.0f} ns")
    return Wake(float(settled - released), float(drift))


def boost_error(time, vbn, kick, released, final):
    """vbn less its final value where the boost gate rises, once, after the release"""
    rises = edges(time, kick, False, "boost gate")
    rises = rises[rises > released]
    if rises.size != 1:
        raise MeasureError(f"boost gate rises {rises.size} times after the release, expected once")
    return float(np.interp(rises[0], time, vbn) - final)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
