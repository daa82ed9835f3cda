# ==============================================================================
# spicedata.py    Reader for ngspice wrdata tables
# ==============================================================================

from pathlib import Path

import numpy as np

from measure import MeasureError


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} values under {len(header)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value in the table")

    # `wrdata all` repeats the scale as a column of its own, so a repeated
    # name is dropped when its data is identical and refused otherwise.
    names = []
    keep = []
    for index, name in enumerate(header):
        key = name.lower()
        if key in names:
            first = names.index(key)
            if not np.array_equal(data[:, keep[first]], data[:, index]):
                raise MeasureError(f"{path}: name {name} appears twice with different data")
            continue
        names.append(key)
        keep.append(index)
    return names, data[:, keep]


def column(names, table, name):
    key = name.lower()
    if key not in names:
        raise MeasureError(f"no column {name} (have {' '.join(names)})")
    return table[:, names.index(key)]


def voltage(names, table, node):
    node = node.lower()
    if node == "0":
        return np.zeros(len(table))
    for key in (f"v({node})", node):
        if key in names:
            return table[:, names.index(key)]
    raise MeasureError(f"no column for node {node}")


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    data = path.read_bytes()
    start = data.find(b"Binary:\n")
    if start < 0:
        raise MeasureError(f"{path}: no binary section")

    # Variable lines are tab-separated, because ngspice's noise part names hold spaces
    fields = {}
    names = []
    for line in data[:start].decode("ascii", "replace").splitlines():
        if line.startswith("\t"):
            parts = line.split("\t")
            if len(parts) < 4:
                raise MeasureError(f"{path}: garbled variable line {line.strip()!r}")
            names.append(parts[2].lower())
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()

    flags = fields.get("Flags", "").split()
    if "real" not in flags or "complex" in flags:
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r}, only real plots are read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if count != len(names) or count < 1 or points < 1:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} declared, {points} points")

    values = np.frombuffer(data[start + len(b"Binary:\n"):], dtype="<f8")
    if values.size != count * points:
        raise MeasureError(f"{path}: {values.size} values for {points} points of {count} vectors")
    return names, values.reshape(points, count)
