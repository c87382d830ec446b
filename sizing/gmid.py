#!/usr/bin/env python3
"""gm/ID tables for sg13_lv_nmos and sg13_lv_pmos, swept from the kit's models in ngspice."""
import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0]
WIDTH_UM = 10.0
VDS = 0.6
CORNERS = {"tt": ("mos_tt", 27), "slow_cold": ("mos_ss", 0), "fast_hot": ("mos_ff", 70)}
COLUMNS = ["l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "cgg_per_um_ff", "vth"]


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("gmid: PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        sys.exit(f"gmid: no ihp-sg13g2 under {root}")
    return kit


def deck(device, section, temp, length, models):
    sign = -1 if device == "pmos" else 1
    lines = [
        f"* gm/ID sweep {device} L={length}u",
        f".lib {models}/cornerMOSlv.lib {section}",
        f".temp {temp}",
        f"XM1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u ng=4",
        f"VD d 0 {sign * VDS}",
        "VG g 0 0",
        f".save i(VD) @n.xm1.nsg13_lv_{device}[gm] @n.xm1.nsg13_lv_{device}[gds] "
        f"@n.xm1.nsg13_lv_{device}[cgg] @n.xm1.nsg13_lv_{device}[vth]",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc VG 0 {sign * 1.2} {sign * 0.01}",
        f"let id = abs(i(VD))",
        f"let gm = abs(@n.xm1.nsg13_lv_{device}[gm])",
        f"let gds = abs(@n.xm1.nsg13_lv_{device}[gds])",
        f"let cgg = abs(@n.xm1.nsg13_lv_{device}[cgg])",
        f"let vth = abs(@n.xm1.nsg13_lv_{device}[vth])",
        "wrdata sweep.txt id gm gds cgg vth",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep(device, corner, workdir, models):
    section, temp = CORNERS[corner]
    rows = []
    for length in LENGTHS_UM:
        run = workdir / f"{device}_{corner}_{length}"
        run.mkdir(parents=True, exist_ok=True)
        (run / ".spiceinit").write_text(
            "".join(f"osdi '{models.parent}/osdi/{name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi"))
        )
        (run / "sweep.sp").write_text(deck(device, section, temp, length, models))
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=run, capture_output=True, text=True)
        table = run / "sweep.txt"
        if result.returncode != 0 or not table.exists():
            sys.exit(f"gmid: ngspice failed for {device} L={length}u at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        lines = table.read_text().split("\n")
        header = lines[0].split()
        for line in lines[1:]:
            if not line.strip():
                continue
            values = dict(zip(header, map(float, line.split())))
            vgs = abs(values[header[0]])
            current, gm, gds, cgg = values["id"], values["gm"], values["gds"], values["cgg"]
            if current < 1e-10 or gds <= 0 or cgg <= 0:
                continue
            rows.append({
                "l_um": length,
                "vgs": round(vgs, 4),
                "id_per_um": current / WIDTH_UM,
                "gm_id": gm / current,
                "gm_gds": gm / gds,
                "ft_ghz": gm / (2 * 3.141592653589793 * cgg) / 1e9,
                "cgg_per_um_ff": cgg / WIDTH_UM * 1e15,
                "vth": values["vth"],
            })
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args()
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        for device in ("nmos", "pmos"):
            for corner in args.corners:
                rows = sweep(device, corner, Path(scratch), models)
                if not rows:
                    sys.exit(f"gmid: empty table for {device} at {corner}")
                path = out / f"sg13_lv_{device}_{corner}.csv"
                with path.open("w", newline="") as handle:
                    writer = csv.DictWriter(handle, fieldnames=COLUMNS)
                    writer.writeheader()
                    writer.writerows(rows)
                print(f"{path}: {len(rows)} points")


if __name__ == "__main__":
    main()
