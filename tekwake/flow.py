"""Decoder flow figures"""
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from tekwake import measure

DESIGN = "ihp-sg13g2/dac_decoder/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
OUTPUTS = 34
ROUTE_DRC_KEY = "detailedroute__route__drc_errors"
NUMBER = r"[+-]?\d+(?:\.\d+)?"
SLACK = re.compile(rf"slack (\w+) (\w+) ({NUMBER}) ns")
TIMED = re.compile(r"timed outputs (\w+) (\w+) (\d+)")
ANTENNA = re.compile(r"antenna violating nets (\d+)")
KNOWN_RULES = ("Cnt.b", "M1.b", "M2.b", "V1.b", "Ant.a")
DRC_REPORT = "drc/6_final_dac_decoder_full.lyrdb"
DRC_STATUS = "drc/status"


class FlowError(Exception):
    pass


def log(message):
    print(f"flow: {message}", file=sys.stderr)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def read_figures(text):
    """Slack, timed outputs and antenna count from the final report's figure file"""
    slack, timed, antenna = {}, {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if match := SLACK.fullmatch(line):
            table, key, value = slack, (match[1], match[2]), float(match[3])
        elif match := TIMED.fullmatch(line):
            table, key, value = timed, (match[1], match[2]), int(match[3])
        elif match := ANTENNA.fullmatch(line):
            antenna.append(int(match[1]))
            continue
        else:
            raise FlowError(f"unreadable figure line {line!r}")
        if key in table:
            raise FlowError(f"{key[0]} {key[1]} is written twice")
        table[key] = value

    # Check that every corner and check is there
    wanted = {(corner, check) for corner in CORNERS for check in CHECKS}
    for name, table in (("slack", slack), ("timed outputs", timed)):
        if set(table) != wanted:
            missing = sorted(wanted - set(table))
            raise FlowError(f"{name} lacks {missing}" if missing else f"{name} has unknown corners")
    short = {key: count for key, count in timed.items() if count != OUTPUTS}
    if short:
        raise FlowError(f"checks reach fewer or more than {OUTPUTS} outputs: {short}")
    if len(antenna) != 1:
        raise FlowError(f"expected one antenna count, found {len(antenna)}")
    return slack, antenna[0]


def route_drc(text):
    """Violations left by the detailed router, from its metrics file"""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    count = metrics.get(ROUTE_DRC_KEY) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"route metrics hold no count {ROUTE_DRC_KEY}")
    return count


def klayout_drc(text, status):
    """Markers of the kit's rule deck counted by rule, checked against the script's exit status"""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout report is not XML: {error}") from None
    if database.tag != "report-database":
        raise FlowError(f"KLayout report has root {database.tag!r}")

    # Check that the main and antenna decks ran
    rules = {element.text.strip().strip("'") for element in database.iterfind("categories/category/name")
             if element.text}
    absent = [rule for rule in KNOWN_RULES if rule not in rules]
    if absent:
        raise FlowError(f"KLayout report lacks the rules {absent}")

    # Count markers by rule
    items = database.find("items")
    if items is None:
        raise FlowError("KLayout report has no items section")
    counts = {}
    for item in items.iterfind("item"):
        category = item.findtext("category")
        if category is None:
            raise FlowError("KLayout marker without a rule")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not multiplicity.isdigit():
            raise FlowError(f"KLayout marker with multiplicity {multiplicity!r}")
        rule = category.strip().strip("'")
        counts[rule] = counts.get(rule, 0) + int(multiplicity)

    # Check the count against the exit status
    status = status.strip()
    if status not in ("0", "1") or (status == "1") != bool(counts):
        raise FlowError(f"the DRC script exited with {status!r} after {sum(counts.values())} markers")
    return counts


def figures(work):
    """The three sign-off figures of one flow run"""
    work = Path(work)
    reports, logs = work / "reports" / DESIGN, work / "logs" / DESIGN
    slack, antenna = read_figures(read_text(reports / "6_decoder_figures.rpt"))
    route = route_drc(read_text(logs / "5_2_route.json"))
    layout = klayout_drc(read_text(work / DRC_REPORT), read_text(work / DRC_STATUS))

    for (corner, check), value in sorted(slack.items()):
        log(f"{corner} {check} slack {value:.3f} ns")
    log(f"router DRC {route}, antenna nets {antenna}, KLayout markers {sum(layout.values())}")
    for rule, count in sorted(layout.items()):
        log(f"KLayout rule {rule}: {count} markers")
    return {"violations": route + antenna + sum(layout.values()),
            "setup_slack_ns": min(slack[corner, "setup"] for corner in CORNERS),
            "hold_slack_ns": min(slack[corner, "hold"] for corner in CORNERS)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m tekwake.flow WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(argv[0])
    except FlowError as error:
        log(f"FAIL: {error}")
        return 1
    measure.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
