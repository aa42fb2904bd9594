import sys

from draw import METAL1, METAL1_LABEL, METAL2, NWELL, POLY, PSD, Drawing

# finger row, left to right: reference finger 0, the copy, reference finger 1, with a dummy at each end
ROW = ["dummy", "ref0", "copy", "ref1", "dummy"]

# grid, nm
FINGER_PITCH = 6000
TAP_OFFSET = 520
DIODE_X = 31000
SINK_Y = -4500
LIFT_X = 6500
LIFT_TOP = -3000
LIFT_PITCH = 1600
LIFT_LENGTH = 29820
ISO_X = 23690
ISO_TOP = 6200
ISO_LENGTH = 4000

# metal2 tracks
TRACK = {"vdda": 200, "iref": 4400, "vbp": 5100, "vbpc_ref": -400, "vssa": -1100, "ncopy": -1800}

drawing = Drawing("sherot_bias")
pcell, place, box, via, label = drawing.pcell, drawing.place, drawing.box, drawing.via, drawing.label

tracks = {}


def track_point(net, x):
    via("Metal1", "Metal2", x, TRACK[net])
    tracks.setdefault(net, []).append(x)


def jog(x, y, net):
    # metal1 from a terminal at y to its track, then down to metal2
    box(METAL1, x - 105, min(y, TRACK[net]) - 105, x + 105, max(y, TRACK[net]) + 105)
    track_point(net, x)


def finger(x, kind):
    place(pcell("pmos", w="4u", l="3.5u", ng="1"), x, 0)
    place(pcell("pmos", w="4u", l="1u", ng="1"), x + 3880, 0)
    box(POLY, x + 340, 4000, x + 3840, 4400)
    via("GatPoly", "Metal1", x + 2090, 4400, columns=4)
    box(POLY, x + 4220, -400, x + 5220, 0)
    via("GatPoly", "Metal1", x + 4720, -400, columns=2)
    track_point("vdda", x + 150)
    if kind == "dummy":
        # every terminal on vdda
        box(METAL1, x + 70, 4000, x + 230, 4480)
        box(METAL1, x + 70, 4320, x + 2730, 4480)
        box(METAL1, x + 3950, -480, x + 4110, 0)
        box(METAL1, x + 5330, -480, x + 5490, 0)
        box(METAL1, x + 3950, -480, x + 5490, -320)
        track_point("vdda", x + 5410)
    elif kind == "copy":
        # The copy's cascode is drawn for the finger's surroundings. Its gate is on vssa, so it only passes
        # the current.
        jog(x + 2090, 4400, "vbp")
        jog(x + 4720, -400, "vssa")
        box(METAL1, x + 5330, TRACK["ncopy"], x + 5490, 0)
        track_point("ncopy", x + 5410)
    else:
        track_point("iref", x + 2090)
        track_point("vbpc_ref", x + 4720)
        box(METAL1, x + 5330, 4000, x + 5490, TRACK["iref"])
        track_point("iref", x + 5410)
        label(f"ref_mid{kind[-1]}", x + 4030, 2000, METAL1_LABEL)


def tap(x):
    via("Activ", "Metal1", x, 1400, rows=8)
    track_point("vdda", x)


# finger row in one well with the cascode diode
columns = [index * FINGER_PITCH for index in range(len(ROW))]
for x, kind in zip(columns, ROW):
    finger(x, kind)
row_right = columns[-1] + 5560
tap_columns = [-TAP_OFFSET, row_right + TAP_OFFSET]
for x in tap_columns:
    tap(x)
box(PSD, columns[0] - 180, -300, row_right + 180, 4300)

# cascode diode of vbpc_ref
place(pcell("pmos", w="1u", l="3.5u", ng="1"), DIODE_X, 0)
track_point("vdda", DIODE_X + 150)
box(POLY, DIODE_X + 340, 1180, DIODE_X + 3840, 1600)
via("GatPoly", "Metal1", DIODE_X + 2090, 1600, columns=4)
box(METAL1, DIODE_X + 2090, 1520, DIODE_X + 4110, 1680)
box(METAL1, DIODE_X + 3950, TRACK["vbpc_ref"], DIODE_X + 4110, 1680)
track_point("vbpc_ref", DIODE_X + 4030)
box(NWELL, tap_columns[0] - 460, -700, DIODE_X + 4800, 4700)

# sink pair side by side, vssa in the middle, with its gates under the diffusion
place(pcell("nmos", w="2u", l="2u", ng="2"), 0, SINK_Y)
box(POLY, 340, SINK_Y - 580, 4720, SINK_Y - 180)
via("GatPoly", "Metal1", 1340, SINK_Y - 430, columns=2)
box(METAL1, 70, SINK_Y - 510, 1640, SINK_Y - 350)
box(METAL1, 70, SINK_Y - 510, 230, TRACK["ncopy"])
track_point("ncopy", 150)
box(METAL1, 2450, SINK_Y + 1000, 2610, TRACK["vssa"])
track_point("vssa", 2530)

# substrate tie on the sink's vssa line
place(pcell("ptap1"), 2140, SINK_Y + 1500)

# vbpc_ref to vbpc: three folded segments, joined on Metal1 at alternate ends
lift = pcell("rppd", w="0.5u", l=f"{LIFT_LENGTH / 1000:g}u", b="0")
tops = [LIFT_TOP - index * LIFT_PITCH for index in range(3)]
for top in tops:
    place(lift, LIFT_X, top, rotation=270)
left_head = (LIFT_X - 430, LIFT_X - 130)
right_head = (LIFT_X + LIFT_LENGTH + 130, LIFT_X + LIFT_LENGTH + 430)
box(METAL1, left_head[0], tops[1] - 480, left_head[1], tops[0] - 20)
box(METAL1, right_head[0], tops[2] - 480, right_head[1], tops[1] - 20)

# vbpc_ref end, from the end of its track
lift_ref_x = sum(right_head) // 2
box(METAL2, lift_ref_x - 150, tops[0] - 250, lift_ref_x + 150, TRACK["vbpc_ref"])
via("Metal1", "Metal2", lift_ref_x, tops[0] - 250)
tracks["vbpc_ref"].append(lift_ref_x)

# vbpc end, to the sink's right drain
vbpc_y = tops[2] - 250
box(METAL1, 4830, vbpc_y - 110, 4990, SINK_Y)
box(METAL1, 4830, vbpc_y - 110, left_head[1], vbpc_y + 110)
label("vbpc", 4910, SINK_Y - 800, METAL1_LABEL)

# pin isolation between iref and vbp, at the top of reference finger 1's drain
place(pcell("rppd", w="0.5u", l=f"{ISO_LENGTH / 1000:g}u", b="0"), ISO_X, ISO_TOP, rotation=270)
box(METAL1, columns[3] + 5330, 4000, columns[3] + 5490, ISO_TOP - 20)
iso_right = ISO_X + ISO_LENGTH + 280
box(METAL1, iso_right - 80, TRACK["vbp"], iso_right + 80, ISO_TOP - 250)
track_point("vbp", iso_right)

# metal2 tracks
for net, xs in tracks.items():
    box(METAL2, min(xs) - 145, TRACK[net] - 100, max(xs) + 145, TRACK[net] + 100)
label("vdda", tap_columns[0], TRACK["vdda"])
label("iref", columns[1] + 2090, TRACK["iref"])
label("vbp", iso_right, TRACK["vbp"])
label("vbpc_ref", DIODE_X + 4030, TRACK["vbpc_ref"])
label("vssa", 2530, TRACK["vssa"])

drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sherot_bias.gds")
