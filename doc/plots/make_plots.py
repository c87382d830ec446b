#!/usr/bin/env python3
"""Datasheet plots from the figures of a signoff run (spec/values.csv or the run logs)."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def figures(log):
    values = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def code_sweep(runs, output):
    fig, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for label, log in runs:
        values = figures(log)
        try:
            amplitude = [values[f"fixed_c{code}_mv"] for code in range(16)]
            chosen = int(values["cal_code"])
            calibrated = values["amplitude_mv"]
        except KeyError as missing:
            sys.exit(f"make_plots: {log} has no figure {missing}")
        line, = axis.plot(range(16), amplitude, marker="o", markersize=3, label=label)
        axis.plot([chosen], [calibrated], marker="*", markersize=11, color=line.get_color(), linestyle="none")
    axis.axhline(250, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("bank code")
    axis.set_ylabel("peak amplitude at the PA input (mV)")
    axis.set_title("Fixed codes and the calibrated code (star), extracted core")
    axis.set_xticks(range(0, 16, 2))
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(output)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=2, action="append", metavar=("LABEL", "RUN_LOG"), required=True,
                        help="a calibrate run's log and its legend label")
    parser.add_argument("--out", default="doc/plots/calibration.png")
    args = parser.parse_args()
    code_sweep(args.run, args.out)


if __name__ == "__main__":
    main()
