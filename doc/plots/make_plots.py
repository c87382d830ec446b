#!/usr/bin/env python3
"""Datasheet plots from the raw files and logs of signoff runs."""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from latos import rawfile  # noqa: E402

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")
CORNERS = ["tt", "slow_cold", "fast_hot", "slow_hot"]
PERIOD = 1 / 2.4718e9


def figures(log):
    values = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, name, log):
    if name not in values:
        sys.exit(f"make_plots: {log} has no figure {name}")
    return values[name]


def envelope(time, signal, span):
    """Half the peak-to-peak swing in consecutive windows of one span."""
    edges = np.arange(time[0], time[-1], span)
    centres, swings = [], []
    for start in edges[:-1]:
        keep = (time >= start) & (time < start + span)
        if np.count_nonzero(keep) > 4:
            centres.append(start + span / 2)
            swings.append(0.5 * (signal[keep].max() - signal[keep].min()))
    return np.asarray(centres), np.asarray(swings)


def save(fig, output):
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)
    print(f"wrote {output}")


def code_sweep(run, output):
    fig, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in CORNERS:
        sweep = run / "spec" / "sweep" / corner / "post.log"
        calibrate = run / "spec" / "calibrate" / corner / "post.log"
        values, calibrated = figures(sweep), figures(calibrate)
        amplitude = [need(values, f"amp_c{code}_mv", sweep) for code in range(16)]
        manual = [need(calibrated, f"fixed_c{code}_mv", calibrate) for code in range(16)]
        line, = axis.plot(range(16), amplitude, marker="o", markersize=3, label=f"{corner}, sweep")
        axis.plot(range(16), manual, linestyle="--", linewidth=0.9, color=line.get_color(),
                  label=f"{corner}, calibrate's fixed codes")
        axis.plot([need(calibrated, "cal_code", calibrate)], [need(calibrated, "amplitude_mv", calibrate)],
                  marker="*", markersize=11, color=line.get_color(), linestyle="none")
    axis.axhline(250, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("bank code")
    axis.set_ylabel("peak amplitude at the PA input (mV)")
    axis.set_title("Fixed codes and the calibrated code (star)")
    axis.set_xticks(range(0, 16, 2))
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6.5)
    save(fig, output)


def startup(run, output):
    fig, axis = plt.subplots(figsize=(5.5, 3.0), dpi=110)
    for corner in CORNERS:
        wave = rawfile.read(run / "spec" / "startup" / corner / "startup.raw")
        centres, swings = envelope(wave["time"], wave["v(osc)"], 4 * PERIOD)
        axis.plot(centres * 1e6, swings * 1e3, label=corner)
    # the enable edge couples a spike into osc; the scale is set by the settled swing
    axis.set_ylim(0, 1.3 * max(line.get_ydata()[-1] for line in axis.get_lines()))
    axis.set_xlabel("time after enable (us)")
    axis.set_ylabel("swing at osc (mV)")
    axis.set_title("Oscillator start-up")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(fig, output)


def calibration_trace(run, output, corner="tt"):
    wave = rawfile.read(run / "spec" / "calibrate" / corner / "calibrate.raw")
    time = wave["time"]
    half = 0.5 * np.max(wave["v(code3)"])
    code = sum((wave[f"v(code{bit})"] > half).astype(int) << bit for bit in range(4))
    centres, swings = envelope(time, wave["v(tank)"], 4 * PERIOD)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=110, sharex=True)
    top.plot(centres * 1e6, swings * 1e3, color="tab:blue", label="tank swing")
    top.plot(time * 1e6, (wave["v(xdut.env)"] - wave["v(xdut.env)"][0]) * 1e3, color="tab:orange",
             linewidth=0.8, label="envelope (change)")
    top.set_ylabel("mV")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.step(time * 1e6, code, where="post", color="tab:green")
    bottom.set_ylabel("bank code")
    bottom.set_xlabel("time after enable (us)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Calibration at {corner}, whole circuit")
    save(fig, output)


def phase_noise(run, output):
    fig, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in CORNERS:
        table = run / "spec" / "phase_noise" / corner / "phase_noise.csv"
        if not table.exists():
            sys.exit(f"make_plots: {table} is missing")
        with table.open() as handle:
            rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
        data = np.asarray([[float(value) for value in row[:2]] for row in rows[1:]])
        axis.semilogx(data[:, 0], data[:, 1], label=corner)
    axis.axhline(-122, color="grey", linestyle="--", linewidth=0.8)
    axis.plot([1e6], [-122], marker="v", color="grey")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(df) (dBc/Hz)")
    axis.set_title("Phase noise, Leeson estimate from .noise")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(fig, output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="signoff run folder of latos.toml")
    parser.add_argument("--model-run", type=Path, help="signoff run folder holding phase_noise, if another")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args()
    code_sweep(args.run, args.out / "calibration.png")
    startup(args.run, args.out / "startup.png")
    calibration_trace(args.run, args.out / "calibration_trace.png")
    phase_noise(args.model_run or args.run, args.out / "phase_noise.png")


if __name__ == "__main__":
    main()
