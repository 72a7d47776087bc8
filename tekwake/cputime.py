"""ngspice time of a sign-off run"""
import re
import sys
from pathlib import Path

CIRCUIT = re.compile(r"(?m)^Circuit: ")
ELAPSED = re.compile(r"(?m)^Total elapsed time \(seconds\) = ([0-9.eE+-]+)")
ANALYSIS = re.compile(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)")
BUDGET_MINUTES = 200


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


def summary(folder):
    totals, missing = {"elapsed": [0.0, 0], "analysis": [0.0, 0]}, []
    by_bench = {}
    for path in run_logs(folder):
        try:
            value, kind = seconds(path)
        except CpuTimeError:
            missing.append(path)
            continue
        totals[kind][0] += value
        totals[kind][1] += 1
        bench = path.relative_to(folder).parts
        key = "/".join(bench[:3]) if len(bench) > 3 else "/".join(bench[:-1])
        by_bench[key] = by_bench.get(key, 0.0) + value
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
    for bench, value in sorted(by_bench.items()):
        print(f"cputime: {bench}: {value / 60:.2f} core-minutes")
    total = sum(value for value, _ in totals.values())
    runs = sum(count for _, count in totals.values())
    print(f"cputime: {runs} ngspice runs, {total / 60:.1f} core-minutes "
          f"({totals['elapsed'][1]} timed by elapsed time, {totals['analysis'][1]} by analysis time only)")
    if missing:
        print(f"cputime: FAIL: {len(missing)} ngspice logs print no rusage time, "
              f"the first {missing[0]}", file=sys.stderr)
        return 1
    if total > BUDGET_MINUTES * 60:
        print(f"cputime: over the budget of {BUDGET_MINUTES} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
