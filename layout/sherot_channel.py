import os
import sys

from draw import METAL1, METAL2, METAL3, METAL3_LABEL, Drawing

# The 17 slices stand under the switch row, mirrored so that each driver's gp and gn run straight up into its
# switch gates: 14 under the core's switches, 3 under the low cells' switches beside the core.
SLICE_PITCH = 4700
SLICES = [f"top{n}" for n in range(7)] + [f"mid{n}" for n in range(7)] + [f"lsb{n}" for n in range(3)]

# the core's vbp and vbpc lines, by their place among the switch columns
CORE_LINE_OFFSET = 1420 + SLICE_PITCH // 2
CORE_LINES = {"vbp": 1, "vbpc": 2}

# n-wells of the clock buffer and the first latch, NW.b1
CLOCK_GAP = 1800
TRUNK_WIDTH = 500
TRUNK_STEP = 800

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sherot_channel.gds"
folder = os.path.dirname(output)
drawing = Drawing("sherot_channel")
box, via, stack, label, place = drawing.box, drawing.via, drawing.stack, drawing.label, drawing.place
cells = {name: drawing.read(os.path.join(folder, f"sherot_{name}.gds"))
         for name in ("core", "lsb", "latch", "driver", "clkbuf")}
labels = {name: drawing.labels(index) for name, index in cells.items()}
size = {name: drawing.layout.cell(index).bbox() for name, index in cells.items()}

# core, with the low cells beside it so that their switches continue the core's switch row
place(cells["core"], 0, 0)
core_bottom = size["core"].bottom
core_top = size["core"].top
gate_x = [labels["core"]["gp_top0"][0] + SLICE_PITCH * index for index in range(len(SLICES))]
lsb_x = gate_x[14] - labels["lsb"]["gp0"][0]
place(cells["lsb"], lsb_x, 0)

# slices, driver over latch, mirrored
driver_height = size["driver"].height()
slice_x = [x - labels["driver"]["gp"][0] for x in gate_x]
latch_top = core_bottom - driver_height
slice_bottom = latch_top - size["latch"].height()
for name, x in zip(SLICES, slice_x):
    place(cells["driver"], x, core_bottom, mirror=True)
    place(cells["latch"], x, latch_top, mirror=True)
    label(f"sel_{name}", x + labels["latch"]["d"][0], slice_bottom + 100)
row_left, row_right = slice_x[0], slice_x[-1] + SLICE_PITCH

# clock buffer beside the first slice, its outputs centred on the latches' clock tracks
track = {net: latch_top - labels["latch"][net][1] for net in ("ck", "ckb")}
buffer_x = row_left - CLOCK_GAP - size["clkbuf"].width()
buffer_y = (track["ck"] + track["ckb"]) // 2 - size["clkbuf"].height() // 2
place(cells["clkbuf"], buffer_x, buffer_y)
buffer_right = buffer_x + size["clkbuf"].width()

# ck and ckb each run 0.6 um and 1.2 um across the gap and the same height up or down, so their wires are equal
columns = {"ckb": buffer_right + 600, "ck": buffer_right + 1200}
for net, column in columns.items():
    start = buffer_y + labels["clkbuf"][net][1]
    end = track[net]
    box(METAL1, buffer_right - 100, start - 100, column + 145, start + 100)
    via("Metal1", "Metal2", column, start)
    box(METAL2, column - 145, min(start, end) - 100, column + 145, max(start, end) + 100)
    via("Metal2", "Metal3", column, end)
    box(METAL3, column - 145, end - 150, row_left + 200, end + 150)
label("clk", buffer_x + labels["clkbuf"]["clk"][0], buffer_y + labels["clkbuf"]["clk"][1])

# supply rails of the slice row: vssa at the core's edge and between driver and latch, vdda in each
rails = {
    "vssa": [(core_bottom - 600, core_bottom), (latch_top - 600, latch_top + 600)],
    "vdda": [(core_bottom - driver_height // 2 - 500, core_bottom - driver_height // 2 + 500),
             (slice_bottom, slice_bottom + 700)],
}
buffer_rails = {"vssa": [(0, 600), (size["clkbuf"].height() - 600, size["clkbuf"].height())],
                "vdda": [(size["clkbuf"].height() // 2 - 500, size["clkbuf"].height() // 2 + 500)]}

# right trunks serve the slice row and the current cells, left trunks the clock buffer and the upper rails
right = {"vdda": row_right + 1000, "vssa": row_right + 1000 + TRUNK_STEP}
left = {"vdda": buffer_x - 1000, "vssa": buffer_x - 1000 - TRUNK_STEP}
for net in ("vdda", "vssa"):
    for bottom, top in rails[net]:
        middle = (bottom + top) // 2
        box(METAL1, row_right - 100, bottom, right[net] + TRUNK_WIDTH // 2, top)
        via("Metal1", "Metal2", right[net], middle)
    # the rail at the core's edge, and the driver's vdda rail, pass over the clock buffer to the left trunks
    bottom, top = rails[net][0]
    box(METAL1, left[net] - TRUNK_WIDTH // 2, bottom, row_left + 100, top)
    via("Metal1", "Metal2", left[net], (bottom + top) // 2)
    for bottom, top in buffer_rails[net]:
        box(METAL1, left[net] - TRUNK_WIDTH // 2, buffer_y + bottom, buffer_x + 100, buffer_y + top)
        via("Metal1", "Metal2", left[net], buffer_y + (bottom + top) // 2)

# the left trunks from the buffer's lowest rail to the upper rails
box(METAL2, left["vssa"] - TRUNK_WIDTH // 2, buffer_y, left["vssa"] + TRUNK_WIDTH // 2, core_bottom)
box(METAL2, left["vdda"] - TRUNK_WIDTH // 2, buffer_y + buffer_rails["vdda"][0][0],
    left["vdda"] + TRUNK_WIDTH // 2, rails["vdda"][0][1])

# the current cells' tracks joined row by row across the gap between the core and the low cells
core_right = size["core"].right
for row in range(9):
    for offset, net in ((200, "vdda"), (4400, "vbp"), (-400, "vbpc")):
        y = row * 5400 + offset
        ends = [box.right for box in drawing.boxes(cells["core"], METAL2, y=y)]
        starts = [box.left + lsb_x for box in drawing.boxes(cells["lsb"], METAL2, y=y)]
        if not ends or not starts:
            continue
        box(METAL2, max(ends) - 300, y - 110, min(starts) + 300, y + 110)

# outputs: the low cells' buses overlap the core's, and leave the channel on Metal3 past the trunks
# The low cells' Metal3 lines to their switches cross the buses, so each bus runs on past them before it rises.
for net in ("outp", "outn"):
    y = labels["lsb"][net][1]
    end = max(bus.right for bus in drawing.boxes(cells["lsb"], METAL2, y=y)) + lsb_x
    crossing = max(line.right for line in drawing.boxes(cells["lsb"], METAL3, y=y)) + lsb_x
    riser = max(end, crossing + 600)
    box(METAL2, end - 300, y - 200, riser + 200, y + 200)
    stack("Metal2", "Metal3", riser, y)
    box(METAL3, riser - 150, y - 150, right["vssa"] + 1000, y + 150)
    label(net, right["vssa"] + 900, y, METAL3_LABEL)

# the right vdda trunk reaches the low cells' vdda track of the first row
vdda_row = 200
starts = [box.right + lsb_x for box in drawing.boxes(cells["lsb"], METAL2, y=vdda_row)]
box(METAL2, max(starts) - 300, vdda_row - 110, right["vdda"] + TRUNK_WIDTH // 2, vdda_row + 110)
box(METAL2, right["vdda"] - TRUNK_WIDTH // 2, rails["vdda"][1][0], right["vdda"] + TRUNK_WIDTH // 2, vdda_row + 110)
box(METAL2, right["vssa"] - TRUNK_WIDTH // 2, rails["vssa"][1][0], right["vssa"] + TRUNK_WIDTH // 2, core_bottom)
label("vdda", right["vdda"], vdda_row)
label("vssa", right["vssa"], core_bottom - 300)

# substrate ties of the core and the low cells, strapped down to the vssa rail at the core's edge
for name, x_offset in (("core", 0), ("lsb", lsb_x)):
    cell = drawing.layout.cell(cells[name])
    for instance in cell.each_inst():
        if instance.cell.name.startswith("ptap1"):
            tie = instance.bbox()
            x = (tie.left + tie.right) // 2 + x_offset
            box(METAL1, x - 150, core_bottom - 300, x + 150, tie.bottom + 300)

# vbp and vbpc leave the core's top edge on its own Metal3 lines
for net, index in CORE_LINES.items():
    x = gate_x[index] - 490 + CORE_LINE_OFFSET
    lines = drawing.boxes(cells["core"], METAL3, x=x)
    if not lines:
        sys.exit(f"sherot_channel: no {net} line in the core at x = {x}")
    box(METAL3, x - 150, max(line.top for line in lines) - 200, x + 150, core_top)
    label(net, x, core_top - 100, METAL3_LABEL)

drawing.write(output)
