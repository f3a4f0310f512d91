# ============================================================================
#  plot_core.py          datasheet picture of the core layout
# ============================================================================
"""Writes doc/core_layout.png from build/layout/qtank_core.gds with KLayout,
in the kit's layer colours (make layout)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_core.py LAYOUT.gds OUT.png")
    main(*sys.argv[1:])
