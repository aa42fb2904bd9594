import sys

from draw import (ACTIV, METAL1, METAL1_LABEL, METAL2, METAL2_LABEL, METAL3, METAL4, METAL5, NWELL, POLY, PSD, TOPMETAL1,
                  Drawing, Frame)

# The driver stands under its latch at the core's switch pitch, gp side below the vdda rail and gn side above,
# one the mirror image of the other. gp and gn leave the lower edge 0.68 um apart, as the switch gates stand.
WIDTH = 4700
HEIGHT = 23200
MIDDLE = HEIGHT // 2
SUPPLY = 300
SIDES = [
    {"flip": False, "out": "gp", "inv": "gp_inv", "sense": "gp_sense", "other": "gn_sense", "input": "q",
     "sense_x": 700},
    {"flip": True, "out": "gn", "inv": "gn_inv", "sense": "gn_sense", "other": "gp_sense", "input": "qb",
     "sense_x": 320},
]
COLUMN = {"gn_sense": 1000, "gp_sense": 1500, "gp": 2010, "gn": 2690, "gp_inv": 3340, "gn_inv": 3340,
          "q": 3860, "qb": 4380}

# cap_cmim of 3.2 x 8.45 um, the area of the 5.2 um square, with its top plate's via outside the Metal5 plate
CAP_X = 750
CAP_Y = 2760
CAP_ISLAND = 1640

drawing = Drawing("sherot_driver")
pcell, place, box, via, label = drawing.pcell, drawing.place, drawing.box, drawing.via, drawing.label
taps = {}


def stub(net, x, y):
    column = SUPPLY if net in ("vdda", "vssa") else COLUMN[net]
    left, right = min(x, column) - 145, max(x, column) + 145
    # a short stub is drawn taller for the minimum area of Metal1
    half = 100 if right - left >= 460 else 160
    frame.box(METAL1, left, y - half, right, y + half)
    frame.via("Metal1", "Metal2", column, y)
    # each side has its own supply columns, on one x
    key = (net, column, frame.flip) if column == SUPPLY else (net, column)
    taps.setdefault(key, []).append(frame.y(y))


def gate(device, net, side=-1):
    left, right, bottom, top = device.gate
    centre = (left + right) // 2
    if side < 0:
        pad = device.bottom - 350
        frame.box(POLY, left, pad, right, bottom)
    else:
        pad = device.top + 350
        frame.box(POLY, left, top, right, pad)
    frame.via("GatPoly", "Metal1", centre, pad)
    stub(net, centre, pad)


def landing(x, y):
    # the stacked vias' own Metal3 and Metal4 pads are under the minimum area
    for layer in (METAL3, METAL4):
        frame.box(layer, x - 200, y - 200, x + 200, y + 200)


def ends(device, source, drain):
    stub(source, device.source, device.contact)
    stub(drain, device.drain, device.contact)


for side in SIDES:
    frame = Frame(drawing, HEIGHT, side["flip"])
    out, inv, sense, other, data = side["out"], side["inv"], side["sense"], side["other"], side["input"]

    # edge rail and substrate tie
    frame.box(METAL1, 0, 0, WIDTH, 600)
    frame.box(ACTIV, 200, 190, WIDTH - 200, 490)
    frame.box(PSD, 170, 160, WIDTH - 170, 520)
    for x in range(500, WIDTH - 300, 620):
        frame.via("Activ", "Metal1", x, 340)
    stub("vssa", SUPPLY, 300)

    # snap pair: the output's last 0.3 V, released while the input is low
    hold, snap = frame.stack("nmos", 0.15, [0.13, 0.3], 700, 1300)
    stub("vssa", hold.source, hold.contact)
    stub(out, snap.drain, snap.contact)
    gate(hold, data)
    gate(snap, inv, 1)

    # nor pull-downs
    slow = frame.mos("nmos", 0.15, 2, 700, 2800)
    ends(slow, "vssa", out)
    gate(slow, data)
    cross = frame.mos("nmos", 0.3, 0.13, 700, 3900)
    ends(cross, "vssa", out)
    gate(cross, other)

    # sense inverters, nmos side
    trip = frame.mos("nmos", 0.5, 0.13, 700, 5100)
    ends(trip, "vssa", inv)
    gate(trip, out)
    buffer = frame.mos("nmos", 0.15, 0.13, side["sense_x"], 6500)
    ends(buffer, "vssa", sense)
    gate(buffer, inv)

    # nor pull-up, series switch then the slow device
    series, pull = frame.stack("pmos", 0.3, [0.13, 1.5], 700, 7600)
    stub("vdda", series.source, series.contact)
    stub(out, pull.drain, pull.contact)
    gate(series, data)
    gate(pull, other, 1)

    # sense inverters, pmos side
    trip = frame.mos("pmos", 0.15, 1, 700, 9000)
    ends(trip, "vdda", inv)
    gate(trip, out)
    buffer = frame.mos("pmos", 0.3, 0.13, side["sense_x"], 10100)
    ends(buffer, "vdda", sense)
    gate(buffer, inv)
    frame.box(PSD, 0, 7300, WIDTH, 10700)
    frame.box(NWELL, 0, 7150, WIDTH, MIDDLE)
    stub("vdda", SUPPLY, MIDDLE)

    # top plate reached through its own island outside the Metal5 plate, bottom plate from the vssa column
    place(pcell("cmim", w="3.2u", l="8.45u"), CAP_X, frame.y(CAP_Y) - (8450 if frame.flip else 0))
    island = COLUMN[out]
    frame.via("Metal2", "TopMetal1", island, CAP_ISLAND)
    landing(island, CAP_ISLAND)
    frame.box(TOPMETAL1, island - 820, CAP_ISLAND, island + 820, CAP_Y + 445)
    taps[(out, island)].append(frame.y(CAP_ISLAND))
    frame.via("Metal2", "Metal5", SUPPLY, 3300)
    landing(SUPPLY, 3300)

# vdda rail with its well tie
box(METAL1, 0, MIDDLE - 500, WIDTH, MIDDLE + 500)
box(ACTIV, 250, MIDDLE - 150, WIDTH - 250, MIDDLE + 150)
for x in range(500, WIDTH - 300, 620):
    via("Activ", "Metal1", x, MIDDLE)
box(METAL5, 0, CAP_Y - 600, WIDTH, HEIGHT - CAP_Y + 600)

# columns: gp and gn reach the lower edge, q and qb the upper one
taps[("gp", COLUMN["gp"])].append(0)
taps[("gn", COLUMN["gn"])].append(0)
taps[("q", COLUMN["q"])].append(HEIGHT)
taps[("qb", COLUMN["qb"])].append(HEIGHT)
for (net, x, *_), ys in taps.items():
    low = max(min(ys) - 100, 0)
    high = min(max(ys) + 100, HEIGHT)
    box(METAL2, x - 145, low, x + 145, high)

label("vssa", 200, 300, METAL1_LABEL)
label("vdda", 200, MIDDLE, METAL1_LABEL)
for net in ("gp", "gn"):
    label(net, COLUMN[net], 100, METAL2_LABEL)
for net in ("q", "qb"):
    label(net, COLUMN[net], HEIGHT - 100, METAL2_LABEL)

drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sherot_driver.gds")
