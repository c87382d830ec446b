#!/usr/bin/env python3
"""Offset and noise of the LATOS decision at one corner, measured for the model benches."""
import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))
sys.path.insert(0, str(BENCHES))
from latos import measure, rawfile, spice  # noqa: E402
import offset_post  # noqa: E402

BOLTZMANN = 1.380649e-23
OFFSET_DECK = BENCHES / "offset.sp"
NOISE_DECK = BENCHES / "noise_decision.sp"
# the two samples of one decision are taken one step apart, on the two holds
SAMPLE_SPACING = 100e-9
# the kit's corner libraries that have a _mismatch section
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


# The long form is the deck as the recorded 30-sample runs had it: gear, and 40 ns past the last
# decision. The short form is the deck as it stands.
FORMS = {
    "short": (".option reltol=1e-4 method=trap", "tran 20p 3340n 0 1n"),
    "long": (".option reltol=1e-4 method=gear", "tran 20p 3380n 0 1n"),
}


class DecisionStatsError(spice.SpiceError):
    pass


def mismatch_header(text, seed):
    """The corner's header with the kit's _mismatch sections and `.option seed=N` (N of 1 or more)."""
    if int(seed) < 1:
        raise DecisionStatsError(f"seed {seed}: seeds count from 1")
    lines, libraries, seeded = [], 0, False
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1].strip("\"'")).name in MISMATCH_LIBRARIES:
            section = words[2]
            if section.endswith("_stat"):
                raise DecisionStatsError(f"header draws global statistics ({section}); give it a corner")
            if not section.endswith("_mismatch"):
                section += "_mismatch"
            line = f"{words[0]} {words[1]} {section}"
            libraries += 1
        elif words and words[0].lower() == ".option" and any(word.lower().startswith("seed=") for word in words):
            line = " ".join(f"seed={int(seed)}" if word.lower().startswith("seed=") else word for word in words)
            seeded = True
        lines.append(line)
    if libraries < 4:
        raise DecisionStatsError(f"header names {libraries} of the kit's corner libraries, not MOS, RES, CAP and HBT")
    if not seeded:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines)


def deck_body(path):
    """A plain deck's lines after its title, without .end."""
    lines = Path(path).read_text().split("\n")[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def run_deck(folder, name, header_text, netlist, body):
    """Write and run one deck in its folder; returns its log and CPU seconds, or raises with its errors."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text + "\n")
    text = f"* {name}\n.include {folder / 'header.spice'}\n.include {Path(netlist).resolve()}\n{body}\n.end\n"
    return spice.run_timed(folder, f"{name}.sp", text)


def in_form(body, form):
    for short, line in zip(FORMS["short"], FORMS[form]):
        body = body.replace(f"{short}\n", f"{line}\n")
    return body


def offset_figures(header, netlist, workdir, seed, form="short"):
    """All figures of benches/offset.sp for one mismatch seed, in mV, with the CPU seconds it took.

    The deck integrates by the trapezoidal rule. Where that stops (timestep too small), the
    sample is run again by gear, which gives the same thresholds within a few microvolts.
    """
    folder = Path(workdir) / f"offset_{form}_seed{int(seed)}"
    text = mismatch_header(Path(header).read_text(), seed)
    body = deck_body(OFFSET_DECK)
    for line in FORMS["short"]:
        if body.count(f"{line}\n") != 1:
            raise DecisionStatsError(f"{OFFSET_DECK.name} lacks the line {line!r}")
    body = in_form(body, form)
    (folder / "offset.raw").unlink(missing_ok=True)
    method = FORMS[form][0].split("=")[-1]
    try:
        _, cpu = run_deck(folder, "offset", text, netlist, body)
    except spice.SpiceError as error:
        if method == "gear" or "Timestep too small" not in str(error):
            raise
        method = "gear"
        (folder / "offset.log").rename(folder / "offset_trap.log")
        _, cpu = run_deck(folder, "offset", text, netlist, body.replace(FORMS["short"][0], FORMS["long"][0]))
        cpu += getattr(error, "cpu_s", 0.0)
    try:
        values = offset_post.figures(folder)
    except (rawfile.RawFileError, measure.MeasureError) as error:
        raise DecisionStatsError(f"seed {seed}: {error}") from None
    for name, value in values.items():
        if not math.isfinite(value):
            raise DecisionStatsError(f"seed {seed}: {name} is {value}")
    values["cpu_s"] = cpu
    values["gear"] = int(method == "gear")
    return values


def offsets(header, netlist, workdir, seeds):
    """Per seed, (offset_mv, residual_mv): the straight compare's input-referred offset and the
    centre of the band where the straight and swapped decisions agree, both in holdA - holdB at
    the holds' input, averaged over the two orders of the ping-pong. offset_figures() has the
    rest (the four thresholds, the half-width, the present sample's bias)."""
    seeds = list(seeds)
    if not seeds:
        raise DecisionStatsError("no seeds given")
    return [(values["offset_mv"], values["residual_mv"])
            for values in (offset_figures(header, netlist, workdir, seed) for seed in seeds)]


def _spectrum(folder, name, column="onoise_spectrum"):
    try:
        wave = rawfile.read(Path(folder) / name)
    except rawfile.RawFileError as error:
        raise DecisionStatsError(str(error)) from None
    if "frequency" not in wave or column not in wave:
        raise DecisionStatsError(f"{name} lacks frequency or {column}")
    frequency, density = wave["frequency"], wave[column]
    if frequency.size < 10 or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise DecisionStatsError(f"{name}: a spectrum that is not a noise density")
    return frequency, density ** 2 if column.endswith("_spectrum") else density


def _integral(frequency, power):
    return float(np.trapezoid(power, frequency) if hasattr(np, "trapezoid") else np.trapz(power, frequency))


def _printed(log, name):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise DecisionStatsError(f"{name} not printed by the noise deck")
    return float(match[1])


def noise(header, netlist, workdir, temp_c=None):
    """Per-block and total rms noise of one decision at the holds, in mV (an estimate from .noise).

    detector_mv: the detector's noise in the difference of two samples 100 ns apart (weighted by
    4 sin^2(pi f 100 ns)); track_hold_mv: the kT/C of the two holds (each sample's, times sqrt 2);
    hold_mv: the two together, the noise of the held difference, common to the step's two
    compares; gates_mv: the kT/C that the crossbar leaves on the comparator's gates as it opens;
    pair_mv: the input pair's noise integrated over the evaluation (sinc^2 of the time its
    drains take to fall 0.4 V); compare_mv: gates and pair, drawn anew in each of the two
    compares; total_mv: all in quadrature for one compare.
    """
    folder = Path(workdir) / "noise"
    for stale in folder.glob("noise_*.raw"):
        stale.unlink()
    log, cpu = run_deck(folder, "noise", Path(header).read_text(), netlist, deck_body(NOISE_DECK))
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27")) if temp_c is None else temp_c
    kelvin = temp_c + 273.15

    frequency, detector_and_hold = _spectrum(folder, "noise_detector.raw")
    frequency_hold, hold = _spectrum(folder, "noise_hold.raw")
    if not np.allclose(frequency, frequency_hold):
        raise DecisionStatsError("the detector's and the hold's spectra differ in frequency")
    detector = np.clip(detector_and_hold - hold, 0, None)
    difference = 4 * np.sin(np.pi * frequency * SAMPLE_SPACING) ** 2
    frequency_pair, pair_input = _spectrum(folder, "noise_pair.raw", "inoise_spectrum")
    frequency_gates, gates = _spectrum(folder, "noise_gates.raw")
    frequency_rppd, rppd = _spectrum(folder, "noise_rppd.raw")
    t_int = _printed(log, "t_int")
    if not 0 < t_int < 20e-9:
        raise DecisionStatsError(f"the comparator's integration time reads {t_int} s")
    sinc = np.sinc(frequency_pair * t_int)   # numpy's sinc is sin(pi x) / (pi x)

    rppd_ratio = _integral(frequency_rppd, rppd) / (BOLTZMANN * kelvin / 1e-12)
    if rppd_ratio < 0.8:
        raise DecisionStatsError(f"the kit's rppd makes {rppd_ratio:.2f} of its kT/C in .noise: poly resistors silent")
    variance = {
        "detector": _integral(frequency, detector * difference),
        "track_hold": 2 * _integral(frequency_hold, hold),
        "gates": _integral(frequency_gates, gates),
        "pair": _integral(frequency_pair, pair_input * sinc ** 2),
    }
    variance["hold"] = variance["detector"] + variance["track_hold"]
    variance["compare"] = variance["gates"] + variance["pair"]
    variance["total"] = variance["hold"] + variance["compare"]
    result = {f"{name}_mv": 1e3 * math.sqrt(value) for name, value in variance.items()}
    for name, value in result.items():
        if not value > 0:
            raise DecisionStatsError(f"{name} reads {value}")
    result["one_hold_mv"] = 1e3 * math.sqrt(_integral(frequency_hold, hold))
    result["t_int_ns"] = 1e9 * t_int
    result["rppd_ktc_ratio"] = rppd_ratio
    result["cpu_s"] = cpu
    return result


FIGURES = ["offset_mv", "residual_mv", "present_bias_mv", "dead_band_mv", "straight_b_mv", "straight_a_mv",
           "swapped_b_mv", "swapped_a_mv", "swapped_gain"]


def compare_forms(header, netlist, workdir, seeds, parallel):
    """The long and short offset forms on the same seeds, side by side, with their CPU."""
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        runs = {(seed, form): pool.submit(offset_figures, header, netlist, workdir, seed, form)
                for seed in seeds for form in ("long", "short")}
        rows = {key: run.result() for key, run in runs.items()}
    worst = dict.fromkeys(FIGURES, 0.0)
    for seed in seeds:
        long, short = rows[(seed, "long")], rows[(seed, "short")]
        print(f"seed {seed}: long {long['cpu_s']:.1f} s CPU, short {short['cpu_s']:.1f} s"
              f"{' (stopped under trap, run by gear)' if short['gear'] else ''}")
        for name in FIGURES:
            change = short[name] - long[name]
            worst[name] = max(worst[name], abs(change))
            print(f"  {name:16s} long {long[name]:+.4f}  short {short[name]:+.4f}  change {change:+.4f}")
    for name, value in worst.items():
        print(f"largest_change_{name} = {value:.4f}")
    long_cpu = sum(rows[(seed, "long")]["cpu_s"] for seed in seeds)
    short_cpu = sum(rows[(seed, "short")]["cpu_s"] for seed in seeds)
    print(f"long_cpu_s = {long_cpu / len(seeds):.1f}")
    print(f"short_cpu_s = {short_cpu / len(seeds):.1f}")
    print(f"cpu_ratio = {short_cpu / long_cpu:.3f}")


def main():
    import model_blocks

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=3, help="mismatch seeds 1 to N")
    parser.add_argument("--no-noise", action="store_true")
    parser.add_argument("--compare", action="store_true", help="the long and short offset forms on the same seeds")
    parser.add_argument("--parallel", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args()
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    if missing := [name for name in names if not os.environ.get(name)]:
        sys.exit(f"decision_stats: {', '.join(missing)} not set; run it as a signoff command bench")
    header, netlist, workdir = (Path(os.environ[name]) for name in names)
    netlist = model_blocks.netlist_with_cells(netlist, [OFFSET_DECK, NOISE_DECK])
    seeds = range(1, args.seeds + 1)
    try:
        if args.compare:
            compare_forms(header, netlist, workdir, seeds, args.parallel)
            return
        with ThreadPoolExecutor(max_workers=args.parallel) as pool:
            rows = list(pool.map(lambda seed: offset_figures(header, netlist, workdir, seed), seeds))
        for seed, values in zip(seeds, rows):
            print(f"seed {seed}: " + ", ".join(f"{name} {value:.4f}" for name, value in values.items()))
        for name in ["offset_mv", "residual_mv", "present_bias_mv", "dead_band_mv"]:
            column = np.array([values[name] for values in rows])
            print(f"{name.replace('_mv', '')}_mean_mv = {column.mean():.4f}")
            if column.size > 1:
                print(f"{name.replace('_mv', '')}_sigma_mv = {column.std(ddof=1):.4f}")
        print(f"offset_cpu_s = {np.mean([values['cpu_s'] for values in rows]):.2f}")
        if not args.no_noise:
            for name, value in noise(header, netlist, workdir).items():
                print(f"noise_{name} = {value:.4f}")
    except DecisionStatsError as error:
        sys.exit(f"decision_stats: {error}")


if __name__ == "__main__":
    main()
