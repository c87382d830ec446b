"""Writes small ngspice-style raw files for the tests."""
import numpy as np


def header(names, points, kind):
    lines = [
        "Title: * test deck",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        unit = "time" if index == 0 else "voltage"
        lines.append(f"\t{index}\t{name}\t{unit}")
    lines.append("Binary:" if kind == "binary" else "Values:")
    return ("\n".join(lines) + "\n").encode()


def write(path, columns, kind="binary"):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "wb") as handle:
        handle.write(header(names, data.shape[0], kind))
        if kind == "binary":
            handle.write(data.astype("<f8").tobytes())
        else:
            for row, values in enumerate(data):
                handle.write(f" {row}\t{values[0]:.15e}\n".encode())
                for value in values[1:]:
                    handle.write(f"\t{value:.15e}\n".encode())
