# ============================================================================
#  plot_layout.py        datasheet picture of the drawn blocks
# ============================================================================
"""Writes a PNG of one or more drawn blocks side by side, each named with its
area, from their GDS files with KLayout in the kit's layer colours
(make layout)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
GAP   = 20.0        # um between blocks
TEXT  = 6.0         # um, height of the names


def combined(paths):
    """One layout holding each block's top cell, placed left to right on a
    common bottom edge, with its name and area written under it."""
    layout = db.Layout()
    top = layout.create_cell("blocks")
    # the names are drawn as polygons on met3, so every viewer shows them
    text_layer = layout.layer(70, 20)
    font = db.TextGenerator.default_generator()
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(path)
        cell = part.top_cell()
        box = cell.dbbox()
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        area = box.width() * box.height()
        name = f"{cell.name}  {box.width():.0f} x {box.height():.0f} um  {area:,.0f} um2".replace(",", " ")
        glyphs = font.text(name, layout.dbu, TEXT).moved(db.Vector(round(x / layout.dbu), round(-2.5 * TEXT / layout.dbu)))
        top.shapes(text_layer).insert(glyphs)
        x += box.width() + GAP
    return layout


def main(png, paths):
    layout = combined(paths)
    name = png + ".gds"
    layout.write(name)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(name)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(4.0, 4.0)
    view.zoom_box(box)
    view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))
    os.remove(name)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_layout.py OUT.png LAYOUT.gds [LAYOUT.gds ...]")
    main(sys.argv[1], sys.argv[2:])
