# ------------------------------------------------------------------------------
# raw.py    Reader for ngspice binary raw files
# ------------------------------------------------------------------------------

import re

import numpy


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name in lower case, without v(): numpy array} of a real transient plot."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace")

    flags = _field(header, "Flags", path)
    if "complex" in flags:
        raise RawError(f"{path}: complex data, a transient was expected")
    count = int(_field(header, "No. Variables", path))
    points = int(_field(header, "No. Points", path))
    listing = re.split(r"^Variables:\s*$", header, maxsplit=1, flags=re.M)
    rows = listing[1].strip().split("\n") if len(listing) == 2 else []
    names = [_plain(row.split()[1]) for row in rows if len(row.split()) >= 3]
    if len(names) != count:
        raise RawError(f"{path}: {count} variables announced, {len(names)} listed")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < points * count * 8:
        raise RawError(f"{path}: {points} points announced, {len(body) // (8 * count)} present")
    values = numpy.frombuffer(body, dtype="<f8", count=points * count).reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def _plain(name):
    """v(lp) and lp are the same node; ngspice writes either, by vector type."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def _field(header, name, path):
    match = re.search(rf"^{re.escape(name)}:\s*(.*)$", header, re.M)
    if not match:
        raise RawError(f"{path}: no '{name}' line")
    return match[1].strip()
