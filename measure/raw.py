"""ngspice raw file reader"""

import os

import numpy as np


class RawFileError(Exception):
    pass


def read_raw(path):
    """Return {vector name: numpy array} of the first plot of an ngspice raw file."""
    if not os.path.isfile(path):
        raise RawFileError(f"{path}: no such raw file")
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawFileError(f"{path}: empty raw file")

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _header_int(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            header["format"] = key
            break
        if key:
            header[key] = value.strip()

    if "title" not in header or "plotname" not in header:
        raise RawFileError(f"{path}: not an ngspice raw file")
    count = _header_int(header, "no. variables", path)
    points = _header_int(header, "no. points", path)
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, header says {count}")
    if "complex" in header.get("flags", "").lower():
        raise RawFileError(f"{path}: complex data is not supported here")

    if header["format"] == "binary":
        needed = count * points * 8
        body = data[position:position + needed]
        if len(body) < needed:
            raise RawFileError(f"{path}: truncated, {len(body)} of {needed} data bytes")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        table = _read_ascii(data[position:].decode("ascii", errors="replace"), count, points, path)

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds NaN or infinity")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header has no valid '{key}'") from None


def _read_ascii(text, count, points, path):
    tokens = text.split()
    table = np.empty((points, count))
    cursor = 0
    try:
        for point in range(points):
            if int(tokens[cursor]) != point:
                raise RawFileError(f"{path}: point {point} out of order")
            cursor += 1
            for index in range(count):
                table[point, index] = float(tokens[cursor].split(",")[0])
                cursor += 1
    except (IndexError, ValueError):
        raise RawFileError(f"{path}: truncated or garbled at point {point}") from None
    return table


def vector(waves, name, path="raw file"):
    """Return one vector, failing with the names that are there."""
    key = name.lower()
    if key not in waves:
        raise RawFileError(f"{path}: no vector {name} (has {', '.join(sorted(waves))})")
    return waves[key]
