import sys

from draw import ACTIV, METAL1, METAL1_LABEL, METAL2, METAL2_LABEL, METAL3, METAL3_LABEL, NWELL, POLY, PSD, Drawing, Frame

# The latch stands over its driver at the core's switch pitch. Rails, taps and wells reach both side edges,
# so that slices abut, and q and qb leave the lower edge on the driver's own columns.
WIDTH = 4700
HEIGHT = 10100
COLUMN = {"vssa": 300, "vdda": 300, "d": 2300, "ck": 2820, "ckb": 3340, "q": 3860, "qb": 4380}
CLOCK_TRACK = {"ck": 4200, "ckb": 4800}

drawing = Drawing("sherot_latch")
pcell, place, box, via, label = drawing.pcell, drawing.place, drawing.box, drawing.via, drawing.label
taps = {net: [] for net in COLUMN}
frame = Frame(drawing)
stack = frame.stack


def stub(net, x, y):
    column = COLUMN[net]
    box(METAL1, min(x, column) - 145, y - 100, max(x, column) + 145, y + 100)
    via("Metal1", "Metal2", column, y)
    taps[net].append(y)


def gate(device, net, side=-1):
    left, right, bottom, top = device.gate
    centre = (left + right) // 2
    if side < 0:
        pad = device.bottom - 350
        box(POLY, left, pad, right, bottom)
    else:
        pad = device.top + 350
        box(POLY, left, top, right, pad)
    via("GatPoly", "Metal1", centre, pad)
    stub(net, centre, pad)


def ends(device, source, drain):
    stub(source, device.source, device.contact)
    stub(drain, device.drain, device.contact)


# rails and taps
box(METAL1, 0, 0, WIDTH, 600)
box(ACTIV, 200, 190, WIDTH - 200, 490)
box(PSD, 170, 160, WIDTH - 170, 520)
box(METAL1, 0, HEIGHT - 700, WIDTH, HEIGHT)
box(ACTIV, 250, HEIGHT - 550, WIDTH - 250, HEIGHT - 250)
for x in range(500, WIDTH - 300, 620):
    via("Activ", "Metal1", x, 340)
    via("Activ", "Metal1", x, HEIGHT - 400)
box(NWELL, 0, 4750, WIDTH, HEIGHT)
box(PSD, 520, 5000, 2200, 9000)
for net, y in (("vssa", 300), ("vdda", HEIGHT - 300)):
    via("Metal1", "Metal2", COLUMN[net], y)
    taps[net].append(y)

# input stage and keeper, nmos side
n_in, n_ck = stack("nmos", 0.3, [0.13, 0.13], 700, 1300)
stub("vssa", n_in.source, n_in.contact)
stub("qb", n_ck.drain, n_ck.contact)
gate(n_in, "d")
gate(n_ck, "ck", 1)
n_keep, n_ckb = stack("nmos", 0.3, [0.13, 0.13], 700, 2700)
stub("vssa", n_keep.source, n_keep.contact)
stub("qb", n_ckb.drain, n_ckb.contact)
gate(n_keep, "q")
gate(n_ckb, "ckb", 1)

# output inverter
n_q = frame.mos("nmos", 0.3, 0.13, 700, 4100)
stub("vssa", n_q.source, n_q.contact)
stub("q", n_q.drain, n_q.contact)
gate(n_q, "qb")
p_q = frame.mos("pmos", 0.6, 0.13, 700, 5300)
stub("vdda", p_q.source, p_q.contact)
stub("q", p_q.drain, p_q.contact)
gate(p_q, "qb")

# input stage and keeper, pmos side
p_in, p_ckb = stack("pmos", 0.5, [0.13, 0.13], 700, 6800)
stub("vdda", p_in.source, p_in.contact)
stub("qb", p_ckb.drain, p_ckb.contact)
gate(p_in, "d")
gate(p_ckb, "ckb", 1)
p_keep, p_ck = stack("pmos", 0.3, [0.13, 0.13], 700, 8400)
stub("vdda", p_keep.source, p_keep.contact)
stub("qb", p_ck.drain, p_ck.contact)
gate(p_keep, "q")
gate(p_ck, "ck", 1)

# columns, with d reaching the upper edge and q, qb the lower one
for net in ("d",):
    taps[net].append(HEIGHT - 100)
for net in ("q", "qb"):
    taps[net].append(100)
for net, ys in taps.items():
    box(METAL2, COLUMN[net] - 100, min(ys) - 100, COLUMN[net] + 100, max(ys) + 100)

# clock tracks run across the slice, so that abutted latches share them
for net, y in CLOCK_TRACK.items():
    box(METAL3, 0, y - 150, WIDTH, y + 150)
    via("Metal2", "Metal3", COLUMN[net], y)
    label(net, 200, y, METAL3_LABEL)

label("vssa", 200, 300, METAL1_LABEL)
label("vdda", 200, HEIGHT - 300, METAL1_LABEL)
label("d", COLUMN["d"], HEIGHT - 100, METAL2_LABEL)
label("q", COLUMN["q"], 100, METAL2_LABEL)
label("qb", COLUMN["qb"], 100, METAL2_LABEL)

drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sherot_latch.gds")
