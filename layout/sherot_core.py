import sys

from draw import METAL1, METAL1_LABEL, METAL2, METAL3, NWELL, POLY, PSD, Drawing

# finger places, bottom row first: tN top unit N, mN middle unit N, -- dummy
PLACES = [
    "t0 t1 t2 -- t3 t4 t5 t6",
    "t2 t3 t4 t5 m0 t6 t0 t1",
    "t4 t5 t6 m1 t0 t1 t2 t3",
    "t6 t0 t1 t2 m2 t3 t4 t5",
    "t5 t4 t3 m3 t2 t1 t0 t6",
    "t3 t2 t1 t0 m4 t6 t5 t4",
    "t1 t0 t6 m5 t5 t4 t3 t2",
    "t6 t5 t4 t3 m6 t2 t1 t0",
]

UNITS = [f"top{n}" for n in range(7)] + [f"mid{n}" for n in range(7)]

# grid, nm
FINGER_PITCH = 6000
ROW_PITCH = 5400
TAP_GAP = 600
SWITCH_PITCH = 4700
SWITCH_TOP = -3000
BOTTOM = -10000

drawing = Drawing("sherot_core")
pcell, place, box, via, label = drawing.pcell, drawing.place, drawing.box, drawing.via, drawing.label


def unit_net(token):
    kind = {"t": "top", "m": "mid"}[token[0]]
    return f"source_{kind}{token[1:]}"


# track heights within a row
TRACK = {"vdda": 200, "vbp": 4400, "vbpc": -400}
for n in range(7):
    TRACK[f"source_top{n}"] = 200 + 450 * (n + 1)
    TRACK[f"source_mid{n}"] = 200 + 450 * 8

tracks = {}
lines = {}


def track_point(row, net, x):
    tracks.setdefault((row, net), []).append(x)


def finger(x, y, row, drain, name=None):
    place(pcell("pmos", w="4u", l="3.5u", ng="1"), x, y)
    place(pcell("pmos", w="4u", l="1u", ng="1"), x + 3880, y)
    box(POLY, x + 340, y + 4000, x + 3840, y + 4400)
    via("GatPoly", "Metal1", x + 2090, y + 4400, columns=4)
    box(POLY, x + 4220, y - 400, x + 5220, y)
    via("GatPoly", "Metal1", x + 4720, y - 400, columns=2)
    via("Metal1", "Metal2", x + 150, y + TRACK["vdda"])
    track_point(row, "vdda", x + 150)
    if drain is None:
        # dummy, every terminal on vdda
        box(METAL1, x + 70, y + 4000, x + 230, y + 4480)
        box(METAL1, x + 70, y + 4320, x + 2730, y + 4480)
        box(METAL1, x + 3950, y - 480, x + 4110, y)
        box(METAL1, x + 5330, y - 480, x + 5490, y)
        box(METAL1, x + 3950, y - 480, x + 5490, y - 320)
        via("Metal1", "Metal2", x + 5410, y + TRACK["vdda"])
        track_point(row, "vdda", x + 5410)
        return
    # The mid node is labelled with its schematic name, so that a bench can probe it after extraction.
    label(f"{name}_mid", x + 4030, y + 2000, METAL1_LABEL)
    for net, vx in (("vbp", x + 2090), ("vbpc", x + 4720), (drain, x + 5410)):
        via("Metal1", "Metal2", vx, y + TRACK[net])
        track_point(row, net, vx)


def finger_name(token, row):
    # a top unit holds one finger in every row, so its fingers are numbered by row
    return f"xtop{token[1:]}_{row}" if token[0] == "t" else f"xmid{token[1:]}"


def tap(x, y, row):
    via("Activ", "Metal1", x, y + 1400, rows=8)
    via("Metal1", "Metal2", x, y + TRACK["vdda"])
    track_point(row, "vdda", x)


# array with its dummy ring
columns = [c * FINGER_PITCH + (TAP_GAP if c >= 5 else 0) for c in range(10)]
array_right = columns[-1] + 5560
centre = array_right // 2
tap_columns = [-520, columns[4] + 5560 + (TAP_GAP + FINGER_PITCH - 5560) // 2, array_right + 520]
for row in range(10):
    y = row * ROW_PITCH
    for column, x in enumerate(columns):
        token = "--"
        if 1 <= row <= 8 and 1 <= column <= 8:
            token = PLACES[row - 1].split()[column - 1]
        if token == "--":
            finger(x, y, row, None)
        else:
            finger(x, y, row, unit_net(token), finger_name(token, row - 1))
    for x in tap_columns:
        tap(x, y, row)
    box(PSD, columns[0] - 180, y - 300, columns[4] + 5740, y + 4300)
    box(PSD, columns[5] - 180, y - 300, columns[9] + 5740, y + 4300)
array_top = 9 * ROW_PITCH + 4000
box(NWELL, tap_columns[0] - 460, -700, tap_columns[-1] + 460, array_top + 700)

# switch pairs, each in its own well tied to its source node
strip_width = 13 * SWITCH_PITCH + 2190
switch_left = centre - strip_width // 2
bus_outp = SWITCH_TOP + 700
bus_outn = SWITCH_TOP + 1400
for index, unit in enumerate(UNITS):
    sx = switch_left + index * SWITCH_PITCH
    height = 6000 if unit.startswith("top") else 1000
    sy = SWITCH_TOP - height
    place(pcell("pmos", w=f"{2 * height // 1000}u", l="0.3u", ng="2"), sx, sy)
    for gate_x, port in ((490, f"gp_{unit}"), (1170, f"gn_{unit}")):
        box(POLY, sx + gate_x - 150, sy - 400, sx + gate_x + 150, sy)
        via("GatPoly", "Metal2", sx + gate_x, sy - 400)
        box(METAL1, sx + gate_x - 145, sy - 560, sx + gate_x + 145, sy - 240)
        box(METAL2, sx + gate_x - 145, BOTTOM, sx + gate_x + 145, sy - 400)
        label(port, sx + gate_x, BOTTOM + 200)
    box(METAL1, sx + 70, SWITCH_TOP, sx + 230, bus_outp + 105)
    via("Metal1", "Metal2", sx + 150, bus_outp)
    box(METAL1, sx + 1430, SWITCH_TOP, sx + 1590, bus_outn + 105)
    via("Metal1", "Metal2", sx + 1510, bus_outn)
    middle = sy + height // 2
    via("Activ", "Metal1", sx + 2040, middle, rows=max(2, height // 380))
    via("Metal1", "Metal2", sx + 830, middle)
    via("Metal1", "Metal2", sx + 2040, middle)
    box(METAL2, sx + 685, middle - 150, sx + 2185, middle + 150)
    via("Metal2", "Metal3", sx + 1420, middle)
    lines[f"source_{unit}"] = [(sx + 1420, [middle])]
    box(NWELL, sx - 310, sy - 310, sx + 2500, SWITCH_TOP + 310)
strip_right = switch_left + strip_width
for y, port in ((bus_outp, "outp"), (bus_outn, "outn")):
    box(METAL2, switch_left, y - 200, strip_right, y + 200)
    label(port, switch_left + 200, y)

# substrate tie
place(pcell("ptap1"), switch_left + 10 * SWITCH_PITCH + 600, -6000)

# bias and supply lines between the source lines
for index, net in ((0, "vdda"), (1, "vbp"), (2, "vbpc"), (6, "vdda"), (10, "vbpc"), (11, "vbp"), (12, "vdda")):
    x = switch_left + index * SWITCH_PITCH + 1420 + SWITCH_PITCH // 2
    lines.setdefault(net, []).append((x, []))

# metal2 tracks along the rows, metal3 lines across them
for (row, net), points in sorted(tracks.items()):
    y = row * ROW_PITCH + TRACK[net]
    xs = list(points)
    for x, ys in lines[net]:
        if net != "vdda" and not 1 <= row <= 8:
            continue
        via("Metal2", "Metal3", x, y)
        ys.append(y)
        xs.append(x)
    box(METAL2, min(xs) - 145, y - 110, max(xs) + 145, y + 110)
for net in lines:
    for x, ys in lines[net]:
        box(METAL3, x - 150, min(ys) - 100, x + 150, max(ys) + 100)
label("vdda", tap_columns[0], TRACK["vdda"])
label("vbp", columns[1] + 2090, ROW_PITCH + TRACK["vbp"])
label("vbpc", columns[1] + 4720, ROW_PITCH + TRACK["vbpc"])

drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sherot_core.gds")
