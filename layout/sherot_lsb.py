import sys

from draw import METAL1, METAL1_LABEL, METAL2, METAL3, NWELL, POLY, PSD, Drawing

# fingers of each cell, left to right
CELLS = [8, 4, 2]

# grid, nm
CASCODE_OFFSET = 4600
FINGER_WIDTH = CASCODE_OFFSET + 1680
TAP_OFFSET = FINGER_WIDTH + 520
FINGER_PITCH = FINGER_WIDTH + 1040
SWITCH_Y = -3900
SHIELD = -1000
BUS_OUTP = -1800
BUS_OUTN = -2500
BOTTOM = -5900

# metal2 track heights across the row
TRACK = {"vdda": 200, "source_link": 1400, "cascode_link": (2400, 3400), "vbp": 4400, "vbpc": -400}

drawing = Drawing("sherot_lsb")
pcell, place, box, via, label = drawing.pcell, drawing.place, drawing.box, drawing.via, drawing.label

tracks = {}


def track_via(net, x, y):
    via("Metal1", "Metal2", x, y)
    tracks.setdefault(net, []).append(x)


def link(x1, x2, y):
    via("Metal1", "Metal2", x1, y)
    via("Metal1", "Metal2", x2, y)
    box(METAL2, x1 - 145, y - 110, x2 + 145, y + 110)


def finger(x, dummy=False):
    cascode = x + CASCODE_OFFSET
    place(pcell("pmos", w="4u", l="3.5u", ng="1"), x, 0)
    place(pcell("pmos", w="4u", l="1u", ng="1"), cascode, 0)
    box(PSD, x - 180, -300, x + FINGER_WIDTH + 180, 4300)
    box(POLY, x + 340, 4000, x + 3840, 4400)
    via("GatPoly", "Metal1", x + 2090, 4400, columns=4)
    box(POLY, cascode + 340, -400, cascode + 1340, 0)
    via("GatPoly", "Metal1", cascode + 840, -400, columns=2)
    if dummy:
        # every terminal on vdda, so lvs drops it on both sides
        box(METAL1, x + 70, 4000, x + 230, 4480)
        box(METAL1, x + 70, 4320, x + 2730, 4480)
        box(METAL1, cascode + 70, -480, cascode + 230, 0)
        box(METAL1, cascode + 1450, -480, cascode + 1610, 0)
        box(METAL1, cascode + 70, -480, cascode + 1610, -320)
        for strip in (x + 150, x + 4030, cascode + 1530):
            track_via("vdda", strip, TRACK["vdda"])
        return
    track_via("vbp", x + 2090, TRACK["vbp"])
    track_via("vbpc", cascode + 840, TRACK["vbpc"])


def tap(x):
    via("Activ", "Metal1", x, 1400, rows=8)
    track_via("vdda", x, TRACK["vdda"])
    box(METAL1, x - 130, SHIELD, x + 130, 600)
    via("Metal1", "Metal2", x, SHIELD)


# finger row: a dummy, the three cells, a dummy, with a tap in every gap
columns = [index * FINGER_PITCH for index in range(sum(CELLS) + 2)]
tap(columns[0] - 520)
for x in columns:
    tap(x + TAP_OFFSET)
finger(columns[0], dummy=True)
finger(columns[-1], dummy=True)
row_right = columns[-1] + TAP_OFFSET
box(NWELL, -980, -700, row_right + 460, 4700)

# Finger k of a cell holds source k and cascode N-1-k, so the mid node (last source to first
# cascode) is a short strap inside the last finger and the cell's drain sits in its first finger.
first = 1
switch_places = []
for index, count in enumerate(CELLS):
    xs = columns[first:first + count]
    for k, x in enumerate(xs):
        finger(x)
        cascode = x + CASCODE_OFFSET
        if k == 0:
            track_via("vdda", x + 150, TRACK["vdda"])
        else:
            link(xs[k - 1] + 4030, x + 150, TRACK["source_link"])
            link(xs[k - 1] + CASCODE_OFFSET + 150, cascode + 1530, TRACK["cascode_link"][(k - 1) % 2])
    last = xs[-1]
    box(METAL1, last + 3950, 1900, last + CASCODE_OFFSET + 230, 2100)
    label(f"cell{index}_mid", last + 4390, 2000, METAL1_LABEL)
    drain = xs[0] + CASCODE_OFFSET + 1530
    via("Metal1", "Metal2", drain, TRACK["cascode_link"][1])
    via("Metal2", "Metal3", drain, TRACK["cascode_link"][1])
    box(METAL2, drain - 145, TRACK["cascode_link"][1] - 260, drain + 145, TRACK["cascode_link"][1] + 260)
    switch_places.append(drain)
    first += count

# switch pairs, each in its own well tied to its cell's source node
for index, drain in enumerate(switch_places):
    sx = drain - 1180
    sy = SWITCH_Y
    place(pcell("pmos", w="0.6u", l="0.13u", ng="2"), sx, sy)
    for gate_x, port in ((405, f"gp{index}"), (915, f"gn{index}")):
        box(POLY, sx + gate_x - 65, sy - 400, sx + gate_x + 65, sy)
        via("GatPoly", "Metal2", sx + gate_x, sy - 400)
        box(METAL1, sx + gate_x - 145, sy - 560, sx + gate_x + 145, sy - 240)
        box(METAL2, sx + gate_x - 145, BOTTOM, sx + gate_x + 145, sy - 400)
        label(port, sx + gate_x, BOTTOM + 200)
    for strip_x, bus in ((150, BUS_OUTP), (1170, BUS_OUTN)):
        box(METAL1, sx + strip_x - 80, sy + 300, sx + strip_x + 80, bus + 105)
        via("Metal1", "Metal2", sx + strip_x, bus)
    middle = sy + 150
    via("Activ", "Metal1", sx + 1700, middle, rows=2)
    via("Metal1", "Metal2", sx + 660, middle)
    box(METAL1, sx + 515, middle - 105, sx + 805, sy + 400)
    via("Metal1", "Metal2", sx + 1700, middle)
    box(METAL2, sx + 515, middle - 150, sx + 1845, middle + 150)
    via("Metal2", "Metal3", drain, middle)
    box(METAL3, drain - 150, middle - 100, drain + 150, TRACK["cascode_link"][1] + 100)
    label(f"source_lsb{index}", sx + 1180, middle)
    box(NWELL, sx - 310, sy - 500, sx + 2160, sy + 800)
# The output buses swing by half a volt along the whole row, so a vdda shield keeps them off the vbpc track.
box(METAL2, columns[0] - 665, SHIELD - 150, row_right + 145, SHIELD + 150)

for y, port in ((BUS_OUTP, "outp"), (BUS_OUTN, "outn")):
    box(METAL2, switch_places[0] - 1180, y - 200, switch_places[-1] + 200, y + 200)
    label(port, switch_places[0] - 980, y)

# substrate tie
place(pcell("ptap1"), switch_places[0] + 3000, SWITCH_Y - 1000)

# metal2 tracks along the row
for net, xs in tracks.items():
    y = TRACK[net]
    box(METAL2, min(xs) - 145, y - 110, max(xs) + 145, y + 110)
    label(net, min(xs), y)

drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sherot_lsb.gds")
