import os
import sys

import klayout.db as db

from draw import ACTIV, METAL2, METAL2_LABEL, METAL3, METAL3_LABEL, METAL4, METAL5, POLY, Drawing, Frame

# Channel i stands as in the single macro, and channel q is its mirror image about a line through the middle of
# the bias, so the two finger arrays face each other across it and their centroids share one x.
BIAS_GAP = 2000
BIAS_VBP_X = 20000
BIAS_VBPC = (4910, -5800)
LOAD_GAP = 1000
CLOCK_GAP = 1000
EDGE = 600

# a current-source finger's gate, and the Metal1 to Metal2 via that ties it to vbp 0.4 um above the gate
FINGER_GATE = (3500, 4000)
VBP_TIE = 400
VIA1 = (19, 0)
FINGERS = 77
# linear gradient in % per mm, and the most gain difference in % that it may make between the channels
GRADIENT = 1.0
GRADIENT_LIMIT = 0.1

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sherot_iq_macro.gds"
folder = os.path.dirname(output)
drawing = Drawing("sherot_iq_macro")
layout = drawing.layout
box, stack, label = drawing.box, drawing.stack, drawing.label
cells = {name: drawing.read(os.path.join(folder, f"sherot_{name}.gds")) for name in ("channel", "bias", "load")}
labels = {name: drawing.labels(index) for name, index in cells.items()}
size = {name: layout.cell(index).bbox() for name, index in cells.items()}
channel = labels["channel"]


def fingers(index):
    """Centres of a cell's current-source fingers, found as 3.5 x 4 um gates with a via to vbp above them;
    dummies have their gates on vdda through Metal1 alone."""
    def region(layer):
        return db.Region(layout.begin_shapes(index, layout.layer(*layer)))

    gates = region(POLY) & region(ACTIV)
    ties = region(VIA1)
    found = []
    for gate in gates.each():
        edge = gate.bbox()
        if (edge.width(), edge.height()) != FINGER_GATE:
            continue
        x = edge.center().x
        probe = db.Region(db.Box(x - 10, edge.top + VBP_TIE - 10, x + 10, edge.top + VBP_TIE + 10))
        if not ties.interacting(probe).is_empty():
            found.append(edge.center())
    return found


def track_end(name, net, x_offset):
    """The right end of the Metal2 track under a cell's label."""
    x, y = labels[name][net]
    tracks = drawing.boxes(cells[name], METAL2, x=x, y=y)
    if len(tracks) != 1:
        sys.exit(f"sherot_iq_macro: {len(tracks)} Metal2 shapes under {name}'s {net} label")
    return tracks[0].right + x_offset


# bias over channel i's core as in the single macro, channel q mirrored over the bias
core_top = channel["vbp"][1] + 100
bias_x = channel["vbp"][0] + 5000
bias_y = core_top + BIAS_GAP - size["bias"].bottom
bias_top = bias_y + size["bias"].top
mirror_y = core_top + bias_top + BIAS_GAP
drawing.place(cells["bias"], bias_x, bias_y)
sides = {"i": Frame(drawing), "q": Frame(drawing, mirror_y, flip=True)}

vdda_trunk = channel["vdda"][0]
vssa_trunk = channel["vssa"][0]
load_x = vssa_trunk + 250 + LOAD_GAP - size["load"].left
load_y = channel["outp"][1] - labels["load"]["outp"][1]
clock_x = size["channel"].left - CLOCK_GAP
bottom = min(channel["sel_top0"][1] - 100, size["channel"].bottom) - EDGE
left = clock_x - 150
right = load_x + size["load"].right

# each side's channel, load, outputs, select lines and vssa rail, drawn in its own frame
for suffix, side in sides.items():
    def side_stack(bottom_metal, upper_metal, x, y):
        stack(bottom_metal, upper_metal, x, side.y(y))

    def side_label(text, x, y, layer=METAL2_LABEL):
        label(text, x, side.y(y), layer)

    side.place(cells["channel"], 0, 0)
    side.place(cells["load"], load_x, load_y)

    # outputs: Metal3 over the load's pads to the right edge; outn drops to its pad on Metal2
    for net in ("outp", "outn"):
        x, y = channel[net]
        pad_x = load_x + labels["load"][net][0]
        pad_y = load_y + labels["load"][net][1]
        side.box(METAL3, x - 150, y - 150, right, y + 150)
        side_stack("Metal2", "Metal3", pad_x, y)
        if pad_y != y:
            side.box(METAL2, pad_x - 150, min(y, pad_y), pad_x + 150, max(y, pad_y))
        side_label(f"{net}_{suffix}", right - 100, y, METAL3_LABEL)

    # select lines leave the outer edge
    for net, (x, y) in channel.items():
        if net.startswith("sel_"):
            side.box(METAL2, x - 100, bottom, x + 100, y + 100)
            side_label(f"{net}_{suffix}", x, bottom + 100)

    # the channel's vssa trunk down to the load's rail, which reaches the right edge
    rail_y = load_y + labels["load"]["vssa"][1]
    trunk_bottom = min(b.bottom for b in drawing.boxes(cells["channel"], METAL2, x=vssa_trunk))
    side.box(METAL2, vssa_trunk - 250, rail_y - 100, vssa_trunk + 250, trunk_bottom + 300)
    side.box(METAL2, vssa_trunk - 250, rail_y - 100, right, rail_y + 100)

    # clk out to the column at the left edge, over the clock buffer's trunks
    x, y = channel["clk"]
    side_stack("Metal2", "Metal3", x, y)
    side.box(METAL3, clock_x - 150, y - 150, x + 150, y + 150)

    # vssa trunk's top up to the bias level on Metal4
    side_stack("Metal2", "Metal4", vssa_trunk, channel["vssa"][1])

top = mirror_y - bottom
axis = mirror_y // 2

# clk: one column joins both channels' clock buffers, so their clock paths are equal
low, high = channel["clk"][1], mirror_y - channel["clk"][1]
box(METAL3, clock_x - 150, low - 150, clock_x + 150, high + 150)
label("clk", clock_x, axis, METAL3_LABEL)

# vbp and vbpc: straight Metal3 lines from core to core past the bias, which draws no Metal3
for net in ("vbp", "vbpc"):
    x, y = channel[net]
    box(METAL3, x - 150, y, x + 150, mirror_y - y)

# vbpc: across on Metal3 and up to the bias's sink drain
x = channel["vbpc"][0]
jog_vbpc = core_top + 600
target_x, target_y = BIAS_VBPC[0] + bias_x, BIAS_VBPC[1] + bias_y
box(METAL3, x - 150, jog_vbpc - 150, target_x + 150, jog_vbpc + 150)
box(METAL3, target_x - 150, jog_vbpc - 150, target_x + 150, target_y + 150)
stack("Metal1", "Metal3", target_x, target_y)

# vbp: across on Metal2 above vbpc's jog, and up to the bias's vbp track
x = channel["vbp"][0]
jog_vbp = core_top + 1400
target_x, target_y = bias_x + BIAS_VBP_X, bias_y + labels["bias"]["vbp"][1]
stack("Metal2", "Metal3", x, jog_vbp)
box(METAL2, x - 145, jog_vbp - 150, target_x + 145, jog_vbp + 150)
stack("Metal2", "Metal3", target_x, jog_vbp)
box(METAL3, target_x - 150, jog_vbp - 150, target_x + 150, target_y + 150)
stack("Metal2", "Metal3", target_x, target_y)

# iref: out to the right edge on Metal5, over the supply trunks, between the loads
x, y = labels["bias"]["iref"]
x, y = x + bias_x, y + bias_y
stack("Metal2", "Metal5", x, y)
box(METAL5, x - 200, y - 200, right - 400, y + 200)
stack("Metal3", "Metal5", right - 400, y)
box(METAL3, right - 600, y - 150, right, y + 150)
label("iref", right - 100, y, METAL3_LABEL)

# vdda: the channels' trunks joined past the bias and down to the bottom edge, the bias's track across to them
trunk_low = min(b.bottom for b in drawing.boxes(cells["channel"], METAL2, x=vdda_trunk))
box(METAL2, vdda_trunk - 250, bottom, vdda_trunk + 250, trunk_low + 300)
box(METAL2, vdda_trunk - 250, channel["vdda"][1], vdda_trunk + 250, mirror_y - channel["vdda"][1])
bias_vdda = bias_y + labels["bias"]["vdda"][1]
box(METAL2, track_end("bias", "vdda", bias_x) - 300, bias_vdda - 100, vdda_trunk + 250, bias_vdda + 100)
label("vdda", vdda_trunk, bottom + 100)

# vssa: the bias's track on Metal4 to a column joining the two channels' trunks, labelled on i's load rail
x, y = labels["bias"]["vssa"]
y += bias_y
tap_x = track_end("bias", "vssa", bias_x) - 300
stack("Metal2", "Metal4", tap_x, y)
box(METAL4, tap_x - 250, y - 250, vssa_trunk + 250, y + 250)
trunk_top = channel["vssa"][1]
box(METAL4, vssa_trunk - 250, trunk_top - 250, vssa_trunk + 250, mirror_y - trunk_top + 250)
label("vssa", right - 100, load_y + labels["load"]["vssa"][1])

# finger centroids, and the gain difference that a linear gradient makes between the channels
centres = fingers(cells["channel"])
if len(centres) != FINGERS:
    sys.exit(f"sherot_iq_macro: {len(centres)} current-source fingers found in the channel, {FINGERS} expected")
x = sum(point.x for point in centres) / len(centres)
y = sum(point.y for point in centres) / len(centres)
centroid = {suffix: (x / 1000, side.y(y) / 1000) for suffix, side in sides.items()}
distance = abs(centroid["q"][1] - centroid["i"][1])
difference = GRADIENT * distance / 1000
for suffix, (x, y) in centroid.items():
    print(f"sherot_iq_macro: centroid of channel {suffix}'s {FINGERS} fingers at x = {x:.2f} um, y = {y:.2f} um")
print(f"sherot_iq_macro: centroids {distance:.2f} um apart, "
      f"{difference:.3f}% gain difference at a gradient of {GRADIENT:g}% per mm")
if difference > GRADIENT_LIMIT:
    sys.exit(f"sherot_iq_macro: gain difference {difference:.3f}% over {GRADIENT_LIMIT}%")

drawing.write(output)
