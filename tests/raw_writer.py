"""Writes small ngspice-style raw files for the tests."""
import numpy as np


def header(names, points, kind, complex_plot=False):
    lines = [
        "Title: * test deck",
        "Date: none",
        "Plotname: AC Analysis" if complex_plot else "Plotname: Transient Analysis",
        "Flags: complex" if complex_plot else "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        unit = ("frequency" if complex_plot else "time") if index == 0 else "voltage"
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


def write_complex(path, columns, kind="binary"):
    """An AC plot: every value, the frequency scale too, as a real and imaginary pair."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=complex) for name in names])
    with open(path, "wb") as handle:
        handle.write(header(names, data.shape[0], kind, complex_plot=True))
        if kind == "binary":
            pairs = np.stack([data.real, data.imag], axis=-1)
            handle.write(pairs.astype("<f8").tobytes())
        else:
            for row, values in enumerate(data):
                handle.write(f" {row}\t{values[0].real:.15e},{values[0].imag:.15e}\n".encode())
                for value in values[1:]:
                    handle.write(f"\t{value.real:.15e},{value.imag:.15e}\n".encode())
