"""Reader for ngspice raw files (binary and ASCII): real transient and DC plots, complex AC plots."""
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def _header(handle, path):
    fields = {}
    names = []
    while True:
        line = handle.readline()
        if not line:
            raise RawFileError(f"{path}: header ends before the data")
        text = line.decode("latin-1").rstrip("\r\n")
        key, _, value = text.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(fields.get("no. variables", "0"))
            if count <= 0:
                raise RawFileError(f"{path}: no variables declared")
            for _ in range(count):
                entry = handle.readline().decode("latin-1").split()
                if len(entry) < 3:
                    raise RawFileError(f"{path}: garbled variable line {entry}")
                names.append(entry[1])
            continue
        if key in ("binary", "values"):
            return fields, names, key
        if not key:
            raise RawFileError(f"{path}: garbled header line {text!r}")
        fields[key] = value.strip()


def read(path):
    """Return {name: array} of the first plot in an ngspice raw file."""
    path = Path(path)
    if not path.exists():
        raise RawFileError(f"{path}: no such raw file")
    with path.open("rb") as handle:
        fields, names, kind = _header(handle, path)
        complex_plot = "complex" in fields.get("flags", "").lower()
        try:
            points = int(fields["no. points"])
        except (KeyError, ValueError):
            raise RawFileError(f"{path}: no point count in the header")
        width = len(names)
        # a complex plot stores every value, the scale too, as a pair of doubles
        parts = 2 if complex_plot else 1
        if kind == "binary":
            payload = handle.read()
            size = 8 * points * width * parts
            if len(payload) < size:
                raise RawFileError(f"{path}: truncated, {len(payload)} of {size} data bytes")
            data = np.frombuffer(payload, dtype="<f8", count=points * width * parts)
            data = data.reshape(points, width, parts)
        else:
            data = _ascii_values(handle, path, points, width, parts)
        data = data[:, :, 0] + 1j * data[:, :, 1] if complex_plot else data[:, :, 0]
    names = [name.lower() for name in names]
    table = {name: data[:, column].copy() for column, name in enumerate(names)}
    if not np.all(np.isfinite(data)):
        raise RawFileError(f"{path}: values that are not numbers")
    return table


def _ascii_values(handle, path, points, width, parts):
    words = handle.read().decode("latin-1").split()
    data = np.empty((points, width, parts))
    position = 0
    try:
        for row in range(points):
            if int(words[position]) != row:
                raise RawFileError(f"{path}: point {row} is out of order")
            position += 1
            for column in range(width):
                values = words[position].split(",")
                if parts == 2 and len(values) != 2:
                    raise ValueError(f"{words[position]!r} is not a complex value")
                data[row, column] = [float(value) for value in values[:parts]]
                position += 1
    except IndexError:
        raise RawFileError(f"{path}: truncated at point {row}")
    except ValueError as error:
        raise RawFileError(f"{path}: garbled value near point {row}: {error}")
    return data
