#!/usr/bin/env python3
"""Picture of the drawn core for the docs: the three cells side by side, in the kit's colours."""
import argparse
import os
import tempfile
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

CELLS = ["tuned_buffer", "env_detector", "cap_bank"]
GAP = 10.0    # um between cells


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/plots/core_layout.png")
    args = parser.parse_args()

    # one layout holding the three cells in a row, bottoms aligned
    layout = kdb.Layout()
    top = layout.create_cell("core")
    x = 0.0
    for name in CELLS:
        part = kdb.Layout()
        part.read(str(Path(args.gds) / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(part.cell(name))
        box = cell.dbbox()
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    # The PCells' device annotations (TEXT, 63/0) only clutter a picture this small.
    text = layout.find_layer(63, 0)
    if text is not None:
        layout.clear_layer(text)

    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "core.gds"
        layout.write(str(path))
        view = klay.LayoutView()
        view.load_layout(str(path))
        view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.max_hier()
        view.zoom_fit()
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        view.save_image(args.out, 1600, 300)
    print(args.out)


if __name__ == "__main__":
    main()
