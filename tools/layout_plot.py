"""Draws doc/plots/oscillator_layout.png from the drawn cells' GDS, placed in signal order."""
import os
import sys

import pya

CELLS = ["ring", "lvlshift", "div2"]
GAP_UM = 5.0


def main(gds_dir="build/gds", out="doc/plots/oscillator_layout.png"):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("oscillator")
    x = 0.0
    for name in CELLS:
        path = os.path.join(gds_dir, name + ".gds")
        if not os.path.exists(path):
            sys.exit(f"layout_plot: {path} is missing; run make layout first")
        source = pya.Layout()
        source.read(path)
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM

    scratch = os.path.join(gds_dir, "oscillator_plot.gds")
    layout.write(scratch)
    view = pya.LayoutView()
    view.load_layout(scratch, True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1200, 700)


if __name__ == "__main__":
    main(*sys.argv[1:])
