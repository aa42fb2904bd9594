"""Picture of the drawn core, rendered by KLayout with the kit's layer colours.

usage: python3 layout/plot_core.py GDS PNG
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

HIDDEN = {(63, 0), (8, 25), (10, 25), (51, 0), (40, 0)}


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().split("\n")[2], file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(arguments[0], True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        layers.next()
    view.max_hier()

    size = view.active_cellview().cell.dbbox()
    caption = lay.Annotation()
    caption.style = lay.Annotation.StyleLine
    caption.outline = lay.Annotation.OutlineDiag
    caption.p1 = db.DPoint(size.left, size.bottom - 3)
    caption.p2 = db.DPoint(size.right, size.bottom - 3)
    caption.fmt = (f"sherot_core, drawn layout from 'make layout', {size.width():.1f} x {size.height():.1f} um; "
                   "picture from 'make doc/sherot_core.png'")
    view.insert_annotation(caption)
    view.zoom_box(db.DBox(size.left - 2, size.bottom - 6, size.right + 2, size.top + 2))
    view.save_image(arguments[1], 640, 670)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
