# ============================================================================
# rawfile.py  ngspice raw file reader
# ============================================================================
import pathlib

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Returns {lower-case vector name: numpy array} of the first plot."""
    data = pathlib.Path(path).read_bytes()
    header = {}
    names = []
    position = 0

    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            break
        if line == "Variables:":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut short")
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise RawError(f"{path}: unreadable variable line {' '.join(words)!r}")
                names.append(words[1].lower())
            continue
        if ":" not in line:
            raise RawError(f"{path}: unreadable header line {line!r}")
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()

    count = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    if len(names) != count or count == 0:
        raise RawError(f"{path}: {len(names)} variables listed, header says {count}")
    flags = header.get("flags", "").lower()
    if "complex" in flags:
        raise RawError(f"{path}: complex plots are not read here")

    if line == "Binary:":
        need = points * count * 8
        body = data[position:position + need]
        if len(body) < need:
            raise RawError(f"{path}: truncated, {len(body)} of {need} data bytes")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        table = _ascii_values(data[position:].decode("latin-1"), points, count, path)

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header has no readable '{key}'") from None


def _ascii_values(text, points, count, path):
    words = text.split()
    table = np.empty((points, count))
    position = 0
    for point in range(points):
        if position >= len(words):
            raise RawError(f"{path}: truncated at point {point} of {points}")
        if words[position] != str(point):
            raise RawError(f"{path}: point {point} is out of order")
        position += 1
        for index in range(count):
            if position >= len(words):
                raise RawError(f"{path}: truncated at point {point} of {points}")
            try:
                table[point, index] = float(words[position].split(",")[0])
            except ValueError:
                raise RawError(f"{path}: unreadable value {words[position]!r}") from None
            position += 1
    return table
