"""Picture of one or more drawn cells, rendered by KLayout with the kit's layer colours.

usage: python3 layout/plot.py GDS [GDS ...] PNG
Several cells are set side by side in rows, each captioned with its name and size.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

HIDDEN = {(63, 0), (8, 25), (10, 25), (30, 25), (67, 25), (126, 25), (51, 0), (40, 0)}
ROW_WIDTH = 180.0
GAP = 8.0
# caption width of one character at the pictures' scale, um
CHARACTER = 1.5


def caption(view, box, text):
    note = lay.Annotation()
    note.style = lay.Annotation.StyleLine
    note.outline = lay.Annotation.OutlineDiag
    note.p1 = db.DPoint(box.left, box.bottom - 3)
    note.p2 = db.DPoint(box.right, box.bottom - 3)
    note.fmt = text
    view.insert_annotation(note)


def gather(paths):
    """One layout holding every cell, set in rows of at most ROW_WIDTH um, each in a slot wide enough for its
    caption; returns it with each slot's box and caption."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cells")
    placed, x, y, row_height = [], 0.0, 0.0, 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        if len(source.top_cells()) != 1:
            raise ValueError(f"{path} holds {len(source.top_cells())} top cells")
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        size = cell.dbbox()
        text = f"{cell.name}, {size.width():.1f} x {size.height():.1f} um"
        slot = max(size.width(), CHARACTER * len(text))
        if x > 0 and x + slot > ROW_WIDTH:
            x, y, row_height = 0.0, y - row_height - GAP - 6, 0.0
        shift = db.DTrans(x + (slot - size.width()) / 2 - size.left, y - size.top)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        placed.append((db.DBox(x, y - size.height(), x + slot, y), text))
        x += slot + GAP
        row_height = max(row_height, size.height())
    return layout, placed


def main(arguments):
    if len(arguments) < 2:
        print(__doc__.strip().split("\n")[2], file=sys.stderr)
        return 2
    *paths, picture = arguments
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        layout, placed = gather(paths)
    except (RuntimeError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    view.show_layout(layout, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        layers.next()
    view.max_hier()

    for box, text in placed:
        caption(view, box, text)
    whole = layout.top_cell().dbbox()
    view.zoom_box(db.DBox(whole.left - 2, whole.bottom - 6, whole.right + 2, whole.top + 2))
    width = 900
    if len(paths) == 1:
        # a single tall cell is drawn at most 800 pixels high, to keep its picture small
        width = min(640, round(800 * (whole.width() + 4) / (whole.height() + 8)))
    view.save_image(picture, width, round(width * (whole.height() + 8) / (whole.width() + 4)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
