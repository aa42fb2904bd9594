import os
import sys

from draw import METAL2, METAL3, METAL3_LABEL, METAL4, Drawing

# space between the core's top edge and the bias, for the two bias lines' jogs
BIAS_GAP = 2000
# the bias's vbp track is reached at this x of its own, clear of its other tracks' vias
BIAS_VBP_X = 20000
# the bias's vbpc is a Metal1 column at the sink's drain, reached here
BIAS_VBPC = (4910, -5800)
LOAD_GAP = 1000
EDGE = 600

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sherot_macro.gds"
folder = os.path.dirname(output)
drawing = Drawing("sherot_macro")
box, stack, label, place = drawing.box, drawing.stack, drawing.label, drawing.place
cells = {name: drawing.read(os.path.join(folder, f"sherot_{name}.gds")) for name in ("channel", "bias", "load")}
labels = {name: drawing.labels(index) for name, index in cells.items()}
size = {name: drawing.layout.cell(index).bbox() for name, index in cells.items()}
channel = labels["channel"]


def at(name, net, x_offset, y_offset):
    x, y = labels[name][net]
    return x + x_offset, y + y_offset


# channel at the origin, the bias over the core, the load beside the channel's trunks
place(cells["channel"], 0, 0)
core_top = channel["vbp"][1] + 100
bias_x = channel["vbp"][0] + 5000
bias_y = core_top + BIAS_GAP - size["bias"].bottom
place(cells["bias"], bias_x, bias_y)
vdda_trunk = channel["vdda"][0]
vssa_trunk = channel["vssa"][0]
load_x = vssa_trunk + 250 + LOAD_GAP - size["load"].left
outp_y = channel["outp"][1]
load_y = outp_y - labels["load"]["outp"][1]
place(cells["load"], load_x, load_y)

top = bias_y + size["bias"].top
bottom = min(channel["sel_top0"][1] - 100, size["channel"].bottom) - EDGE
left = size["channel"].left
right = load_x + size["load"].right

# vbpc: up from the core's line, across on Metal3 and up to the bias's sink drain
x, y = channel["vbpc"]
jog_vbpc = core_top + 600
target_x, target_y = BIAS_VBPC[0] + bias_x, BIAS_VBPC[1] + bias_y
box(METAL3, x - 150, y, x + 150, jog_vbpc + 150)
box(METAL3, x - 150, jog_vbpc - 150, target_x + 150, jog_vbpc + 150)
box(METAL3, target_x - 150, jog_vbpc - 150, target_x + 150, target_y + 150)
stack("Metal1", "Metal3", target_x, target_y)

# vbp: up from the core's line, across on Metal2 above vbpc's jog, and up to the bias's vbp track
x, y = channel["vbp"]
jog_vbp = core_top + 1400
target_x, target_y = bias_x + BIAS_VBP_X, bias_y + labels["bias"]["vbp"][1]
box(METAL3, x - 150, y, x + 150, jog_vbp + 150)
stack("Metal2", "Metal3", x, jog_vbp)
box(METAL2, x - 145, jog_vbp - 150, target_x + 145, jog_vbp + 150)
stack("Metal2", "Metal3", target_x, jog_vbp)
box(METAL3, target_x - 150, jog_vbp - 150, target_x + 150, target_y + 150)
stack("Metal2", "Metal3", target_x, target_y)

# iref leaves the top edge
x, y = at("bias", "iref", bias_x, bias_y)
stack("Metal2", "Metal3", x, y)
box(METAL3, x - 150, y - 150, x + 150, top)
label("iref", x, top - 100, METAL3_LABEL)

# vdda: the channel's trunk up to the top edge, joined by the bias's vdda track
x, y = channel["vdda"]
box(METAL2, x - 250, y, x + 250, top)
bias_vdda = bias_y + labels["bias"]["vdda"][1]
vdda_end = drawing.track_end(cells["bias"], labels["bias"], "vdda") + bias_x
box(METAL2, vdda_end - 300, bias_vdda - 100, x + 250, bias_vdda + 100)
label("vdda", x, top - 100)

# vssa: the bias's vssa track on Metal4 down to the channel's trunk, and the load's rail out to the right edge
x, y = at("bias", "vssa", bias_x, bias_y)
tap_x = drawing.track_end(cells["bias"], labels["bias"], "vssa") + bias_x - 300
trunk_top = channel["vssa"][1]
stack("Metal2", "Metal4", tap_x, y)
box(METAL4, tap_x - 250, y - 250, vssa_trunk + 250, y + 250)
box(METAL4, vssa_trunk - 250, trunk_top - 250, vssa_trunk + 250, y + 250)
stack("Metal2", "Metal4", vssa_trunk, trunk_top)
rail_y = load_y + labels["load"]["vssa"][1]
trunk_bottom = min(b.bottom for b in drawing.boxes(cells["channel"], METAL2, x=vssa_trunk))
box(METAL2, vssa_trunk - 250, rail_y - 100, vssa_trunk + 250, trunk_bottom + 300)
box(METAL2, vssa_trunk - 250, rail_y - 100, right, rail_y + 100)
label("vssa", right - 100, rail_y)

# outputs: Metal3 from the channel over the load's pads to the right edge; outn drops to its pad on Metal2
for net in ("outp", "outn"):
    x, y = channel[net]
    pad_x, pad_y = at("load", net, load_x, load_y)
    box(METAL3, x - 150, y - 150, right, y + 150)
    stack("Metal2", "Metal3", pad_x, y)
    if pad_y != y:
        box(METAL2, pad_x - 150, min(y, pad_y), pad_x + 150, max(y, pad_y))
    label(net, right - 100, y, METAL3_LABEL)

# clk leaves the left edge on Metal3, over the clock buffer's trunks
x, y = channel["clk"]
stack("Metal2", "Metal3", x, y)
box(METAL3, left, y - 150, x + 150, y + 150)
label("clk", left + 100, y, METAL3_LABEL)

# select lines leave the bottom edge
for net, (x, y) in channel.items():
    if net.startswith("sel_"):
        box(METAL2, x - 100, bottom, x + 100, y + 100)
        label(net, x, bottom + 100)

drawing.write(output)
