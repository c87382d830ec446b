import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import series_resistance  # noqa: E402

VALUES = series_resistance.RESISTANCE["typical"]


def strip_grid(boxes, window, pitch=0.02):
    grid = series_resistance.Grid(boxes, window, pitch, {"metal1", "metal2"}, VALUES)
    grid.sheets()
    grid.cuts()
    return grid


def ends(grid, name, box):
    node = grid.new_node()
    pixels = grid.nodes_in(name, box)
    grid.link(pixels, np.full(len(pixels), node), 1e6)
    return node


def test_strip_and_cut_have_a_known_answer():
    # Metal1 10 um by 0.5 um, a cut at its far end onto Metal2, which returns 5 um by 1 um
    boxes = {(8, 0): np.array([[0.0, 0.0, 10.0, 0.5]]), (10, 0): np.array([[9.5, 0.0, 14.5, 1.0]]),
             (19, 0): np.array([[9.7, 0.15, 9.89, 0.34]])}
    grid = strip_grid(boxes, (-0.5, -0.5, 15.0, 1.5))
    start, stop = ends(grid, "metal1", (0.0, 0.0, 0.02, 0.5)), ends(grid, "metal2", (14.48, 0.0, 14.5, 1.0))
    (voltage,) = grid.solve(np.array([stop]), [[(np.array([start]), 1.0)]])
    expected = VALUES["metal1"] * 9.8 / 0.5 + VALUES["via1"] + VALUES["metal2"] * 4.7 / 1.0
    assert voltage[start] == pytest.approx(expected, rel=0.05)


def test_even_injection_along_a_strip_is_a_third():
    boxes = {(8, 0): np.array([[0.0, 0.0, 20.0, 0.4]])}
    grid = strip_grid(boxes, (0.0, 0.0, 20.0, 0.4))
    sink = ends(grid, "metal1", (0.0, 0.0, 0.02, 0.4))
    strip = grid.nodes_in("metal1", (0.02, 0.0, 20.0, 0.4))
    (voltage,) = grid.solve(np.array([sink]), [[(strip, 1.0 / len(strip))]])
    assert voltage[strip].mean() == pytest.approx(VALUES["metal1"] * 20.0 / 0.4 / 3, rel=0.03)


@pytest.mark.parametrize("offset", [-30.0, 30.0])
def test_cuts_outside_the_window_are_left_out(offset):
    # a second cut beside the window, on either side, must not join the layers in it
    boxes = {(8, 0): np.array([[0.0, 0.0, 10.0, 0.5]]), (10, 0): np.array([[0.0, 0.0, 10.0, 0.5]]),
             (19, 0): np.array([[9.7, 0.15, 9.89, 0.34], [offset, 0.15, offset + 0.19, 0.34]])}
    grid = series_resistance.Grid(boxes, (0.0, 0.0, 10.0, 0.5), 0.02, {"metal1", "metal2"}, VALUES)
    grid.cuts()
    linked = sum(len(edge[0]) for edge in grid.edges)
    assert linked == len(grid.nodes_in("metal1", (9.7, 0.15, 9.89, 0.34)))


def test_unreachable_conductor_fails():
    boxes = {(8, 0): np.array([[0.0, 0.0, 2.0, 0.5], [5.0, 0.0, 7.0, 0.5]])}
    grid = strip_grid(boxes, (0.0, 0.0, 7.0, 0.5))
    sink = ends(grid, "metal1", (0.0, 0.0, 0.02, 0.5))
    island = grid.nodes_in("metal1", (5.0, 0.0, 7.0, 0.5))
    with pytest.raises(ValueError, match="no grounded node"):
        grid.solve(np.array([sink]), [[(island, 1.0 / len(island))]])


def test_missing_layout_fails(tmp_path):
    with pytest.raises(Exception):
        series_resistance.slices(tmp_path / "absent.gds")
