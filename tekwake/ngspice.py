"""ngspice deck assembly and runs"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from tekwake.array import CELLS

ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|unable to open|^too (few|many) parameters|"
                   r"could not find a valid modelname", re.I | re.M)
PRINTED = re.compile(r"^(\S+) = (\S+)\s*$", re.M)

# Whole-core deck, reduced to a code list for the cross-check
CORE_SWEEP = "dc vcode 0 255 1"
CORE_SOURCE = "vcode code vss 0"


class NgspiceError(Exception):
    pass


def log(message):
    print(f"ngspice: {message}", file=sys.stderr)


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def assemble(deck, header, netlist, base=None):
    """A deck as signoff runs it: models and cells first, the corner's parameters last"""
    base = Path(base or Path(deck).parent)
    try:
        lines = Path(deck).read_text().split("\n")
        header_text, netlist_text = Path(header).read_text(), Path(netlist).read_text()
    except OSError as error:
        raise NgspiceError(f"cannot read a deck input: {error}") from None
    supplied = subcircuits(netlist_text)
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"']

    # Resolve includes against the deck's folder, and drop copies of supplied cells
    for line in lines[1:]:
        match = re.match(r'(?i)\s*\.include\s+"?([^"\s]+)"?\s*$', line)
        if match:
            path = (base / match[1]).resolve()
            if not path.is_file():
                raise NgspiceError(f"{deck} includes {match[1]}, which is missing")
            own = subcircuits(path.read_text())
            if own and own <= supplied:
                continue
            line = f'.include "{path}"'
        if line.strip().lower() == ".end":
            break
        body.append(line)
    body += [line for line in header_text.split("\n") if line.lower().startswith(".param")]
    return "\n".join(body + [".end", ""])


def run(path, env=None):
    """One batch run of a written deck in its own folder, failing on any error that ngspice prints"""
    path = Path(path)
    log_path = path.with_suffix(".log")
    log(f"running {path}")
    with open(log_path, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              env=None if env is None else dict(os.environ, **env))
    text = log_path.read_text(errors="replace")
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise NgspiceError(f"ngspice failed on {path.name}: {reason}; see {log_path}")
    seconds = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    if seconds:
        log(f"{path.stem} took {float(seconds[-1]):.1f} s of analysis")
    return text


def simulate(deck, folder, header, netlist, name, base=None):
    """A bench deck assembled with signoff's header and cells, run in the folder"""
    path = Path(folder) / f"{name}.sp"
    path.write_text(assemble(deck, header, netlist, base))
    return run(path)


def read_prints(output, names):
    """The values that a deck printed as 'name = number'"""
    values = {match[1].lower(): match[2] for match in PRINTED.finditer(output)}
    result = {}
    for name in names:
        text = values.get(name.lower())
        if text is None:
            raise NgspiceError(f"ngspice printed no value for {name}")
        try:
            result[name] = float(text)
        except ValueError:
            raise NgspiceError(f"ngspice printed {text!r} for {name}") from None
        if not math.isfinite(result[name]):
            raise NgspiceError(f"ngspice printed {text!r} for {name}")
    return result


def core_subcircuit(text):
    """The dac_core subcircuit of a core netlist, its body as group 1"""
    match = re.search(r"(?ms)^\.subckt dac_core\b(.*?)^\.ends dac_core\b", text)
    if not match:
        raise NgspiceError("no subcircuit dac_core in the core netlist")
    return match


def metered_core(text):
    """dac_core with a 0 V ammeter in series with every switch drain and both loads"""
    match = core_subcircuit(text)
    body, slices, loads = [], set(), 0
    for line in match[1].split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("xslice") and words[5:7] == ["outp", "outn"]:
            index = int(words[2].lstrip("d"))
            words[5:7] = [f"p{index}", f"n{index}"]
            body += [" ".join(words), f"vp{index} outp p{index} 0", f"vn{index} outn n{index} 0"]
            slices.add(index)
        elif words and words[0].lower() == "xload" and words[1:3] == ["outp", "outn"]:
            words[1:3] = ["loadp", "loadn"]
            body += [" ".join(words), "vloadp loadp outp 0", "vloadn loadn outn 0"]
            loads += 1
        else:
            body.append(line)
    if slices != set(range(CELLS)) or loads != 1:
        raise NgspiceError(f"dac_core has {len(slices)} slices and {loads} loads on outp and outn, "
                           f"expected {CELLS} and 1")
    metered = ".subckt dac_core_metered" + "\n".join(body) + ".ends dac_core_metered"
    head = ("* dac_core_metered: generated by python3 -m tekwake.ngspice meter from dac_core, "
            "do not edit\n")
    return head + text[:match.start()] + metered + text[match.end():].rstrip("\n") + "\n"


# Block of each dac_core instance that the power copy meters on vdda
POWER_BLOCKS = {"dac_clkbuf": "clkbuf", "dac_bias": "bias", "dac_load": "array"}
POWER_METERS = ["drivers", "clkbuf", "array", "bias", "iref"]


def power_core(text):
    """dac_core with a 0 V ammeter in each block's vdda and in the iref pin, for the power bench"""
    match = core_subcircuit(text)
    lines = match[1].split("\n")
    ports = lines[0].split()
    if ports.count("vdda") != 1 or ports.count("iref") != 1:
        raise NgspiceError("dac_core must have one vdda port and one iref port")
    body, found = [lines[0]], {name: 0 for name in POWER_METERS}
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*") or "vdda" not in words[1:] and "iref" not in words[1:]:
            body.append(line)
            continue
        cell = words[-1].lower()
        block = "drivers" if re.fullmatch(r"dac_slice\d+", cell) else POWER_BLOCKS.get(cell)
        nodes = words[1:-1]
        if not words[0].lower().startswith("x") or block is None or nodes.count("vdda") != 1:
            raise NgspiceError(f"dac_core line '{line.strip()}' reaches vdda or iref outside a metered block")
        nodes[nodes.index("vdda")] = f"vdda_{block}"
        found[block] += 1
        if "iref" in nodes:
            if block != "bias" or nodes.count("iref") != 1:
                raise NgspiceError(f"dac_core line '{line.strip()}' takes iref outside the bias")
            nodes[nodes.index("iref")] = "iref_bias"
            found["iref"] += 1
        body.append(" ".join([words[0]] + nodes + [words[-1]]))
    expected = {"drivers": CELLS, "clkbuf": 1, "array": 1, "bias": 1, "iref": 1}
    if found != expected:
        raise NgspiceError(f"dac_core has {found} metered blocks, expected {expected}")

    # block ammeters
    body += ["* block ammeters, vdda and the iref pin"]
    body += [f"vmeter_{block} vdda vdda_{block} 0" for block in POWER_METERS[:-1]]
    body += ["vmeter_iref iref iref_bias 0"]
    powered = ".subckt dac_core" + "\n".join(body) + "\n.ends dac_core"
    head = ("* dac_core with block ammeters: generated by python3 -m tekwake.ngspice power "
            "from dac_core, do not edit\n")
    return head + text[:match.start()] + powered + text[match.end():].rstrip("\n") + "\n"


def core_check_deck(text, codes):
    """The whole-core deck reduced to a list of codes, stepped by an index source"""
    if text.count(CORE_SOURCE) != 1 or text.count(CORE_SWEEP) != 1:
        raise NgspiceError(f"the whole-core deck must hold '{CORE_SOURCE}' and '{CORE_SWEEP}' once")
    table = ", ".join(f"{index}, {code}" for index, code in enumerate(codes))
    text = text.replace(CORE_SOURCE, f"vindex index vss 0\nbcode code vss v=pwl(v(index), {table})")
    return text.replace(CORE_SWEEP, f"dc vindex 0 {len(codes) - 1} 1")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tekwake.ngspice")
    parser.add_argument("task", choices=["meter", "power"])
    parser.add_argument("source", type=Path, help="the core netlist")
    parser.add_argument("target", type=Path, help="the metered copy to write")
    args = parser.parse_args(argv)
    copy = {"meter": metered_core, "power": power_core}[args.task]
    try:
        args.target.parent.mkdir(parents=True, exist_ok=True)
        args.target.write_text(copy(args.source.read_text()))
    except (NgspiceError, OSError) as error:
        print(f"ngspice {args.task}: FAIL: {error}", file=sys.stderr)
        return 1
    log(f"wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
