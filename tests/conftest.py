"""Synthetic DAC records"""
from pathlib import Path

import numpy as np
import pytest

from tekwake import patterns

VDDA = 1.2
VDDD = 1.2
LOAD = 50.0
UNIT = 2e-3 / 255
SAMPLE = 10e-12
RAMP = 50e-12
SPIKE_DELAY = 50e-12
SPIKE_TAU = 100e-12
SEQUENCES = {"step": patterns.STEP, "function": patterns.FUNCTION, "wake": patterns.WAKE_REFERENCE}


def write_raw(path, plotname, vectors, binary=True):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], float) for name in names])
    lines = ["Title: * synthetic record", "Date: Thu Jan  1 00:00:00  1970",
             f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}"
              for i, name in enumerate(names)]
    if binary:
        data = ("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes()
    else:
        rows = [f" {i}" + "".join(f"\t{value:.15e}\n" for value in row) + "\n"
                for i, row in enumerate(table)]
        data = ("\n".join(lines) + "\nValues:\n" + "".join(rows)).encode()
    Path(path).write_bytes(data)


def clock(time, shift=0.0):
    count = int(time[-1] / patterns.PERIOD) + 2
    k = np.arange(count)
    corners = np.stack([patterns.rising_edge(k) - RAMP / 2, patterns.rising_edge(k) + RAMP / 2,
                        patterns.falling_edge(k) - RAMP / 2, patterns.falling_edge(k) + RAMP / 2],
                       axis=1).ravel() + shift
    levels = np.tile([0.0, VDDD, VDDD, 0.0], count)
    return np.interp(time, corners, levels)


def effective_code(time, sequence, signal):
    errors = np.zeros(256)
    for code, lsb in signal.get("errors", []):
        errors[code] += lsb
    targets = [128.0] + [word + errors[word] for word in sequence]
    delay = signal.get("delay_ns", 0.3) * 1e-9
    starts = [0.0] + [patterns.update_edge(word) + delay for word in range(len(sequence))]
    tau_rise = signal.get("tau_ns", 0.3) * 1e-9
    tau_fall = signal.get("tau_fall_ns", signal.get("tau_ns", 0.3)) * 1e-9

    # Settle each segment from where the last one ended
    code, level = np.empty_like(time), targets[0]
    for start, stop, target in zip(starts, starts[1:] + [np.inf], targets):
        if start >= time[-1]:
            break
        tau = tau_rise if target > level else tau_fall
        segment = (time >= start) & (time < stop)
        code[segment] = target + (level - target) * np.exp(-(time[segment] - start) / tau)
        level = target + (level - target) * np.exp(-(min(stop, time[-1]) - start) / tau)
    return code


def envelope(time, signal, tau_key):
    if "release_ns" not in signal:
        return np.ones_like(time)
    since = time - signal["release_ns"] * 1e-9
    tau = signal.get(tau_key, signal.get("wake_tau_ns", 50)) * 1e-9
    rise = signal.get("current", 1.0) * (1 - np.exp(-np.maximum(since, 0) / tau))
    return np.where(since > 0, rise, 0.0)


def spikes(time, amplitude):
    count = int(time[-1] / (patterns.PERIOD / 2)) + 2
    edge_times = patterns.rising_edge(0) + np.arange(count) * patterns.PERIOD / 2
    last = np.searchsorted(edge_times, time - SPIKE_DELAY, side="right") - 1
    since = time - SPIKE_DELAY - edge_times[np.maximum(last, 0)]
    return np.where(last >= 0, amplitude * np.exp(-since / SPIKE_TAU), 0.0)


def transient(sequence, signal):
    stop = signal["stop_ns"] * 1e-9
    time = np.linspace(0, stop, int(round(stop / SAMPLE)) + 1)
    code = effective_code(time, sequence, signal)
    gain = LOAD * UNIT * signal.get("span_mv", 200) / 200
    outp = VDDA - gain * (255 - code) * envelope(time, signal, "wake_tau_outp_ns")
    outn = VDDA - gain * code * envelope(time, signal, "wake_tau_outn_ns")

    # Add common-mode spikes and a differential kick
    common = spikes(time, signal.get("spike_mv", 0) * 1e-3)
    kick = np.zeros_like(time)
    if "kick_lsb" in signal:
        edge = patterns.update_edge(signal["kick_word"])
        begin, end = edge + np.array([signal["kick_from_ns"], signal["kick_to_ns"]]) * 1e-9
        window = (time >= begin) & (time < end)
        kick[window] = signal["kick_lsb"] * gain
    outp, outn = outp + common + kick, outn + common - kick

    # Lift one output above vdda after an update edge
    for lift in signal.get("lift", []):
        edge = patterns.update_edge(lift["word"])
        begin, end = edge + np.array([lift["from_ns"], lift["to_ns"]]) * 1e-9
        window = (time >= begin) & (time < end)
        if lift["output"] == "outp":
            outp = np.where(window, outp + lift["mv"] * 1e-3, outp)
        else:
            outn = np.where(window, outn + lift["mv"] * 1e-3, outn)
    if signal.get("swap"):
        outp, outn = outn, outp

    vectors = {"time": time, "v(clk)": clock(time, signal.get("clock_shift_ns", 0) * 1e-9),
               "v(outp)": outp, "v(outn)": outn, "v(vdda)": np.full_like(time, VDDA)}
    for name in signal.get("drop", []):
        vectors.pop(name, None)
    if "release_ns" in signal:
        release = signal["release_ns"] * 1e-9
        vectors["v(pd)"] = np.interp(time, [release - RAMP / 2, release + RAMP / 2], [VDDA, 0.0])
    return vectors


def bias(time, signal, asleep):
    """vbn and the boost gate, the boost ending vbn_boost_mv from the final vbn"""
    final = signal.get("vbn_v", 0.5)
    if not asleep:
        return {"v(xdut.xcore.vbn)": np.full_like(time, final),
                "v(xdut.xcore.xbias.kick)": np.full_like(time, VDDA)}
    release = signal["release_ns"] * 1e-9
    ends = [release + value * 1e-9 for value in signal.get("boost_ns", [20])]
    end = ends[0]
    peak = final + signal.get("vbn_boost_mv", 10) * 1e-3
    tau = signal.get("wake_tau_ns", 50) * 1e-9
    since = np.maximum(time - end, 0)
    vbn = np.where(time < end, peak * np.clip((time - release) / (end - release), 0, 1),
                   final + (peak - final) * np.exp(-since / tau))
    corners, levels = [release - RAMP / 2, release + RAMP / 2], [VDDA, 0.0]
    for rise, fall in zip(ends, ends[1:] + [None]):
        corners += [rise - RAMP / 2, rise + RAMP / 2]
        levels += [0.0, VDDA]
        if fall is not None:
            corners += [fall - 40e-9 - RAMP / 2, fall - 40e-9 + RAMP / 2]
            levels += [VDDA, 0.0]
    return {"v(xdut.xcore.vbn)": vbn, "v(xdut.xcore.xbias.kick)": np.interp(time, corners, levels)}


def static_sweep(signal):
    codes = np.arange(signal.get("last_code", 255) + 1, dtype=float)
    effective = codes.copy()
    if "missing_code" in signal:
        effective -= codes >= signal["missing_code"]
    for code, lsb in signal.get("errors", []):
        effective[codes == code] += lsb
    gain = LOAD * UNIT * signal.get("span_mv", 200) / 200
    outp, outn = VDDA - gain * (255 - effective), VDDA - gain * effective
    if signal.get("swap"):
        outp, outn = outn, outp
    return {"v(v-sweep)": codes, "v(outp)": outp, "v(outn)": outn}


def corrupt(path, how):
    data = path.read_bytes()
    if how == "truncate":
        path.write_bytes(data[:-12])
    elif how == "header":
        path.write_bytes(data.replace(b"No. Points:", b"No. Pnts:", 1))
    elif how == "remove":
        path.unlink()
    else:
        raise ValueError(f"unknown corruption {how!r}")


def build_case(case, folder):
    folder.mkdir(parents=True, exist_ok=True)
    if "deck" in case:
        (folder / "run.sp").write_text(f"* {case['bench']} bench\n{case['deck']}\n.end\n")
    signal, bench = case.get("signal", {}), case["bench"]

    # Write each record the bench reads
    if bench == "static":
        main = folder / "static.raw"
        write_raw(main, "DC transfer characteristic", static_sweep(signal))
    elif bench == "wake":
        main = folder / "wake.raw"
        vectors = transient(SEQUENCES[bench], signal)
        vectors.update(bias(vectors["time"], signal, True))
        for name in signal.get("drop", []):
            vectors.pop(name, None)
        write_raw(main, "Transient Analysis", vectors)
        reference = {key: value for key, value in signal.items()
                     if not key.startswith(("release", "current", "wake_tau", "drop"))}
        reference["stop_ns"] = case.get("reference_stop_ns", signal["stop_ns"])
        vectors = transient(SEQUENCES[bench], reference)
        vectors.update(bias(vectors["time"], reference, False))
        write_raw(folder / "wake_ref.raw", "Transient Analysis", vectors)
    else:
        main = folder / f"{bench}.raw"
        write_raw(main, "Transient Analysis", transient(SEQUENCES[bench], signal))
    if "corrupt" in case:
        corrupt(folder / case.get("corrupt_file", main.name), case["corrupt"])
    return folder


@pytest.fixture
def raw_writer():
    return write_raw


@pytest.fixture
def synth():
    return {"transient": transient, "static": static_sweep, "clock": clock, "build": build_case}
