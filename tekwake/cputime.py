"""ngspice time and Newton iterations of a sign-off run"""
import re
import sys
from pathlib import Path

CIRCUIT = re.compile(r"(?m)^Circuit: ")
ELAPSED = re.compile(r"(?m)^Total elapsed time \(seconds\) = ([0-9.eE+-]+)")
ANALYSIS = re.compile(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)")
ITERATIONS = re.compile(r"(?m)^Total iterations = ([0-9]+)\s*$")

# Iterations hold between machines, seconds do not
BUDGET_ITERATIONS = 500_000


class CpuTimeError(Exception):
    pass


def run_logs(folder):
    """Every ngspice log under the folder, known by the circuit line that ngspice prints first"""
    folder = Path(folder)
    if not folder.is_dir():
        raise CpuTimeError(f"{folder} is missing")
    logs = [path for path in sorted(folder.rglob("*.log"))
            if CIRCUIT.search(path.read_text(errors="replace"))]
    if not logs:
        raise CpuTimeError(f"no ngspice log under {folder}")
    return logs


def seconds(path):
    """The process time of one run: elapsed time where printed, else its analysis time"""
    text = Path(path).read_text(errors="replace")
    elapsed, analysis = ELAPSED.findall(text), ANALYSIS.findall(text)
    if elapsed:
        return float(elapsed[-1]), "elapsed"
    if analysis:
        return float(analysis[-1]), "analysis"
    raise CpuTimeError(f"{path} prints no rusage time")


def iterations(path):
    """The Newton iterations of one run: the last count of each circuit that ngspice loaded"""
    text = Path(path).read_text(errors="replace")
    starts = [match.start() for match in CIRCUIT.finditer(text)]
    if not starts:
        raise CpuTimeError(f"{path} loads no circuit")
    total = 0
    # reset loads the circuit again and restarts ngspice's count
    for number, (start, end) in enumerate(zip(starts, starts[1:] + [len(text)]), 1):
        found = ITERATIONS.findall(text[start:end])
        if not found:
            raise CpuTimeError(f"{path} prints no iteration count for circuit {number}")
        total += int(found[-1])
    return total


def bench_key(folder, path):
    parts = path.relative_to(folder).parts
    return "/".join(parts[:3]) if len(parts) > 3 else "/".join(parts[:-1])


def summary(folder):
    totals, missing = {"elapsed": [0.0, 0], "analysis": [0.0, 0]}, []
    by_bench = {}
    for path in run_logs(folder):
        try:
            value, kind = seconds(path)
            count = iterations(path)
        except CpuTimeError:
            missing.append(path)
            continue
        totals[kind][0] += value
        totals[kind][1] += 1
        entry = by_bench.setdefault(bench_key(folder, path), [0.0, 0, 0])
        entry[0] += value
        entry[1] += count
        entry[2] += 1
    return totals, missing, by_bench


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m tekwake.cputime FOLDER", file=sys.stderr)
        return 2
    try:
        totals, missing, by_bench = summary(argv[0])
    except CpuTimeError as error:
        print(f"cputime: FAIL: {error}", file=sys.stderr)
        return 1

    # One line a bench
    for bench, (value, count, runs) in sorted(by_bench.items()):
        print(f"cputime: {bench}: {runs} runs, {count} iterations, {value / 60:.2f} core-minutes")

    total = sum(value for value, _ in totals.values())
    runs = sum(count for _, count in totals.values())
    total_iterations = sum(count for _, count, _ in by_bench.values())
    print(f"cputime: {runs} ngspice runs, {total / 60:.1f} core-minutes "
          f"({totals['elapsed'][1]} timed by elapsed time, {totals['analysis'][1]} by analysis time only)")
    print(f"cputime: {total_iterations} Newton iterations against a budget of {BUDGET_ITERATIONS}")
    if total_iterations:
        print(f"cputime: {total / total_iterations * 1e3:.2f} ms an iteration on the mean")
    if missing:
        print(f"cputime: FAIL: {len(missing)} ngspice logs print no rusage time or no iteration "
              f"count, the first {missing[0]}", file=sys.stderr)
        return 1
    if total_iterations > BUDGET_ITERATIONS:
        print(f"cputime: over the budget by {total_iterations - BUDGET_ITERATIONS} iterations")
    return 0


if __name__ == "__main__":
    sys.exit(main())
