import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# layers
ACTIV = (1, 0)
POLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
METAL1_LABEL = (8, 25)
METAL2_LABEL = (10, 25)
METAL3_LABEL = (30, 25)
# the metals from the bottom up, by the kit's names
LAYERS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5}

# NW.b1 of the SG13G2 layout rules, nm
WELL_SPACE = 1800


class Drawing:
    """One top cell drawn from the kit's PCells, in nm."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}
        self.placed = set()

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                sys.exit(f"{self.name}: PCell {name} {params} not created")
            self.pcells[key] = cell.cell_index()
        return self.pcells[key]

    def place(self, index, x, y, rotation=0, mirror=False):
        # a second instance on top of the first adds nothing, and Magic warns of it when it reads the GDS
        key = (index, rotation, mirror, x, y)
        if key in self.placed:
            return
        self.placed.add(key)
        self.top.insert(db.CellInstArray(index, db.Trans(rotation // 90, mirror, x, y)))

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, bottom, upper, x, y, columns=1, rows=1):
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows), x, y)

    def stack(self, bottom, upper, x, y):
        """Vias from one metal to another, with a landing pad of the minimum area on each metal between."""
        self.via(bottom, upper, x, y)
        metals = list(LAYERS)
        between = metals[metals.index(bottom) + 1:metals.index(upper)]
        for name in between:
            self.box(LAYERS[name], x - 200, y - 200, x + 200, y + 200)

    def read(self, path):
        """Reads a drawn cell from its GDS into this layout and returns the cell's index. Cells of the same name
        from two files are kept apart, because the PCells' variants are named alike in every file."""
        options = db.LoadLayoutOptions()
        options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
        before = {cell.cell_index() for cell in self.layout.top_cells()}
        self.layout.read(path, options)
        new = [cell for cell in self.layout.top_cells() if cell.cell_index() not in before]
        if len(new) != 1:
            sys.exit(f"{self.name}: {path} holds {len(new)} top cells")
        return new[0].cell_index()

    def labels(self, index):
        """The text labels of a cell's own shapes, by name, with their positions."""
        cell = self.layout.cell(index)
        found = {}
        for layer in self.layout.layer_indexes():
            for shape in cell.shapes(layer).each(db.Shapes.STexts):
                found[shape.text_string] = (shape.text_pos.x, shape.text_pos.y)
        return found

    def boxes(self, index, layer, x=None, y=None):
        """The boxes of a cell's own shapes on one layer that reach the line x or y."""
        cell = self.layout.cell(index)
        found = []
        for shape in cell.shapes(self.layout.layer(*layer)).each(db.Shapes.SBoxes):
            box = shape.box
            if (x is None or box.left <= x <= box.right) and (y is None or box.bottom <= y <= box.top):
                found.append(box)
        return found

    def track_end(self, index, labels, net):
        """The right end of the one Metal2 track under a cell's label, in the cell's own coordinates."""
        x, y = labels[net]
        tracks = self.boxes(index, METAL2, x=x, y=y)
        if len(tracks) != 1:
            cell = self.layout.cell(index).name
            sys.exit(f"{self.name}: {len(tracks)} Metal2 shapes under the {net} label of {cell}")
        return tracks[0].right

    def label(self, text, x, y, layer=METAL2_LABEL):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer))).merged()

    def check_wells(self, space=WELL_SPACE):
        # The DRC deck does not hold NW.b1 (1.8 um between wells on different nets), because it traces nets
        # through transistor channels, so the spacing of the flattened wells is checked here.
        too_close = self.region(NWELL).isolated_check(space)
        if not too_close.is_empty():
            for pair in too_close.each():
                print(f"{self.name}: wells closer than {space} nm at {pair.first.bbox()}", file=sys.stderr)
            sys.exit(1)

    def write(self, path):
        self.check_wells()
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        size = self.top.bbox()
        print(f"{self.name}: {size.width() / 1000:.2f} x {size.height() / 1000:.2f} um, "
              f"{size.width() * size.height() / 1e6:.0f} um2, {path}")


class Frame:
    """Local coordinates of a cell, or of one half of a cell drawn as two mirror images about y = height / 2."""

    def __init__(self, drawing, height=0, flip=False):
        self.drawing = drawing
        self.height = height
        self.flip = flip

    def y(self, y):
        return self.height - y if self.flip else y

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(layer, x1, self.y(y1), x2, self.y(y2))

    def via(self, bottom, upper, x, y):
        self.drawing.via(bottom, upper, x, self.y(y))

    def place(self, index, x, y):
        self.drawing.place(index, x, self.y(y), mirror=self.flip)

    def mos(self, kind, width, length, x, y):
        return Mos(self, kind, width, length, x, y)

    def stack(self, kind, width, lengths, x, y):
        """Devices in series on one diffusion, left to right; each inner node gets a larger pad of Metal1 for
        its minimum area."""
        devices = []
        for length in lengths:
            devices.append(self.mos(kind, width, length, x, y))
            x = devices[-1].right - 300
        for device in devices[:-1]:
            self.box(METAL1, device.drain - 150, device.contact - 160, device.drain + 150, device.contact + 160)
        return devices


class Mos:
    """A single-finger transistor, with the x of its source and drain strips, its diffusion's span and contact
    height, and its gate's box, in its frame's coordinates."""

    def __init__(self, frame, kind, width, length, x, y):
        drawing = frame.drawing
        index = drawing.pcell(kind, w=f"{width}u", l=f"{length}u", ng="1")
        frame.place(index, x, y)
        cell = drawing.layout.cell(index)
        activ = cell.bbox_per_layer(drawing.layout.layer(*ACTIV))
        gate = cell.bbox_per_layer(drawing.layout.layer(*POLY))
        self.source = x + 150
        self.drain = x + activ.right - 150
        self.right = x + activ.right
        self.bottom = y
        self.top = y + activ.top
        self.contact = y + activ.top // 2
        self.gate = (x + gate.left, x + gate.right, y + gate.bottom, y + gate.top)
