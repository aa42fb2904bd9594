import sys

from draw import METAL1, METAL1_LABEL, METAL2, METAL3, NWELL, POLY, PSD, Drawing

# The low cells stand beside the core on its row pitch, and their switch pairs carry on the core's switch row at
# its pitch, with three driver slices under them. Each cell's fingers are listed finger 0 first, as (column, row).
CELLS = [
    [(0, row) for row in range(1, 8)] + [(1, 7)],
    [(1, row) for row in range(3, 7)],
    [(1, 1), (1, 2)],
]

# grid, nm
ROW_PITCH = 5400
ROWS = 9
COLUMNS = [0, 6720]
CASCODE_OFFSET = 4600
FINGER_WIDTH = CASCODE_OFFSET + 1680
TAPS = [-520, COLUMNS[-1] + FINGER_WIDTH + 520]
LEFT = TAPS[0] - 460
SWITCH_PITCH = 4700
SWITCH_LEFT = 2115
SWITCH_TOP = -3000
BUS_OUTP = -2300
BUS_OUTN = -1600
BOTTOM = -10000

# metal2 heights within a row, and the x of the metal3 lines that join the rows
TRACK = {"vdda": 200, "vbp": 4400, "vbpc": -400}
SOURCE_LINK = 1400
DRAIN_JOG = 2000
CASCODE_LINK = 2600
SPINES = {"vdda": TAPS, "vbp": [COLUMNS[0] + 2090], "vbpc": [COLUMNS[0] + CASCODE_OFFSET + 840]}

drawing = Drawing("sherot_lsb")
pcell, place, box, via, label = drawing.pcell, drawing.place, drawing.box, drawing.via, drawing.label

tracks = {}


def track_via(net, row, x):
    via("Metal1", "Metal2", x, row * ROW_PITCH + TRACK[net])
    tracks.setdefault((row, net), []).append(x)


def strips(x):
    cascode = x + CASCODE_OFFSET
    return x + 150, x + 4030, cascode + 150, cascode + 1530


def finger(column, row, dummy=False):
    x, y = COLUMNS[column], row * ROW_PITCH
    cascode = x + CASCODE_OFFSET
    place(pcell("pmos", w="4u", l="3.5u", ng="1"), x, y)
    place(pcell("pmos", w="4u", l="1u", ng="1"), cascode, y)
    box(POLY, x + 340, y + 4000, x + 3840, y + 4400)
    via("GatPoly", "Metal1", x + 2090, y + 4400, columns=4)
    box(POLY, cascode + 340, y - 400, cascode + 1340, y)
    via("GatPoly", "Metal1", cascode + 840, y - 400, columns=2)
    if dummy:
        # every terminal on vdda, so lvs drops it on both sides
        box(METAL1, x + 70, y + 4000, x + 230, y + 4480)
        box(METAL1, x + 70, y + 4320, x + 2730, y + 4480)
        box(METAL1, cascode + 70, y - 480, cascode + 230, y)
        box(METAL1, cascode + 1450, y - 480, cascode + 1610, y)
        box(METAL1, cascode + 70, y - 480, cascode + 1610, y - 320)
        for strip in (x + 150, x + 4030, cascode + 1530):
            track_via("vdda", row, strip)
        return
    track_via("vbp", row, x + 2090)
    track_via("vbpc", row, cascode + 840)


def tap(x, row):
    via("Activ", "Metal1", x, row * ROW_PITCH + 1400, rows=8)
    track_via("vdda", row, x)


def metal2_link(x1, x2, y):
    via("Metal1", "Metal2", x1, y)
    via("Metal1", "Metal2", x2, y)
    box(METAL2, min(x1, x2) - 145, y - 110, max(x1, x2) + 145, y + 110)


# finger rows, dummies all round the cells
active = set().union(*CELLS)
for row in range(ROWS):
    y = row * ROW_PITCH
    for column in range(len(COLUMNS)):
        if (column, row) not in active:
            finger(column, row, dummy=True)
    for x in TAPS:
        tap(x, row)
    box(PSD, COLUMNS[0] - 180, y - 300, COLUMNS[-1] + FINGER_WIDTH + 180, y + 4300)
box(NWELL, LEFT, -700, TAPS[-1] + 460, (ROWS - 1) * ROW_PITCH + 4700)

# A pmos is symmetric, so the strip that serves as source alternates up a column. Then finger k's drain strip
# lies under finger k+1's source strip, and each link is a straight Metal1 line between the rows.
outputs = []
for index, places in enumerate(CELLS):
    count = len(places)
    for k, (column, row) in enumerate(places):
        finger(column, row)
        x, y = COLUMNS[column], row * ROW_PITCH
        a, b, c, d = strips(x)
        turned = (count - 1 - k) % 2 == 1
        source_drain, source_source = (a, b) if turned else (b, a)
        cascode_source, cascode_drain = (d, c) if turned else (c, d)
        if k == 0:
            track_via("vdda", row, source_source)
            outputs.append((cascode_drain, y + DRAIN_JOG))
        if k == count - 1:
            box(METAL1, b - 80, y + DRAIN_JOG - 100, c + 80, y + DRAIN_JOG + 100)
            label(f"cell{index}_mid", (b + c) // 2, y + DRAIN_JOG, METAL1_LABEL)
            continue
        next_column, next_row = places[k + 1]
        if next_column == column and next_row == row + 1:
            for strip in (source_drain, cascode_source):
                box(METAL1, strip - 80, y + 2000, strip + 80, y + ROW_PITCH + 2000)
        elif next_row == row:
            shift = COLUMNS[next_column] - x
            metal2_link(source_drain, source_drain + shift, y + SOURCE_LINK)
            metal2_link(cascode_source, cascode_source + shift, y + CASCODE_LINK)
        else:
            sys.exit(f"sherot_lsb: no link from {places[k]} to {places[k + 1]}")

# switch pairs, each in its own well tied to its cell's output
device_y = SWITCH_TOP - 300
middle = device_y + 150
gate_y = device_y - 400
for index, (drain, jog_y) in enumerate(outputs):
    sx = SWITCH_LEFT + index * SWITCH_PITCH
    place(pcell("pmos", w="0.6u", l="0.13u", ng="2"), sx + 85, device_y)
    for gate_x in (490, 1000):
        box(POLY, sx + gate_x - 65, gate_y, sx + gate_x + 65, device_y)
        via("GatPoly", "Metal2", sx + gate_x, gate_y)
        box(METAL1, sx + gate_x - 145, gate_y - 160, sx + gate_x + 145, gate_y + 160)

    # gate lines down to the driver's columns
    box(METAL2, sx + 345, BOTTOM, sx + 635, gate_y)
    box(METAL2, sx + 855, gate_y - 100, sx + 1315, gate_y + 100)
    box(METAL2, sx + 1025, BOTTOM, sx + 1315, gate_y)
    label(f"gp{index}", sx + 490, BOTTOM + 200)
    label(f"gn{index}", sx + 1170, BOTTOM + 200)

    for strip_x, bus in ((235, BUS_OUTP), (1255, BUS_OUTN)):
        box(METAL1, sx + strip_x - 80, SWITCH_TOP, sx + strip_x + 80, bus + 105)
        via("Metal1", "Metal2", sx + strip_x, bus)

    # shared source, its well tap and the cell's output line
    source = sx + 745
    well_tap = sx + 1785
    via("Activ", "Metal1", well_tap, device_y, rows=2)
    via("Metal1", "Metal2", well_tap, middle)
    via("Metal1", "Metal2", source, middle)
    box(METAL1, source - 145, middle - 105, source + 145, SWITCH_TOP + 100)
    box(METAL2, source - 145, middle - 150, well_tap + 145, middle + 150)
    label(f"source_lsb{index}", (source + well_tap) // 2, middle)
    via("Metal2", "Metal3", source, middle)
    via("Metal1", "Metal2", drain, jog_y)
    via("Metal2", "Metal3", source, jog_y)
    box(METAL2, min(drain, source) - 145, jog_y - 150, max(drain, source) + 145, jog_y + 150)
    box(METAL3, source - 150, middle - 100, source + 150, jog_y + 100)
    box(NWELL, sx - 310, device_y - 650, sx + 2500, device_y + 610)

bus_right = SWITCH_LEFT + (len(CELLS) - 1) * SWITCH_PITCH + 1255 + 200
for y, port in ((BUS_OUTP, "outp"), (BUS_OUTN, "outn")):
    box(METAL2, LEFT, y - 200, bus_right, y + 200)
    label(port, LEFT + 200, y)

# substrate tie, strapped to vssa by the channel
place(pcell("ptap1"), 5000, -6500)

# metal2 tracks along the rows, open at the left edge for the channel
spines = {(net, x): [] for net, xs in SPINES.items() for x in xs}
for (row, net), xs in sorted(tracks.items()):
    y = row * ROW_PITCH + TRACK[net]
    for spine_net, x in spines:
        if spine_net == net:
            via("Metal2", "Metal3", x, y)
            spines[(net, x)].append(y)
            xs.append(x)
    box(METAL2, LEFT, y - 110, max(xs) + 145, y + 110)
for (net, x), ys in spines.items():
    box(METAL3, x - 150, min(ys) - 100, x + 150, max(ys) + 100)
label("vdda", TAPS[0], TRACK["vdda"])
label("vbp", SPINES["vbp"][0], ROW_PITCH + TRACK["vbp"])
label("vbpc", SPINES["vbpc"][0], ROW_PITCH + TRACK["vbpc"])

drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sherot_lsb.gds")
