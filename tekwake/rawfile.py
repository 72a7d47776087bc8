"""ngspice raw file reader"""
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points")
OPTIONAL = ("date", "command", "option")


class RawError(Exception):
    pass


@dataclass
class Plot:
    path: str
    title: str
    plotname: str
    names: list
    vectors: dict = field(repr=False)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise RawError(f"{self.path}: no vector {key} (has {', '.join(self.names)})")
        return self.vectors[key]

    def __len__(self):
        return len(self.vectors[self.names[0]])


def _count(path, header, key):
    text = header[key]
    if not text.isdigit() or int(text) == 0:
        raise RawError(f"{path}: '{key}' is {text!r}, not a positive count")
    return int(text)


def _variables(path, lines, count):
    names = []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"{path}: unparsed variable line {line!r}")
        names.append(fields[1].lower())
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, header says {count}")
    if len(set(names)) != len(names):
        raise RawError(f"{path}: repeated variable names")
    return names


def _ascii_values(path, text, names, points):
    tokens = text.split()
    width = len(names) + 1
    if len(tokens) != points * width:
        raise RawError(f"{path}: {len(tokens)} values, expected {points} points of {width}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, width)
    except ValueError as error:
        raise RawError(f"{path}: unparsed value ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise RawError(f"{path}: point indices out of order")
    return table[:, 1:]


def read(path):
    path = str(path)
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RawError(f"cannot read raw file: {error}") from None

    # Split header from data
    header, lines, body, mode = {}, [], None, None
    position = 0
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            break
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            mode, body = line[:-1].lower(), data[position:]
            break
        if line.startswith(("\t", " ")) and "variables" in header:
            lines.append(line)
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in REQUIRED + OPTIONAL + ("variables",):
            raise RawError(f"{path}: unparsed header line {line!r}")
        header[key] = value.strip()
    if mode is None:
        raise RawError(f"{path}: no Binary: or Values: section, file cut short or not a raw file")

    # Check header fields
    missing = [key for key in REQUIRED + ("variables",) if key not in header]
    if missing:
        raise RawError(f"{path}: header lacks {', '.join(missing)}")
    if header["flags"].lower() != "real":
        raise RawError(f"{path}: flags {header['flags']!r}, only real data is read")
    count = _count(path, header, "no. variables")
    points = _count(path, header, "no. points")
    names = _variables(path, lines, count)

    # Read values
    if mode == "binary":
        expected = points * count * 8
        if len(body) != expected:
            raise RawError(f"{path}: {len(body)} data bytes, expected {expected} "
                           f"for {points} points of {count} variables")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        table = _ascii_values(path, body.decode("ascii", errors="replace"), names, points)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds NaN or infinite values")

    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    return Plot(path, header["title"], header["plotname"], names, vectors)
