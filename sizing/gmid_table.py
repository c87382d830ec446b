"""Lookup in the gm/ID tables that sizing/gmid.py builds."""
import csv
from pathlib import Path

TABLES = Path(__file__).resolve().parent.parent / "build" / "gmid"


def load(device, corner="tt"):
    path = TABLES / f"sg13_lv_{device}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run 'make gmid' first")
    with path.open() as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def at_gm_id(device, length_um, gm_id, corner="tt"):
    """Interpolate one length's curve at a gm/ID; returns vgs, id_per_um, gm_gds, ft_ghz, cgg_per_um_ff."""
    rows = [row for row in load(device, corner) if abs(row["l_um"] - length_um) < 1e-6]
    if not rows:
        raise ValueError(f"no {device} curve at L = {length_um} um")
    rows.sort(key=lambda row: row["vgs"])
    strong = [row for row in rows if row["gm_id"] < 30]
    for low, high in zip(strong, strong[1:]):
        if (low["gm_id"] - gm_id) * (high["gm_id"] - gm_id) <= 0 and low["gm_id"] != high["gm_id"]:
            share = (gm_id - low["gm_id"]) / (high["gm_id"] - low["gm_id"])
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    raise ValueError(f"gm/ID {gm_id} is outside the {device} curve at L = {length_um} um")


def width_for(device, length_um, gm_id, gm, corner="tt"):
    """Width in um and drain current for a target gm at a gm/ID."""
    point = at_gm_id(device, length_um, gm_id, corner)
    current = gm / gm_id
    return current / point["id_per_um"], current, point
