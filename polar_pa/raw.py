"""Reader for ngspice raw files, binary or ASCII, real transient data."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name (lower case): numpy array} for the first plot of an ngspice raw file."""
    with open(path, "rb") as handle:
        data = handle.read()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: the header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            if count < 1:
                raise RawError(f"{path}: no variables listed")
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: a garbled variable line: {' '.join(words)!r}")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
    flags = header.get("flags", "real").lower()
    if "complex" in flags:
        raise RawError(f"{path}: complex data is not read here")
    points = int(header.get("no. points", "-1"))
    if points < 1 or not names:
        raise RawError(f"{path}: no points or no variables")
    if key == "binary":
        values = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=position) if len(data) - position >= 8 * points * len(names) else None
        if values is None:
            raise RawError(f"{path}: the data is cut short ({len(data) - position} bytes for {points} points)")
        table = values.reshape(points, len(names))
    else:
        words = data[position:].decode("latin-1").split()
        table = np.empty((points, len(names)))
        try:
            index = 0
            for point in range(points):
                if int(words[index]) != point:
                    raise RawError(f"{path}: point {point} is out of order")
                index += 1
                for column in range(len(names)):
                    table[point, column] = float(words[index].split(",")[0])
                    index += 1
        except (IndexError, ValueError) as error:
            raise RawError(f"{path}: the data is cut short or garbled ({error})") from None
    result = {name: table[:, column].copy() for column, name in enumerate(names)}
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: the data holds NaN or infinite values")
    return result


def vector(vectors, name):
    """One vector by name, or an error that names what is there."""
    key = name.lower()
    if key not in vectors:
        raise RawError(f"no vector {name!r} in the raw file (it holds {len(vectors)} vectors)")
    return vectors[key]
