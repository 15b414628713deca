#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py : PNG picture of a drawn cell
# ==============================================================================
"""Renders a GDS cell to a PNG with KLayout's layer colours of the kit.

    $PYTHON_EXE tools/plot_layout.py build/gds/cmd_stage_trim.gds doc/cmd_stage_trim_layout.png
"""

import os
import sys

import klayout.lay as lay

# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

WIDTH_PX = 1400
MARGIN   = 0.02   # of the cell's width, each side
PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"   # under $PDK_ROOT


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    source, target = sys.argv[1:]
    if "PDK_ROOT" not in os.environ:
        sys.exit("plot_layout: PDK_ROOT is not set")
    properties = os.path.join(os.environ["PDK_ROOT"], PROPERTIES)
    if not os.path.exists(properties):
        sys.exit(f"plot_layout: no layer properties at {properties}")
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    frame = view.active_cellview().cell.dbbox()
    frame = frame.enlarged(MARGIN * frame.width(), MARGIN * frame.width())
    height = round(WIDTH_PX * frame.height() / frame.width())
    view.save_image_with_options(target, WIDTH_PX, height, 0, 2, 0, frame, False)
    print(f"wrote {target}, {os.path.getsize(target) // 1024} kB")


if __name__ == "__main__":
    main()
